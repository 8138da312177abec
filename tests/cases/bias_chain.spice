Bias chain of one half of the front end in one mode at tt
* The test fills in the kit's library, the sizes file, the chains of R1,
* R2, R_b, Rshift and R_vref, and AMPLIFIER, 1 for amplifier mode and 0 for
* bypass. Devices are kit devices with the sizes file's values, fingers
* as m. The tail on ytail is half the front end's, for one half. Three
* test elements stand in for what the front end closes with loops: Vout
* holds the output at vref where the common-mode loop would, Hcmfb drives
* cmfb until Vout carries nothing, and Hservo drives the servo node until
* the replica's current equals the servo's reference, as the servo's
* integrator does.
.lib LIBRARY tt
.include SIZES
.temp 27
.param amplifier=AMPLIFIER

Vdd vdd 0 1.8
Iref vdd nbias 10u

* MODE: the common-gate gates and the switches' enables
Egate_amp gate_amp 0 vcg 0 {amplifier}
Egate_bypass gate_bypass 0 vcg 0 {1 - amplifier}
Ven_amp en_amp 0 {1.8 * amplifier}
Ven_bypass en_bypass 0 {1.8 * (1 - amplifier)}

* REFERENCES
Xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={bias_fingers}
Xpleg pbias nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={pbias_fingers}
Xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={pbias_fingers}

* TRIMMED BIASES, THEIR TRIMS AT THE SERVO NODE
Xxleg xbias nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={xbias_fingers}
Vtrim xbias trim_drain 0
Xxtrim trim_drain servo 0 0 sky130_fd_pr__nfet_01v8 w={trim_w} l={trim_l} m={trim_fingers}
Vxdiode xdiode xbias 0
Xxbias xdiode xbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={xbias_fingers}
Xoleg obias nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={obias_fingers}
Xotrim obias servo 0 0 sky130_fd_pr__nfet_01v8 w={trim_w} l={trim_l} m={out_trim_fingers}
Vodiode odiode obias 0
Xobias odiode obias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={obias_fingers}

* the x trim with its gate at nbias, its drain held at xbias: the centre
Ecentre centre 0 xbias 0 1
Vcentre centre centre_drain 0
Xcentre centre_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w={trim_w} l={trim_l} m={trim_fingers}

* COMMON-GATE BIAS
Xcgbias vcg pbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={cg_bias_fingers}
Xreplica vcg vcg rb 0 sky130_fd_pr__nfet_01v8 w={cg_replica_w} l={cg_l}
RB_CHAIN

* INPUT NODE, x AND THE BOOST
Vsink in sink_drain 0
Xsink sink_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={sink_fingers}
Xamp x gate_amp in 0 sky130_fd_pr__nfet_01v8 w={cg_w} l={cg_l} m={cg_fingers}
Vbypass out bypass_drain 0
Xbyp bypass_drain gate_bypass in 0 sky130_fd_pr__nfet_01v8 w={cg_w} l={cg_l} m={cg_fingers}
Xboost bs nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={boost_fingers}
Vboost bs_top bs 0
Xboost_tail ytail en_amp bs_top 0 sky130_fd_pr__nfet_01v8 w={boost_switch_w} l={switch_l}
Xboost_input in en_bypass bs_top 0 sky130_fd_pr__nfet_01v8 w={boost_switch_w} l={switch_l}

* x SOURCES, THE STEERED PART THROUGH ITS PAIR
Xxsource xs xbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={xsource_fingers}
Vxsource xs x 0
Xpsource ps_drain xbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={psource_fingers}
Vpsource ps_drain ps 0
Xsteer_x x steer_x ps vdd sky130_fd_pr__pfet_01v8 w={steer_w} l={steer_l} m={steer_fingers}
Xsteer_y y steer_y ps vdd sky130_fd_pr__pfet_01v8 w={steer_w} l={steer_l} m={steer_fingers}

* STEERING GATES: the copy of the common-gate pair and its diodes
SHIFT_CHAIN
Xcopy_amp steer_x gate_amp copy 0 sky130_fd_pr__nfet_01v8 w={cg_w} l={cg_l} m={copy_fingers}
Xcopy_bypass steer_y gate_bypass copy 0 sky130_fd_pr__nfet_01v8 w={cg_w} l={cg_l} m={copy_fingers}
Vcopy copy copy_sink 0
Xcopy_sink copy_sink nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={copy_sink_fingers}
Xdiode_x steer_x steer_x shift vdd sky130_fd_pr__pfet_01v8 w={diode_w} l={diode_l}
Xdiode_y steer_y steer_y shift vdd sky130_fd_pr__pfet_01v8 w={diode_w} l={diode_l}
Xbleed_x steer_x nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={bleed_fingers}
Xbleed_y steer_y nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={bleed_fingers}
Xpull_x steer_x en_amp shift vdd sky130_fd_pr__pfet_01v8 w={pull_w} l={switch_l}
Xpull_y steer_y en_bypass shift vdd sky130_fd_pr__pfet_01v8 w={pull_w} l={switch_l}

* GAIN STAGE, OUTPUT DEVICE, DIVIDER AND HALF THE TAIL
Xgain gate x 0 0 sky130_fd_pr__nfet_01v8 w={gain_w} l={gain_l} m={gain_fingers}
Xload load pbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={load_fingers}
Vload load gate 0
Xout out_device gate y 0 sky130_fd_pr__nfet_01v8 w={out_w} l={out_l} m={out_fingers}
Vdevice out out_device 0
Vr1 x r1_top 0
R1_CHAIN
R2_CHAIN
Vfeedback ytail feedback 0
Xfeedback feedback nbias 0 0 sky130_fd_pr__nfet_01v8 w={tail_feedback_w} l={unit_n_l} m={tail_feedback_fingers / 2}

* OUTPUT SOURCES, HELD AT VREF
Xfixed fixed obias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={source_fingers}
Vfixed fixed out 0
Xcm cm cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={unit_cm_w} l={unit_cm_l} m={source_cm_fingers}
Vcm cm out 0
Vout out vref_copy 0
Evref vref_copy 0 vref 0 1

* REFERENCE: A PAIR DEVICE'S REPLICA OVER R_VREF
Xvsource vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={vref_source_fingers}
Xvreplica vref vref vref_low 0 sky130_fd_pr__nfet_01v8 w={cm_w} l={cm_l} m={cm_fingers}
VREF_CHAIN
Hcmfb cmfb_raw 0 Vout 1e8
Vcmfb_offset cmfb cmfb_raw 1.1

* SERVO: REFERENCE LEG, MIRROR AND REPLICA ON CMFB
Xsref sd pbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={servo_fingers}
Xsdiode sd sd 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={servo_fingers}
Esense sense 0 servo 0 1
Vsense sense sense_node 0
Xsmirror sense_node sd 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={servo_fingers}
Xsreplica sense_node cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={unit_cm_w} l={unit_cm_l} m={servo_cm_fingers}
Hservo servo_raw 0 Vsense -1e8
Vservo_offset servo servo_raw 0.7

.control
set num_threads=1
option numdgt=7
op
let isink = i(vsink)
let iboost = i(vboost)
let ixsource = i(vxsource)
let ipsource = i(vpsource)
let ioutput = i(vdevice)
let ibypass = i(vbypass)
let ir1 = i(vr1)
let ifeedback = 2 * i(vfeedback)
let ifixed = i(vfixed)
let iocm = i(vcm)
let iload = i(vload)
let icopy = i(vcopy)
let trim = i(vtrim)
let centre = i(vcentre)
let xdiode = i(vxdiode)
let odiode = i(vodiode)
let cmloop = i(vout)
let servo_error = i(vsense)
let vx = v(x)
let vy = v(y)
let vytail = v(ytail)
let vg = v(gate)
let vps = v(ps)
let vin = v(in)
let vservo = v(servo)
let vref = v(vref)
echo "isink = $&isink"
echo "iboost = $&iboost"
echo "ixsource = $&ixsource"
echo "ipsource = $&ipsource"
echo "ioutput = $&ioutput"
echo "ibypass = $&ibypass"
echo "ir1 = $&ir1"
echo "ifeedback = $&ifeedback"
echo "ifixed = $&ifixed"
echo "iocm = $&iocm"
echo "iload = $&iload"
echo "icopy = $&icopy"
echo "trim = $&trim"
echo "centre = $&centre"
echo "xdiode = $&xdiode"
echo "odiode = $&odiode"
echo "cmloop = $&cmloop"
echo "servo_error = $&servo_error"
echo "vx = $&vx"
echo "vy = $&vy"
echo "vytail = $&vytail"
echo "vg = $&vg"
echo "vps = $&vps"
echo "vin = $&vin"
echo "vservo = $&vservo"
echo "vref = $&vref"
.endc
.end
