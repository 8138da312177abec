mim_array_m capacitance, extracted against schematic
.include $ROOT/build/netlist/reference/mim_array_m.spice

* BOT driven and TOP read through a meter at ground, so that neither
* plate's capacitance to the substrate enters the reading
Vbottom bottom 0 dc 0 ac 1
Vtop top 0 0
Vtop_schematic top_schematic 0 0
Xcap top bottom mim_array_m
Xcap_schematic top_schematic bottom mim_array_m_schematic

.control
set num_threads=1
ac lin 1 1e6 1e6
let c = mag(i(Vtop)) / (2 * pi * 1e6)
let c_schematic = mag(i(Vtop_schematic)) / (2 * pi * 1e6)
let error = 100 * abs(c - c_schematic) / c_schematic
echo "capacitance = $&c"
echo "capacitance_schematic = $&c_schematic"
echo "capacitance_error_pct = $&error"
.endc
.end
