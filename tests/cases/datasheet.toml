include = "tests/cases/datasheet.limits.toml"

[[bench]]
name = "ctrl"
command = "true"
no_corners = "an RTL simulation"

[[spec]]
name = "ctrl_bench"
figure = "ctrl.failures"
max = 0
unit = "checks"
corners = ["tt"]

[[spec]]
name = "trim_step_mismatch"
figure = "comparator.trim_step_max_mv"
max = 2.4
unit = "mV"
corners = ["tt"]
samples = 3

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 58
unit = "dB"
corners = ["tt"]
stretch = true
