mirror_m current ratio, reference and output drains at the same voltage
.include $ROOT/build/netlist/mirror_m.spice

Vsupply supply 0 {vdd}
Ireference supply feed 10u
Vreference feed in 0
Xmirror in out 0 0 mirror_m

* OUT held at V(IN)
Eequal drive 0 in 0 1
Voutput drive out 0

.control
set num_threads=1
op
let deviation = 100 * (i(Voutput) / (4 * i(Vreference)) - 1)
let error = abs(deviation)
echo "ratio_error_pct = $&error"
echo "ratio_deviation_pct = $&deviation"
.endc
.end
