Floating 2 pF between two 1/g_m resistors of 4 mS
R1 inp 0 250
R2 inn 0 250
Cs inp inn 2p
Iin inn inp dc 0 ac 1

.control
set num_threads=1
ac dec 200 1e6 1e10
let out = mag(v(inp) - v(inn))
let target = out[0] / sqrt(2)
meas ac pole when out=$&target fall=1
echo "pole = $&pole"
.endc
.end
