v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 280 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 340 0 0 {name=p5 lab=mode}
C {ipin.sym} -400 400 0 0 {name=p6 lab=iref}
C {iopin.sym} -400 460 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p8 lab=vss}
T {BIAS MIRRORS} 0 0 0 0 0.5 0.5 {}
T {iref is the diode's drain and the nbias of every nfet mirror} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 360 0 0 {name=Mbias L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size bias_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 60 330 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 360 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 60 390 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 60 360 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 360 0 0 {name=Mpleg L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size pbias_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 300 330 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 260 360 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 300 390 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 300 360 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 160 0 0 {name=Mpbias L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size pbias_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 300 130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 260 160 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 300 190 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 300 160 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 0 {name=Mxleg L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size xbias_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 540 330 0 1 {name=l13 lab=xbias}
C {lab_pin.sym} 500 360 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 540 390 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=Mxbias L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size xbias_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 540 130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l18 lab=xbias}
C {lab_pin.sym} 540 190 0 1 {name=l19 lab=xbias}
C {lab_pin.sym} 540 160 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 360 0 0 {name=Mxtrim L="tcleval([logrex::size trim_l])" W="tcleval([logrex::size trim_w])" nf=1 mult="tcleval([logrex::size trim_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 780 330 0 1 {name=l21 lab=xbias}
C {lab_pin.sym} 740 360 0 0 {name=l22 lab=servo}
C {lab_pin.sym} 780 390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 360 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=Moleg L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size obias_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1020 330 0 1 {name=l25 lab=obias}
C {lab_pin.sym} 980 360 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 1020 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 360 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=Mobias L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size obias_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1020 130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l30 lab=obias}
C {lab_pin.sym} 1020 190 0 1 {name=l31 lab=obias}
C {lab_pin.sym} 1020 160 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 360 0 0 {name=Motrim L="tcleval([logrex::size trim_l])" W="tcleval([logrex::size trim_w])" nf=1 mult="tcleval([logrex::size out_trim_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1260 330 0 1 {name=l33 lab=obias}
C {lab_pin.sym} 1220 360 0 0 {name=l34 lab=servo}
C {lab_pin.sym} 1260 390 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1260 360 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 160 0 0 {name=Mcgbias L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size cg_bias_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1500 130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1460 160 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1500 190 0 1 {name=l39 lab=vcg}
C {lab_pin.sym} 1500 160 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 360 0 0 {name=Mreplica L="tcleval([logrex::size cg_l])" W="tcleval([logrex::size cg_replica_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1500 330 0 1 {name=l41 lab=vcg}
C {lab_pin.sym} 1460 360 0 0 {name=l42 lab=vcg}
C {lab_pin.sym} 1500 390 0 1 {name=l43 lab=rb}
C {lab_pin.sym} 1500 360 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1720 360 0 0 {name=Rb[5:0] L="tcleval([logrex::size rb_l])" model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 330 0 1 {name=l45 lab=rb,rb_tap[5:1]}
C {lab_pin.sym} 1720 390 0 1 {name=l46 lab=rb_tap[5:1],vss}
C {lab_pin.sym} 1700 360 0 0 {name=l47 lab=vss}
T {INPUT SWITCH AND SINKS} 0 600 0 0 0.5 0.5 {}
T {M_amp carries the input to x in amplifier mode, M_byp to the output in bypass} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 760 0 0 {name=Mamp_p L="tcleval([logrex::size cg_l])" W="tcleval([logrex::size cg_w])" nf=1 mult="tcleval([logrex::size cg_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 60 730 0 1 {name=l48 lab=x_p}
C {lab_pin.sym} 20 760 0 0 {name=l49 lab=gate_amp}
C {lab_pin.sym} 60 790 0 1 {name=l50 lab=inp}
C {lab_pin.sym} 60 760 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 760 0 0 {name=Mbyp_p L="tcleval([logrex::size cg_l])" W="tcleval([logrex::size cg_w])" nf=1 mult="tcleval([logrex::size cg_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 300 730 0 1 {name=l52 lab=outp}
C {lab_pin.sym} 260 760 0 0 {name=l53 lab=gate_bypass}
C {lab_pin.sym} 300 790 0 1 {name=l54 lab=inp}
C {lab_pin.sym} 300 760 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 760 0 0 {name=Msink_p L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size sink_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 540 730 0 1 {name=l56 lab=inp}
C {lab_pin.sym} 500 760 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 540 790 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 540 760 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 760 0 0 {name=Mboost_p L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size boost_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 780 730 0 1 {name=l60 lab=inp}
C {lab_pin.sym} 740 760 0 0 {name=l61 lab=gate_boost}
C {lab_pin.sym} 780 790 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 780 760 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=Mamp_n L="tcleval([logrex::size cg_l])" W="tcleval([logrex::size cg_w])" nf=1 mult="tcleval([logrex::size cg_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1020 730 0 1 {name=l64 lab=x_n}
C {lab_pin.sym} 980 760 0 0 {name=l65 lab=gate_amp}
C {lab_pin.sym} 1020 790 0 1 {name=l66 lab=inn}
C {lab_pin.sym} 1020 760 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 760 0 0 {name=Mbyp_n L="tcleval([logrex::size cg_l])" W="tcleval([logrex::size cg_w])" nf=1 mult="tcleval([logrex::size cg_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1260 730 0 1 {name=l68 lab=outn}
C {lab_pin.sym} 1220 760 0 0 {name=l69 lab=gate_bypass}
C {lab_pin.sym} 1260 790 0 1 {name=l70 lab=inn}
C {lab_pin.sym} 1260 760 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 760 0 0 {name=Msink_n L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size sink_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1500 730 0 1 {name=l72 lab=inn}
C {lab_pin.sym} 1460 760 0 0 {name=l73 lab=iref}
C {lab_pin.sym} 1500 790 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1500 760 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 760 0 0 {name=Mboost_n L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size boost_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1740 730 0 1 {name=l76 lab=inn}
C {lab_pin.sym} 1700 760 0 0 {name=l77 lab=gate_boost}
C {lab_pin.sym} 1740 790 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1740 760 0 1 {name=l79 lab=vss}
T {AMPLIFIER} 0 1000 0 0 0.5 0.5 {}
T {output current (1 + R1/R2) times the input, R1 and R2 in the segments of the layout} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1160 0 0 {name=Mxsource_p L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size xsource_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 60 1130 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 20 1160 0 0 {name=l81 lab=gate_xsource}
C {lab_pin.sym} 60 1190 0 1 {name=l82 lab=x_p}
C {lab_pin.sym} 60 1160 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 1560 0 0 {name=Mgain_p L="tcleval([logrex::size gain_l])" W="tcleval([logrex::size gain_w])" nf=1 mult="tcleval([logrex::size gain_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 60 1530 0 1 {name=l84 lab=gain_p}
C {lab_pin.sym} 20 1560 0 0 {name=l85 lab=x_p}
C {lab_pin.sym} 60 1590 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 60 1560 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 1160 0 0 {name=Mload_p L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size load_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 300 1130 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 260 1160 0 0 {name=l89 lab=gate_load}
C {lab_pin.sym} 300 1190 0 1 {name=l90 lab=gain_p}
C {lab_pin.sym} 300 1160 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 1560 0 0 {name=Mgain_off_p L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 300 1530 0 1 {name=l92 lab=gain_p}
C {lab_pin.sym} 260 1560 0 0 {name=l93 lab=bypass}
C {lab_pin.sym} 300 1590 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 300 1560 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1360 0 0 {name=Mout_p L="tcleval([logrex::size out_l])" W="tcleval([logrex::size out_w])" nf=1 mult="tcleval([logrex::size out_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 540 1330 0 1 {name=l96 lab=outp}
C {lab_pin.sym} 500 1360 0 0 {name=l97 lab=gain_p}
C {lab_pin.sym} 540 1390 0 1 {name=l98 lab=y_p}
C {lab_pin.sym} 540 1360 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1360 0 0 {name=Cc_p model=cap_mim_m3_1 W="tcleval([logrex::size cc_w])" L="tcleval([logrex::size cc_l])" MF=1 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF"}
C {lab_pin.sym} 760 1330 0 1 {name=l100 lab=cc_p}
C {lab_pin.sym} 760 1390 0 1 {name=l101 lab=x_p}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 1360 0 0 {name=Rcc_p[0:0] L="tcleval([logrex::size cc_zero_l])" model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1330 0 1 {name=l903 lab=gain_p}
C {lab_pin.sym} 880 1390 0 1 {name=l904 lab=cc_p}
C {lab_pin.sym} 860 1360 0 0 {name=l905 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 1360 0 0 {name=R1_p[17:0] L="tcleval([logrex::size fb_l])" model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1330 0 1 {name=l102 lab=x_p,r1_p_tap[17:1]}
C {lab_pin.sym} 1000 1390 0 1 {name=l103 lab=r1_p_tap[17:1],y_p}
C {lab_pin.sym} 980 1360 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1240 1360 0 0 {name=R2_p[1:0] L="tcleval([logrex::size fb_l])" model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1330 0 1 {name=l105 lab=y_p,r2_p_tap}
C {lab_pin.sym} 1240 1390 0 1 {name=l106 lab=r2_p_tap,vss}
C {lab_pin.sym} 1220 1360 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1160 0 0 {name=Mxsource_n L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size xsource_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1500 1130 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1460 1160 0 0 {name=l109 lab=gate_xsource}
C {lab_pin.sym} 1500 1190 0 1 {name=l110 lab=x_n}
C {lab_pin.sym} 1500 1160 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1560 0 0 {name=Mgain_n L="tcleval([logrex::size gain_l])" W="tcleval([logrex::size gain_w])" nf=1 mult="tcleval([logrex::size gain_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1500 1530 0 1 {name=l112 lab=gain_n}
C {lab_pin.sym} 1460 1560 0 0 {name=l113 lab=x_n}
C {lab_pin.sym} 1500 1590 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1500 1560 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 1160 0 0 {name=Mload_n L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size load_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1740 1130 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1700 1160 0 0 {name=l117 lab=gate_load}
C {lab_pin.sym} 1740 1190 0 1 {name=l118 lab=gain_n}
C {lab_pin.sym} 1740 1160 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1560 0 0 {name=Mgain_off_n L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1740 1530 0 1 {name=l120 lab=gain_n}
C {lab_pin.sym} 1700 1560 0 0 {name=l121 lab=bypass}
C {lab_pin.sym} 1740 1590 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1740 1560 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1360 0 0 {name=Mout_n L="tcleval([logrex::size out_l])" W="tcleval([logrex::size out_w])" nf=1 mult="tcleval([logrex::size out_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1980 1330 0 1 {name=l124 lab=outn}
C {lab_pin.sym} 1940 1360 0 0 {name=l125 lab=gain_n}
C {lab_pin.sym} 1980 1390 0 1 {name=l126 lab=y_n}
C {lab_pin.sym} 1980 1360 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1360 0 0 {name=Cc_n model=cap_mim_m3_1 W="tcleval([logrex::size cc_w])" L="tcleval([logrex::size cc_l])" MF=1 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF"}
C {lab_pin.sym} 2200 1330 0 1 {name=l128 lab=cc_n}
C {lab_pin.sym} 2200 1390 0 1 {name=l129 lab=x_n}
C {sky130_fd_pr/res_high_po_0p69.sym} 2320 1360 0 0 {name=Rcc_n[0:0] L="tcleval([logrex::size cc_zero_l])" model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 1330 0 1 {name=l906 lab=gain_n}
C {lab_pin.sym} 2320 1390 0 1 {name=l907 lab=cc_n}
C {lab_pin.sym} 2300 1360 0 0 {name=l908 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2440 1360 0 0 {name=R1_n[17:0] L="tcleval([logrex::size fb_l])" model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2440 1330 0 1 {name=l130 lab=x_n,r1_n_tap[17:1]}
C {lab_pin.sym} 2440 1390 0 1 {name=l131 lab=r1_n_tap[17:1],y_n}
C {lab_pin.sym} 2420 1360 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2680 1360 0 0 {name=R2_n[1:0] L="tcleval([logrex::size fb_l])" model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2680 1330 0 1 {name=l133 lab=y_n,r2_n_tap}
C {lab_pin.sym} 2680 1390 0 1 {name=l134 lab=r2_n_tap,vss}
C {lab_pin.sym} 2660 1360 0 0 {name=l135 lab=vss}
T {OUTPUT SOURCES} 0 1800 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1960 0 0 {name=Mfixed_p L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size source_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 60 1930 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 20 1960 0 0 {name=l137 lab=obias}
C {lab_pin.sym} 60 1990 0 1 {name=l138 lab=outp}
C {lab_pin.sym} 60 1960 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 1960 0 0 {name=Msource_boost_p L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size source_boost_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 300 1930 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 260 1960 0 0 {name=l141 lab=gate_source_boost}
C {lab_pin.sym} 300 1990 0 1 {name=l142 lab=outp}
C {lab_pin.sym} 300 1960 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1960 0 0 {name=Mcm_p L="tcleval([logrex::size unit_cm_l])" W="tcleval([logrex::size unit_cm_w])" nf=1 mult="tcleval([logrex::size source_cm_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 540 1930 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 500 1960 0 0 {name=l145 lab=cmfb}
C {lab_pin.sym} 540 1990 0 1 {name=l146 lab=outp}
C {lab_pin.sym} 540 1960 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 1960 0 0 {name=Mfixed_n L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size source_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 780 1930 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 740 1960 0 0 {name=l149 lab=obias}
C {lab_pin.sym} 780 1990 0 1 {name=l150 lab=outn}
C {lab_pin.sym} 780 1960 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1960 0 0 {name=Msource_boost_n L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size source_boost_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1020 1930 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 980 1960 0 0 {name=l153 lab=gate_source_boost}
C {lab_pin.sym} 1020 1990 0 1 {name=l154 lab=outn}
C {lab_pin.sym} 1020 1960 0 1 {name=l155 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1960 0 0 {name=Mcm_n L="tcleval([logrex::size unit_cm_l])" W="tcleval([logrex::size unit_cm_w])" nf=1 mult="tcleval([logrex::size source_cm_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1260 1930 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 1220 1960 0 0 {name=l157 lab=cmfb}
C {lab_pin.sym} 1260 1990 0 1 {name=l158 lab=outn}
C {lab_pin.sym} 1260 1960 0 1 {name=l159 lab=vdd}
T {OUTPUT COMMON-MODE LOOP} 1600 1800 0 0 0.5 0.5 {}
T {each output against vref in its own pair, cmfb on the vref side} 1600 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1960 0 0 {name=Mcmfb L="tcleval([logrex::size unit_cm_l])" W="tcleval([logrex::size unit_cm_w])" nf=1 mult="tcleval([logrex::size cmfb_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1660 1930 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1620 1960 0 0 {name=l161 lab=cmfb}
C {lab_pin.sym} 1660 1990 0 1 {name=l162 lab=cmfb}
C {lab_pin.sym} 1660 1960 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2160 0 0 {name=Mcm_ref_p L="tcleval([logrex::size cm_l])" W="tcleval([logrex::size cm_w])" nf=1 mult="tcleval([logrex::size cm_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1660 2130 0 1 {name=l164 lab=cmfb}
C {lab_pin.sym} 1620 2160 0 0 {name=l165 lab=vref}
C {lab_pin.sym} 1660 2190 0 1 {name=l166 lab=tail_p}
C {lab_pin.sym} 1660 2160 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2360 0 0 {name=Mtail_p L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size tail_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1660 2330 0 1 {name=l168 lab=tail_p}
C {lab_pin.sym} 1620 2360 0 0 {name=l169 lab=iref}
C {lab_pin.sym} 1660 2390 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1660 2360 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2160 0 0 {name=Mcm_out_p L="tcleval([logrex::size cm_l])" W="tcleval([logrex::size cm_w])" nf=1 mult="tcleval([logrex::size cm_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1900 2130 0 1 {name=l172 lab=cm_other}
C {lab_pin.sym} 1860 2160 0 0 {name=l173 lab=outp}
C {lab_pin.sym} 1900 2190 0 1 {name=l174 lab=tail_p}
C {lab_pin.sym} 1900 2160 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1960 0 0 {name=Mcm_other L="tcleval([logrex::size unit_cm_l])" W="tcleval([logrex::size unit_cm_w])" nf=1 mult="tcleval([logrex::size cmfb_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2140 1930 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 2100 1960 0 0 {name=l177 lab=cm_other}
C {lab_pin.sym} 2140 1990 0 1 {name=l178 lab=cm_other}
C {lab_pin.sym} 2140 1960 0 1 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2160 0 0 {name=Mcm_out_n L="tcleval([logrex::size cm_l])" W="tcleval([logrex::size cm_w])" nf=1 mult="tcleval([logrex::size cm_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2140 2130 0 1 {name=l180 lab=cm_other}
C {lab_pin.sym} 2100 2160 0 0 {name=l181 lab=outn}
C {lab_pin.sym} 2140 2190 0 1 {name=l182 lab=tail_n}
C {lab_pin.sym} 2140 2160 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2360 2160 0 0 {name=Mcm_ref_n L="tcleval([logrex::size cm_l])" W="tcleval([logrex::size cm_w])" nf=1 mult="tcleval([logrex::size cm_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2380 2130 0 1 {name=l184 lab=cmfb}
C {lab_pin.sym} 2340 2160 0 0 {name=l185 lab=vref}
C {lab_pin.sym} 2380 2190 0 1 {name=l186 lab=tail_n}
C {lab_pin.sym} 2380 2160 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2360 2360 0 0 {name=Mtail_n L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size tail_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2380 2330 0 1 {name=l188 lab=tail_n}
C {lab_pin.sym} 2340 2360 0 0 {name=l189 lab=iref}
C {lab_pin.sym} 2380 2390 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 2380 2360 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2600 1960 0 0 {name=Rvref_high[4:0] L="tcleval([logrex::size vref_l])" model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1930 0 1 {name=l192 lab=vdd,vref_high_tap[4:1]}
C {lab_pin.sym} 2600 1990 0 1 {name=l193 lab=vref_high_tap[4:1],vref}
C {lab_pin.sym} 2580 1960 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2600 2260 0 0 {name=Rvref_low[5:0] L="tcleval([logrex::size vref_l])" model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 2230 0 1 {name=l195 lab=vref,vref_low_tap[5:1]}
C {lab_pin.sym} 2600 2290 0 1 {name=l196 lab=vref_low_tap[5:1],vss}
C {lab_pin.sym} 2580 2260 0 0 {name=l197 lab=vss}
T {OUTPUT CURRENT SERVO} 0 2600 0 0 0.5 0.5 {}
T {a replica of one cm unit against a reference of one finger, integrated on the MiM, trims xbias and obias} 0 2640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2760 0 0 {name=Mservo_ref L="tcleval([logrex::size unit_p_l])" W="tcleval([logrex::size unit_p_w])" nf=1 mult="tcleval([logrex::size servo_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 60 2730 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 20 2760 0 0 {name=l199 lab=pbias}
C {lab_pin.sym} 60 2790 0 1 {name=l200 lab=servo_diode}
C {lab_pin.sym} 60 2760 0 1 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 2960 0 0 {name=Mservo_diode L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size servo_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 60 2930 0 1 {name=l202 lab=servo_diode}
C {lab_pin.sym} 20 2960 0 0 {name=l203 lab=servo_diode}
C {lab_pin.sym} 60 2990 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 60 2960 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 2960 0 0 {name=Mservo_mirror L="tcleval([logrex::size unit_n_l])" W="tcleval([logrex::size unit_n_w])" nf=1 mult="tcleval([logrex::size servo_fingers])" model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 300 2930 0 1 {name=l206 lab=servo}
C {lab_pin.sym} 260 2960 0 0 {name=l207 lab=servo_diode}
C {lab_pin.sym} 300 2990 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 300 2960 0 1 {name=l209 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 2760 0 0 {name=Mservo_replica L="tcleval([logrex::size unit_cm_l])" W="tcleval([logrex::size unit_cm_w])" nf=1 mult="tcleval([logrex::size servo_cm_fingers])" model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 300 2730 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 260 2760 0 0 {name=l211 lab=cmfb}
C {lab_pin.sym} 300 2790 0 1 {name=l212 lab=servo}
C {lab_pin.sym} 300 2760 0 1 {name=l213 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2860 0 0 {name=Cservo model=cap_mim_m3_1 W="tcleval([logrex::size servo_c_w])" L="tcleval([logrex::size servo_c_l])" MF="tcleval([logrex::size servo_c_units])" spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF"}
C {lab_pin.sym} 520 2830 0 1 {name=l214 lab=servo_zero}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 2860 0 0 {name=Rzero[0:0] L="tcleval([logrex::size servo_zero_l])" model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 2830 0 1 {name=l900 lab=servo}
C {lab_pin.sym} 640 2890 0 1 {name=l901 lab=servo_zero}
C {lab_pin.sym} 620 2860 0 0 {name=l902 lab=vss}
C {lab_pin.sym} 520 2890 0 1 {name=l215 lab=vss}
T {MODE DECODER} 1000 2600 0 0 0.5 0.5 {}
T {amplifier is high in amplifier mode and bypass in bypass, each gate either passed its bias or turned off} 1000 2640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2760 0 0 {name=Minvert_p L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1060 2730 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 1020 2760 0 0 {name=l217 lab=mode}
C {lab_pin.sym} 1060 2790 0 1 {name=l218 lab=amplifier}
C {lab_pin.sym} 1060 2760 0 1 {name=l219 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2960 0 0 {name=Minvert_n L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1060 2930 0 1 {name=l220 lab=amplifier}
C {lab_pin.sym} 1020 2960 0 0 {name=l221 lab=mode}
C {lab_pin.sym} 1060 2990 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1060 2960 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2760 0 0 {name=Mbuffer_p L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1300 2730 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 1260 2760 0 0 {name=l225 lab=amplifier}
C {lab_pin.sym} 1300 2790 0 1 {name=l226 lab=bypass}
C {lab_pin.sym} 1300 2760 0 1 {name=l227 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2960 0 0 {name=Mbuffer_n L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1300 2930 0 1 {name=l228 lab=bypass}
C {lab_pin.sym} 1260 2960 0 0 {name=l229 lab=amplifier}
C {lab_pin.sym} 1300 2990 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1300 2960 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2960 0 0 {name=Mpass_n_gate_amp L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1540 2930 0 1 {name=l232 lab=vcg}
C {lab_pin.sym} 1500 2960 0 0 {name=l233 lab=amplifier}
C {lab_pin.sym} 1540 2990 0 1 {name=l234 lab=gate_amp}
C {lab_pin.sym} 1540 2960 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2760 0 0 {name=Mpass_p_gate_amp L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1540 2730 0 1 {name=l236 lab=vcg}
C {lab_pin.sym} 1500 2760 0 0 {name=l237 lab=bypass}
C {lab_pin.sym} 1540 2790 0 1 {name=l238 lab=gate_amp}
C {lab_pin.sym} 1540 2760 0 1 {name=l239 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2960 0 0 {name=Moff_gate_amp L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 1780 2930 0 1 {name=l240 lab=gate_amp}
C {lab_pin.sym} 1740 2960 0 0 {name=l241 lab=bypass}
C {lab_pin.sym} 1780 2990 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1780 2960 0 1 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2960 0 0 {name=Mpass_n_gate_bypass L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2020 2930 0 1 {name=l244 lab=vcg}
C {lab_pin.sym} 1980 2960 0 0 {name=l245 lab=bypass}
C {lab_pin.sym} 2020 2990 0 1 {name=l246 lab=gate_bypass}
C {lab_pin.sym} 2020 2960 0 1 {name=l247 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2760 0 0 {name=Mpass_p_gate_bypass L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2020 2730 0 1 {name=l248 lab=vcg}
C {lab_pin.sym} 1980 2760 0 0 {name=l249 lab=amplifier}
C {lab_pin.sym} 2020 2790 0 1 {name=l250 lab=gate_bypass}
C {lab_pin.sym} 2020 2760 0 1 {name=l251 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2960 0 0 {name=Moff_gate_bypass L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2260 2930 0 1 {name=l252 lab=gate_bypass}
C {lab_pin.sym} 2220 2960 0 0 {name=l253 lab=amplifier}
C {lab_pin.sym} 2260 2990 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 2260 2960 0 1 {name=l255 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 2960 0 0 {name=Mpass_n_gate_boost L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2500 2930 0 1 {name=l256 lab=iref}
C {lab_pin.sym} 2460 2960 0 0 {name=l257 lab=bypass}
C {lab_pin.sym} 2500 2990 0 1 {name=l258 lab=gate_boost}
C {lab_pin.sym} 2500 2960 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 2760 0 0 {name=Mpass_p_gate_boost L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2500 2730 0 1 {name=l260 lab=iref}
C {lab_pin.sym} 2460 2760 0 0 {name=l261 lab=amplifier}
C {lab_pin.sym} 2500 2790 0 1 {name=l262 lab=gate_boost}
C {lab_pin.sym} 2500 2760 0 1 {name=l263 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2720 2960 0 0 {name=Moff_gate_boost L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2740 2930 0 1 {name=l264 lab=gate_boost}
C {lab_pin.sym} 2700 2960 0 0 {name=l265 lab=amplifier}
C {lab_pin.sym} 2740 2990 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 2740 2960 0 1 {name=l267 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2960 2960 0 0 {name=Mpass_n_gate_xsource L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2980 2930 0 1 {name=l268 lab=xbias}
C {lab_pin.sym} 2940 2960 0 0 {name=l269 lab=amplifier}
C {lab_pin.sym} 2980 2990 0 1 {name=l270 lab=gate_xsource}
C {lab_pin.sym} 2980 2960 0 1 {name=l271 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2960 2760 0 0 {name=Mpass_p_gate_xsource L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 2980 2730 0 1 {name=l272 lab=xbias}
C {lab_pin.sym} 2940 2760 0 0 {name=l273 lab=bypass}
C {lab_pin.sym} 2980 2790 0 1 {name=l274 lab=gate_xsource}
C {lab_pin.sym} 2980 2760 0 1 {name=l275 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2760 0 0 {name=Moff_gate_xsource L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 3220 2730 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 3180 2760 0 0 {name=l277 lab=amplifier}
C {lab_pin.sym} 3220 2790 0 1 {name=l278 lab=gate_xsource}
C {lab_pin.sym} 3220 2760 0 1 {name=l279 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3440 2960 0 0 {name=Mpass_n_gate_load L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 3460 2930 0 1 {name=l280 lab=pbias}
C {lab_pin.sym} 3420 2960 0 0 {name=l281 lab=amplifier}
C {lab_pin.sym} 3460 2990 0 1 {name=l282 lab=gate_load}
C {lab_pin.sym} 3460 2960 0 1 {name=l283 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3440 2760 0 0 {name=Mpass_p_gate_load L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 3460 2730 0 1 {name=l284 lab=pbias}
C {lab_pin.sym} 3420 2760 0 0 {name=l285 lab=bypass}
C {lab_pin.sym} 3460 2790 0 1 {name=l286 lab=gate_load}
C {lab_pin.sym} 3460 2760 0 1 {name=l287 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3680 2760 0 0 {name=Moff_gate_load L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 3700 2730 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} 3660 2760 0 0 {name=l289 lab=amplifier}
C {lab_pin.sym} 3700 2790 0 1 {name=l290 lab=gate_load}
C {lab_pin.sym} 3700 2760 0 1 {name=l291 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3920 2960 0 0 {name=Mpass_n_gate_source_boost L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_n_w])" nf=1 mult=1 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 3940 2930 0 1 {name=l292 lab=obias}
C {lab_pin.sym} 3900 2960 0 0 {name=l293 lab=bypass}
C {lab_pin.sym} 3940 2990 0 1 {name=l294 lab=gate_source_boost}
C {lab_pin.sym} 3940 2960 0 1 {name=l295 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3920 2760 0 0 {name=Mpass_p_gate_source_boost L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 3940 2730 0 1 {name=l296 lab=obias}
C {lab_pin.sym} 3900 2760 0 0 {name=l297 lab=amplifier}
C {lab_pin.sym} 3940 2790 0 1 {name=l298 lab=gate_source_boost}
C {lab_pin.sym} 3940 2760 0 1 {name=l299 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4160 2760 0 0 {name=Moff_gate_source_boost L="tcleval([logrex::size switch_l])" W="tcleval([logrex::size switch_p_w])" nf=1 mult=1 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd mult=@mult m=@mult"}
C {lab_pin.sym} 4180 2730 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 4140 2760 0 0 {name=l301 lab=bypass}
C {lab_pin.sym} 4180 2790 0 1 {name=l302 lab=gate_source_boost}
C {lab_pin.sym} 4180 2760 0 1 {name=l303 lab=vdd}
