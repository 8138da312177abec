v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=mode dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=iref dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -115 0 0 0.2 0.2 {}
T {inp} -115 -66 0 0 0.2 0.2 {}
T {inn} -115 -26 0 0 0.2 0.2 {}
T {outp} 115 -66 0 1 0.2 0.2 {}
T {outn} 115 -26 0 1 0.2 0.2 {}
T {mode} -115 34 0 0 0.2 0.2 {}
T {iref} -115 74 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
