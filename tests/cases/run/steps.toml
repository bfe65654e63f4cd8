# Small configuration for the datasheet tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "steps"
deck = "steps.spice"

[[spec]]
name = "step_error"
figure = "steps.error_lsb"
max = 1.5
unit = "LSB"
about = "step error, both modes"
at = {spd = [0, 1]}

[[spec]]
name = "step_margin"
figure = "steps.margin_ns"
min = 15
unit = "ns"
about = "margin before the next track phase"

[[spec]]
name = "step_seeds"
figure = "steps.error_lsb"
max = 1.5
unit = "LSB"
about = "step error, three seeds"
corners = ["tt"]
samples = 3

[[spec]]
name = "step_model"
figure = "model.sndr_db"
min = 55
unit = "dB"
about = "model SNDR"

[[spec]]
name = "step_offset"
figure = "steps.offset_lsb"
unit = "LSB"
about = "step offset, reported only"
corners = ["tt"]
samples = 3
statistic = "3sigma"
stretch = true
