* Charge buffer restore accuracy
.include analog/cbuf.spice
.include benches/refs.spice
.param range=0

* Supply the references and bias
Vdd vdd 0 {vdd}
Vhi hi_s 0 0.75
Rhi hi_s vrefhi 1k
Vlo lo_s 0 0.35
Rlo lo_s vreflo 1k
Vdump dump_s 0 0.35
Rdump dump_s vdump 100

* Feed the bias as the V2I does
Xbias vdd 0 ib_cbuf ib_ref bench_buffer_bias

* Start the pin 80 mV high so that the draw leaves it at the set point
Vpin pin_s 0 0.43
Rpin pin_s pin 1Meg
Cpin pin 0 20p

* Clock the buffer and draw once in the fourth period
Vph ph_s 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rph ph_s ph 500
Rrst loop_rst 0 500

* full-scale range
Vrange range_s 0 {range*vdd}
Rrange range_s range_sel 200
Vtk tk_s 0 pwl(0 0 0.76u 0 0.761u {vdd} 0.876u {vdd} 0.877u 0)
Rtk tk_s take 500

Xbuf vdd 0 vrefhi vreflo pin vdump ph take loop_rst ib_cbuf ib_ref vdd range_sel cbuf

.control
set num_threads=1
save v(xbuf.bot) v(xbuf.top) v(vrefhi) v(vreflo) v(pin)
tran 0.2n 0.95u
let cref = v(xbuf.bot) - v(xbuf.top)
let vref = v(vrefhi) - v(vreflo)
meas tran restored find cref at=0.755u
meas tran drawn find cref at=0.872u
meas tran target find vref at=0.755u
meas tran vpin find v(pin) at=0.872u
let static = abs(restored - target)*1e6
let err = abs(restored - drawn - target)*1e6
echo "restored $&restored V, drawn $&drawn V with the pin at $&vpin V, target $&target V"
echo "err_uv = $&err"
echo "static_uv = $&static"
.endc
.end
