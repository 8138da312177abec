Bare common-gate pair of the front end, ideal sinks and a floating C_s
* The test fills in LIBRARY, SIZES and the gate and bias values.
.lib LIBRARY tt
.include SIZES
.param cs=1p isink=ISINK amplitude=0

Vgate gate 0 VGATE
Vdp dp 0 VDRAIN
Vdn dn 0 VDRAIN
Xp dp gate inp 0 sky130_fd_pr__nfet_01v8 w={cg_w} l={cg_l} m={cg_fingers}
Xn dn gate inn 0 sky130_fd_pr__nfet_01v8 w={cg_w} l={cg_l} m={cg_fingers}
Isp inp 0 {isink}
Isn inn 0 {isink}
Cs inp inn {cs}
Iin inn inp dc 0 ac 1 sin({amplitude / 2} {amplitude / 2} 10e6)

.control
set num_threads=1

* INPUT POLE AT 1 AND 2 PF
foreach capacitance 1p 2p
    alterparam cs=$capacitance
    reset
    ac dec 100 1e5 1e10
    let out = mag(i(vdp) - i(vdn))
    let target = out[0] / sqrt(2)
    meas ac pole when out=$&target fall=1
    echo "pole_$capacitance = $&pole"
    destroy all
end

* ONE-WAY 10 MHZ SINE AT THE BYPASS BIAS
alterparam cs=2p
alterparam isink=BYPASS
alterparam amplitude=AMPLITUDE
reset
tran 0.05n 300n 100n
let out = i(vdp) - i(vdn)
linearize out
fourier 10e6 out
.endc
.end
