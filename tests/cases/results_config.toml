include = "tests/cases/results_limits.toml"

[[spec]]
name = "pedestal"
figure = "track.pedestal_mv"
max = 2.6
unit = "mV"
corners = ["ss_hot"]
reason = "case"
