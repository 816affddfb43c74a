* Model parameters: comparator delay
Vdd vdd 0 {vdd}
Vlo lo_s 0 0.35
Rlo lo_s vreflo 1k
Xbias vdd 0 vreflo vdd ib_cbuf ib_ref ib_integ ib_cmp ib_steer v2i_sense v2i_sense v2i
Vcbuf ib_cbuf 0 0
Vref ib_ref 0 0
Vinteg ib_integ 0 0
Vsteer ib_steer 0 0

* phase clock and loop reset over the first three edges
Vph ph_s 0 pulse(0 {vdd} 50n 1n 1n 123n 250n)
Rph ph_s ph 200
Vrst rst_s 0 pwl(0 {vdd} 700n {vdd} 701n 0)
Rrst rst_s loop_rst 200

* vint 10 mV above the threshold, then 10 mV below
Vthr thr_s 0 0.75
Rthr thr_s vrefhi 1k
Vin in_s 0 pwl(0 0.76 1200n 0.76 1201n 0.74)
Rin in_s vint 1k

Xdut vdd 0 vint vrefhi ph loop_rst take dec ib_cmp vdd cmp
Ctake take 0 40f
Cdec dec 0 5f
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ph) v(take) v(dec)
tran 0.1n 1.5u
let half = v(vdd)[0]/2
meas tran tres trig v(ph) val=$&half rise=4 targ v(take) val=$&half rise=1
meas tran take_low max v(take) from=1300n to=1425n
let tcmp_ns = tres*1e9
echo "tcmp_ns = $&tcmp_ns"
let wrong_take = take_low gt half
echo "wrong_take = $&wrong_take"
.endc
.end
