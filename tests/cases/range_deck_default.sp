* Range deck with its own default
.param range=0
Vrange range_s 0 {range*vdd}
Rrange range_s range_sel 200
.end
