include = "tests/cases/sheet/sheet.limits.toml"

[[spec]]
name = "rectifier_pair_offset"
figure = "rectifier_pair.pair_error_mv"
max = 0.6
unit = "mV"
about = "difference of the two rectifiers' means, sigma of fixed-seed mismatch samples"
samples = 20
statistic = "sigma"

[[spec]]
name = "im3_slow_hot"
figure = "im3.im3_dbc"
max = -40
unit = "dBc"
about = "IM3 at ss, 1.62 V and 85 C"
corners = ["slow_cold"]
reason = "the crossing that no sign-off corner reaches"
at = {temp = 85}
