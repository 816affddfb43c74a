* Model parameters: integrator transconductance and capacitance
Vdd vdd 0 {vdd}
Vlo lo_s 0 0.35
Rlo lo_s vreflo 1k
Vhi hi_s 0 0.75
Rhi hi_s vrefhi 1k
Xbias vdd 0 vreflo vdd ib_cbuf ib_ref ib_integ ib_cmp ib_steer v2i_sense v2i_sense v2i
Vcbuf ib_cbuf 0 0
Vref ib_ref 0 0
Vcmp ib_cmp 0 0
Vsteer ib_steer 0 0
Vpin pin_s 0 0.35
Rpin pin_s pin 1k
Rrst loop_rst 0 1k

* vint held at the comparator threshold, with its wire load
Vout vint 0 dc 0.75 ac 1
Cwire vint 0 30f

Xdut vdd 0 pin vreflo vrefhi vint ib_integ loop_rst vdd integ

.control
set num_threads=1
save i(vout)

* output current across the input swing
dc vpin 0.05 0.65 5m
wrdata gm_sweep.txt i(vout)

* capacitance at vint
ac lin 1 1Meg 1Meg
let y = -i(vout)
let c_out = imag(y)/(2*pi*1e6)
let cint_pf = c_out*1e12
echo "cint_pf = $&cint_pf"
.endc
.end
