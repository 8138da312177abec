nfet_array_m drain current, extracted against its schematic
.include $ROOT/build/netlist/reference/nfet_array_m.spice

Vgate g 0 0.6
Vdrain d 0 {vdd/2}
Vreference r 0 {vdd/2}
Xarray d g 0 0 nfet_array_m
Xschematic r g 0 0 nfet_array_m_schematic

.control
set num_threads=1

* moderate inversion, where the front end is biased
op
let error = 100 * abs(i(Vdrain) - i(Vreference)) / abs(i(Vreference))
echo "id_error_pct = $&error"

* strong inversion, where source resistance shows
alter Vgate dc = 0.9
op
let error = 100 * abs(i(Vdrain) - i(Vreference)) / abs(i(Vreference))
let current = -i(Vdrain)
echo "id_strong = $&current"
echo "id_error_strong_pct = $&error"
.endc
.end
