v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 460 -60 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 460 -20 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 740 -60 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 740 -20 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 460 40 0 0 {name=l5 lab=mode}
C {lab_pin.sym} 460 80 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 600 -120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 600 120 0 1 {name=l8 lab=0}
C {frontend.sym} 600 0 0 0 {name=x1}
C {vsource.sym} -200 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -200 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -200 30 0 1 {name=l10 lab=0}
C {vsource.sym} -350 0 0 0 {name=Vreference value="\{vdd\}"}
C {lab_pin.sym} -350 -30 0 1 {name=l11 lab=reference}
C {lab_pin.sym} -350 30 0 1 {name=l12 lab=0}
C {isource.sym} -50 0 0 0 {name=Iref value="\{iref\}"}
C {lab_pin.sym} -50 -30 0 1 {name=l13 lab=reference}
C {lab_pin.sym} -50 30 0 1 {name=l14 lab=iref}
C {vsource.sym} 100 0 0 0 {name=Vmode value="0"}
C {lab_pin.sym} 100 -30 0 1 {name=l15 lab=mode}
C {lab_pin.sym} 100 30 0 1 {name=l16 lab=0}
C {isource.sym} 200 -200 0 0 {name=Iin value="dc 0 ac 1"}
C {lab_pin.sym} 200 -230 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 200 -170 0 1 {name=l18 lab=inp}
C {capa.sym} 300 -200 0 0 {name=Cs value="\{cs\}"}
C {lab_pin.sym} 300 -230 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 300 -170 0 1 {name=l20 lab=inn}
C {res.sym} 900 -200 0 0 {name=Rload value="1k"}
C {lab_pin.sym} 900 -230 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 900 -170 0 1 {name=l22 lab=outn}
C {sky130_fd_pr/corner.sym} -200 200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} -200 -500 0 0 {name=parameters only_toplevel=false value=".param vdd=1.8 iref=10u cs=2p"}
C {code_shown.sym} 1000 -500 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
* KLU, which the front end's configuration sets for its extraction, has no noise analysis
option sparse
noise v(outp,outn) iin dec 100 1e3 1e8
setplot noise1
let point = 0
while frequency\[point\] lt 1e7
let point = point + 1
end
let below = point - 1
let share = (1e7 - frequency\[below\]) / (frequency\[point\] - frequency\[below\])
let in_density_10meg = inoise_spectrum\[below\] + share * (inoise_spectrum\[point\] - inoise_spectrum\[below\])
echo in_density_10meg = $&in_density_10meg
let power = integ(inoise_spectrum * inoise_spectrum)
let in_rms = sqrt(power\\[length(power) - 1\\])
echo in_rms = $&in_rms
.endc"}
