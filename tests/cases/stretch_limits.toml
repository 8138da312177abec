kind = "analog"

[[spec]]
name = "gain"
figure = "ac.gain_amp"
min = 9
unit = "A/A"

[[spec]]
name = "bandwidth_220"
figure = "ac.bw_amp"
min = 220e6
unit = "Hz"
at = {cs = ["1p", "2p"]}
stretch = true

[[spec]]
name = "bw_change"
figure = "cs.bw_change_pct"
max = 10
unit = "%"
stretch = true  # a comment after the value

[[goal]]
figure = "dynamic_range"
value = "min(spec.thd_input, spec.thd_input_unipolar) / (2.8284271 * spec.noise)"
