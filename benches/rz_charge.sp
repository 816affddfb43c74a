* Return-to-zero drive: charge leaving the pin on decisions 1,0,0,1,0
.include analog/cbuf.spice
.include benches/refs.spice
.param range=0

* Supplies, references and bias as from the V2I
Vdd vdd 0 {vdd}
Xrefs 0 vrefhi vreflo vdump vret bench_refs
Ibg vdd ib_cbuf 5u
Ibr vdd ib_ref 5u
Ibc vdd ib_cmp 5u
Ibs vdd ib_steer 5u

* Pin held at its set point, so every charge through the pin is metered
Vpin pin_s 0 0.35
Vmeas pin_s pin 0

* Phase clock, 4 MHz, rising at 0, 250 ns, ...; loop reset until 450 ns
Vph ph_s 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rph ph_s ph 200
Vrst rst_s 0 pwl(0 {vdd} 450n {vdd} 451n 0)
Rrst rst_s loop_rst 200

* full-scale range
Vrange range_s 0 {range*vdd}
Rrange range_s range_sel 200

* vint forced 5 mV above or below vrefhi, changed at each falling ph edge,
* for decisions at 500, 750, 1000, 1250 and 1500 ns of 1, 0, 0, 1, 0
Vint int_s 0 pwl(0 0.755 625n 0.755 626n 0.745 1125n 0.745 1126n 0.755 1375n 0.755 1376n 0.745)
Rint int_s vint 1k

* Blocks as in the front end, without the integrator, which vint replaces
Xbuf vdd 0 vrefhi vreflo pin vdump ph take loop_rst ib_cbuf ib_ref vdd range_sel cbuf
Xcmp vdd 0 vint vrefhi ph loop_rst take dec ib_cmp vdd cmp
Xsteer vdd 0 vint vret ph take ib_steer loop_rst vdd range_sel steer
Ctake take 0 40f
Cdec dec 0 5f

* At the default reltol of 1e-3 the solver stepped over the latch's regeneration
* and settled it the wrong way once in five decisions; 1e-4 follows it.
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ph) v(take) v(dec) v(pin) i(vmeas) v(xbuf.top) v(xbuf.bot)
tran 0.2n 1.75u
let half = v(vdd)[0]/2

* charge leaving the pin in each period, from rising ph edge to the next
* benches/pick.py reports the largest magnitude in the periods decided 0 (2, 3 and 5) as q_fc.
let iout = i(vmeas)
meas tran q1 integ iout from=500n to=750n
meas tran q2 integ iout from=750n to=1000n
meas tran q3 integ iout from=1000n to=1250n
meas tran q4 integ iout from=1250n to=1500n
meas tran q5 integ iout from=1500n to=1750n
let q1_fc = q1*1e15
let q2_fc = q2*1e15
let q3_fc = q3*1e15
let q4_fc = q4*1e15
let q5_fc = q5*1e15
echo "q1_fc = $&q1_fc"
echo "q2_fc = $&q2_fc"
echo "q3_fc = $&q3_fc"
echo "q4_fc = $&q4_fc"
echo "q5_fc = $&q5_fc"

* decisions as forced: take high in periods 1 and 4 only
meas tran t1 max v(take) from=500n to=625n
meas tran t2 max v(take) from=750n to=875n
meas tran t3 max v(take) from=1000n to=1125n
meas tran t4 max v(take) from=1250n to=1375n
meas tran t5 max v(take) from=1500n to=1625n
let dec_ok = (t1 gt half) and (t2 lt half) and (t3 lt half) and (t4 gt half) and (t5 lt half)
echo "dec_ok = $&dec_ok"
.endc
.end
