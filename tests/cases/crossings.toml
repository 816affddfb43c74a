# Corners for the crossing table tests
include = "tests/cases/crossings_rows.toml"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot_rchigh"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
