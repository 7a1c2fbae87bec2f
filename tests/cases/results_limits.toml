# results table case: corners and rows in the form of signoff/dervish.limits.toml
kind = "models"
kit = "ihp-sg13g2"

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
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "decision_time"
figure = "decision.t_decide_ns"
max = 1.6
unit = "ns"

[[spec]]
name = "trim_reach"
figure = "trim.reach_mv"
min = 40
unit = "mV"
corners = ["tt", "ff_cold"]
reason = "case"

[[spec]]
name = "threshold_error_mismatch"
figure = "trim.threshold_error_mv"
max = 12.5
unit = "mV"
samples = 3

[[spec]]
name = "offset_before_trim"
figure = "trim.offset_before_mv"
unit = "mV"
stretch = true
samples = 2
