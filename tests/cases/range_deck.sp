* Range deck
.include benches/refs.spice

* full-scale range
Vrange range_s 0 {range*vdd}
Rrange range_s range_sel 200
.end
