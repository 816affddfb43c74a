* Model parameters: steering charge and return network
Vdd vdd 0 {vdd}
Vlo lo_s 0 0.35
Rlo lo_s vreflo 1k
Xbias vdd 0 vreflo vdd ib_cbuf ib_ref ib_integ ib_cmp ib_steer v2i_sense v2i_sense v2i
Vcbuf ib_cbuf 0 0
Vref ib_ref 0 0
Vinteg ib_integ 0 0
Vcmp ib_cmp 0 0

* vint held at the threshold, vret metered
Vint vint 0 dc 0.75 ac 1
Vret ret_s 0 0.75
Rret ret_s vret_m 100
Vretm vret_m vret 0

* phase clock and loop reset over the first two periods
Vph ph_s 0 pulse(0 {vdd} 0 1n 1n 123n 250n)
Rph ph_s ph 200
Vrst rst_s 0 dc 0 pwl(0 {vdd} 490n {vdd} 491n 0)
Rrst rst_s loop_rst 200

* full-scale range
Vrange range_s 0 {range*vdd}
Rrange range_s range_sel 200

* take 10 ns after ph rises, in three periods of four
Vtk tk_s 0 pulse(0 {vdd} 10n 1n 1n 113n 250n)
Vgate gate_s 0 pulse(0 1 0 0.1n 0.1n 749.8n 1u)
Btake take_g 0 V = v(tk_s) * v(gate_s)
Rtk take_g take 200

Xdut vdd 0 vint vret ph take ib_steer loop_rst vdd range_sel steer

.control
set num_threads=1
save i(vretm) i(vint)

* return network from vint, sink parked on its dummy
ac lin 1 100k 100k
let z = -1/i(vint)
let r_kohm = real(z)/1e3
let cc_pf = -1/(2*pi*1e5*imag(z))*1e12
echo "rreturn_kohm = $&r_kohm"
echo "ccouple_pf = $&cc_pf"

* charge per decision, from the average current out of vret over 32 periods
tran 0.5n 12u
meas tran qret integ i(vretm) from=4u to=12u
let qs_fc = qret/24*1e15
echo "qsteer_fc = $&qs_fc"
.endc
.end
