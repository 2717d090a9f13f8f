kind = "models"
kit = "sky130"

[models]
no_liberty = "test limits of the datasheet table"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 80

[[spec]]
name = "gain_trimmed"
figure = "trim.gain_mv_fc"
min = 24.25
max = 25.75
unit = "mV/fC"

[[spec]]
name = "peaking_time"
figure = "pulse.tpeak_ns"
min = 101.25
max = 168.75
unit = "ns"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_pct"
min = -2
max = 2
unit = "%"
