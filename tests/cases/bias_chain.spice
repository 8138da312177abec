Bias chain of one half of the front end in amplifier mode at tt
* The test fills in the kit's library, the sizes file and the chains of
* R1, R2 and R_b. Devices are kit devices with the sizes file's
* values, fingers as m. Three test elements stand in for what the front
* end closes with loops: Vout holds the output at vref where the
* common-mode loop would, Hcmfb drives cmfb until Vout carries nothing, and
* Hservo drives the servo node until the replica's current equals the
* servo's reference, as the servo's integrator does.
.lib LIBRARY tt
.include SIZES
.temp 27

Vdd vdd 0 1.8
Iref vdd nbias 10u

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

* INPUT NODE AND x
Xsink in nbias 0 0 sky130_fd_pr__nfet_01v8 w={unit_n_w} l={unit_n_l} m={sink_fingers}
Vsink in sink_in 0
Xamp x vcg sink_in 0 sky130_fd_pr__nfet_01v8 w={cg_w} l={cg_l} m={cg_fingers}
Xxsource xs xbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={xsource_fingers}
Vxsource xs x 0

* GAIN STAGE, OUTPUT DEVICE AND DIVIDER
Xgain gate x 0 0 sky130_fd_pr__nfet_01v8 w={gain_w} l={gain_l} m={gain_fingers}
Xload load pbias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={load_fingers}
Vload load gate 0
Xout out_device gate y 0 sky130_fd_pr__nfet_01v8 w={out_w} l={out_l} m={out_fingers}
Vdevice out out_device 0
Vr1 x r1_top 0
R1_CHAIN
R2_CHAIN

* OUTPUT SOURCES, HELD AT VREF
Xfixed fixed obias vdd vdd sky130_fd_pr__pfet_01v8 w={unit_p_w} l={unit_p_l} m={source_fingers}
Vfixed fixed out 0
Xcm cm cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={unit_cm_w} l={unit_cm_l} m={source_cm_fingers}
Vcm cm out 0
Vout out 0 {1.8 * vref_low_segments / (vref_low_segments + vref_high_segments)}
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
let isink = -i(vsink)
let ixsource = i(vxsource)
let ioutput = i(vdevice)
let ir1 = i(vr1)
let ifixed = i(vfixed)
let iocm = i(vcm)
let iload = i(vload)
let trim = i(vtrim)
let centre = i(vcentre)
let xdiode = i(vxdiode)
let odiode = i(vodiode)
let cmloop = i(vout)
let servo_error = i(vsense)
let vx = v(x)
let vin = v(in)
let vservo = v(servo)
echo "isink = $&isink"
echo "ixsource = $&ixsource"
echo "ioutput = $&ioutput"
echo "ir1 = $&ir1"
echo "ifixed = $&ifixed"
echo "iocm = $&iocm"
echo "iload = $&iload"
echo "trim = $&trim"
echo "centre = $&centre"
echo "xdiode = $&xdiode"
echo "odiode = $&odiode"
echo "cmloop = $&cmloop"
echo "servo_error = $&servo_error"
echo "vx = $&vx"
echo "vin = $&vin"
echo "vservo = $&vservo"
.endc
.end
