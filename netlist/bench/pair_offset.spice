pair_interdigitated_m and pair_common_centroid_m offset, both halves diode-connected at equal currents
.include $ROOT/build/netlist/pair_interdigitated_m.spice
.include $ROOT/build/netlist/pair_common_centroid_m.spice

Vsupply supply 0 {vdd}

* feed 10 uA a half, an inversion coefficient of about 1 at W/L = 16: mid moderate inversion
Iinterdigitated_a supply interdigitated_a 10u
Iinterdigitated_b supply interdigitated_b 10u
Icentroid_a supply centroid_a 10u
Icentroid_b supply centroid_b 10u

Xinterdigitated interdigitated_a interdigitated_b interdigitated_a interdigitated_b 0 0 pair_interdigitated_m
Xcentroid centroid_a centroid_b centroid_a centroid_b 0 0 pair_common_centroid_m

.control
set num_threads=1
op
let interdigitated = v(interdigitated_a) - v(interdigitated_b)
let centroid = v(centroid_a) - v(centroid_b)
echo "offset_interdigitated = $&interdigitated"
echo "offset_common_centroid = $&centroid"
.endc
.end
