kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "offset_trimmed"
figure = "wake.offset_lsb"
min = -2
max = 2
unit = "LSB"
corners = ["tt", "ss_hot"]
samples = 3

[[spec]]
name = "powerdown_current"
figure = "powerdown.i_vdd_ua"
max = 2
unit = "uA"
corners = ["ff"]
at = { temp = 85 }

[[spec]]
name = "dnl_high"
figure = "model.dnl_max_lsb"
max = 0.7
unit = "LSB"
corners = ["ss_hot"]
samples = 5

[[spec]]
name = "trim_range_high"
figure = "comparator.trim_high_mv"
min = 50
unit = "mV"

[[spec]]
name = "model_agreement"
figure = "convert.model_err_lsb"
max = 1
unit = "LSB"
corners = ["tt"]
