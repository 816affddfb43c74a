# Rows for the crossing table tests, which include the corners back
include = "tests/cases/crossings.toml"

[[spec]]
name = "integrator_gm"
figure = "integ_gm.gm_us"
min = 14
max = 26
unit = "uS"

[[spec]]
name = "integrator_offset"
figure = "integ_gm.offset_mv"
max = 2
unit = "mV"

[[spec]]
name = "integrator_gm_spread"
figure = "integ_gm.gm_us"
samples = 10
max = 3
unit = "uS"

[[spec]]
name = "comparator_delay"
figure = "cmp_delay.tcmp_ns"
max = 10
unit = "ns"
