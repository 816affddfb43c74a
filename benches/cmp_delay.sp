Comparator resolution, decisions, offset and current

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddb vddb 0 {vdd}

* bias current from a PMOS mirror, switched off at 12 us
Iref iref_d 0 PWL(0 5u 12u 5u 12.1u 0)
XMB1 iref_d iref_d vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 ib iref_d vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase clock, 4 MHz, stopped low at 12 us
Vclk phraw 0 PULSE(0 {vdd} 50n 1n 1n 123n 250n)
Bph phs 0 V = time < 12u ? v(phraw) : 0
Rph phs ph 200

* loop reset over the first three edges
Vrst rsts 0 PWL(0 {vdd} 700n {vdd} 701n 0)
Rrst rsts loop_rst 200

* reference and input, each through 1 kOhm
Vref refs 0 0.75
Rref refs vrefhi 1k
Vin ins 0 PWL(0 0.751 950n 0.751 951n 0.755 1200n 0.755 1201n 0.745 1450n 0.745 1451n 0.755
+ 1700n 0.755 1701n 0.749 6701n 0.751 11701n 0.749)
Rin ins vint 1k

* device under test
Xdut vdd 0 vint vrefhi ph loop_rst take dec ib vdd cmp

* take load: switch driver input and wiring
Ctake take 0 30f
XML1 take_n take 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XML2 take_n take vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dec load: buffer input
Cdec dec 0 5f

* tight tolerance, so the sub-nanosecond regeneration is followed step by step
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ph) v(take) v(dec) v(vint) v(vrefhi) i(vdd)
tran 0.2n 14u
let half = v(vdd)[0]/2

* resolution time for +1 mV, fourth edge is the first after reset
meas tran tres TRIG v(ph) VAL=$&half RISE=4 TARG v(take) VAL=$&half RISE=1
let t_res_ns = abs(tres)*1e9
echo "t_res_ns = $&t_res_ns"

* decisions for +5, -5 and +5 mV
meas tran dec4 FIND v(dec) AT=1290n
meas tran dec5 FIND v(dec) AT=1540n
meas tran dec6 FIND v(dec) AT=1790n
meas tran take4 MAX v(take) FROM=1050n TO=1175n
meas tran take5 MAX v(take) FROM=1300n TO=1550n
meas tran take6 MAX v(take) FROM=1550n TO=1675n
let dec_ok = (dec4 gt half) and (dec5 lt half) and (dec6 gt half) and (take4 gt half) and (take5 lt half) and (take6 gt half)
echo "dec_ok = $&dec_ok"

* offset from the up and down input ramps
meas tran tup WHEN v(dec)=$&half RISE=1 FROM=1800n TO=6701n
meas tran tdown WHEN v(dec)=$&half FALL=1 FROM=6701n TO=11701n
meas tran vup FIND v(vint) AT=$&tup
meas tran rup FIND v(vrefhi) AT=$&tup
meas tran vdown FIND v(vint) AT=$&tdown
meas tran rdown FIND v(vrefhi) AT=$&tdown
let offset_mv = floor(abs(vup - rup + vdown - rdown)/2*1e5 + 0.5)/100
let hysteresis_mv = floor((vup - rup - vdown + rdown)*1e5 + 0.5)/100
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* supply current while converting, then with ib off
meas tran iavg AVG i(vdd) FROM=1050n TO=2050n
let idd_ua = abs(iavg)*1e6
echo "idd_ua = $&idd_ua"
meas tran ioff AVG i(vdd) FROM=13.5u TO=14u
let idd_off_ua = abs(ioff)*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
