# Rows for the wired runner's reader
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {iref = 10e-6}

[[spec]]
name = "gain"
figure = "ac.gain_amp"
min = 9
max = 11
at = {cs = ["1p", "2p"]}

[[spec]]
name = "bandwidth_220"
figure = "ac.bw_amp"
min = 220e6
stretch = true

[[spec]]
name = "unbounded"
figure = "switch.settle_s"
unit = "s"

[[spec]]
name = "noise"
figure = "noise.in_rms"
max = 600e-9

[vars]
corners = "ci"

[[bench]]
name = "ac"
deck = "build/netlist/tb_ac.spice"

[[spec]]
name = "mode_switch"
figure = "switch.settle_s"
max = 1e-6
