res_high_po_array resistance and divider ratio, extracted against schematic
.include $ROOT/build/netlist/reference/res_high_po_array_m.spice
.include $ROOT/build/netlist/reference/res_high_po_array_l.spice

* 0.1 V across each array, body at ground
Vhigh high 0 0.1
Vhigh_schematic high_schematic 0 0.1
Vxhigh xhigh 0 0.1
Vxhigh_schematic xhigh_schematic 0 0.1
Xhigh high 0 0 res_high_po_array_m
Xhigh_schematic high_schematic 0 0 res_high_po_array_m_schematic
Xxhigh xhigh 0 0 res_high_po_array_l
Xxhigh_schematic xhigh_schematic 0 0 res_high_po_array_l_schematic

* 9:1 divider, R1 of 18 segments over R2 of 2
Vdivider top 0 1
Xupper top middle 0 res_high_po_array_m
Xlower middle 0 0 res_high_po_array_s

.control
set num_threads=1
op
let r_high = -0.1 / i(Vhigh)
let r_high_schematic = -0.1 / i(Vhigh_schematic)
let r_high_error = 100 * abs(r_high - r_high_schematic) / r_high_schematic
let r_xhigh = -0.1 / i(Vxhigh)
let r_xhigh_schematic = -0.1 / i(Vxhigh_schematic)
let r_xhigh_error = 100 * abs(r_xhigh - r_xhigh_schematic) / r_xhigh_schematic
let ratio = (v(top) - v(middle)) / v(middle)
let ratio_error = 100 * abs(ratio / 9 - 1)
echo "r_high = $&r_high"
echo "r_high_error_pct = $&r_high_error"
echo "r_xhigh = $&r_xhigh"
echo "r_xhigh_error_pct = $&r_xhigh_error"
echo "divider_ratio = $&ratio"
echo "divider_error_pct = $&ratio_error"
.endc
.end
