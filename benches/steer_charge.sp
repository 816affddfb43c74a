Steering cell charge return
.param range=0

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* bias current as from the V2I, 0.35 V over a kit resistor, so it tracks the resistor corner
Vset set 0 0.35
XRset set sense 0 sky130_fd_pr__res_high_po w=0.35 l=69.5
Vsense sense 0 0
Fref iref_d 0 Vsense 1
XMB1 iref_d iref_d vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 ib iref_d vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase clock, 4 MHz
Vclk phs 0 PULSE(0 {vdd} 0 1n 1n 123n 250n)
Rph phs ph 200

* loop reset over the first two periods
Vrst rsts 0 PWL(0 {vdd} 490n {vdd} 491n 0)
Rrst rsts loop_rst 200

* full-scale range
Vrange range_s 0 {range*vdd}
Rrange range_s range_sel 200

* decisions, 25 of 32 periods, take from 10 ns after ph rises until ph falls
Vtake takes 0 PWL(0 0 510n 0 511n {vdd} 625n {vdd} 626n 0 760n 0 761n {vdd} 875n {vdd} 876n 0 
+ 1010n 0 1011n {vdd} 1125n {vdd} 1126n 0 1260n 0 1261n {vdd} 1375n {vdd} 1376n 0 1510n 0 
+ 1511n {vdd} 1625n {vdd} 1626n 0 1760n 0 1761n {vdd} 1875n {vdd} 1876n 0 2010n 0 2011n {vdd} 
+ 2125n {vdd} 2126n 0 2260n 0 2261n {vdd} 2375n {vdd} 2376n 0 2760n 0 2761n {vdd} 2875n {vdd} 
+ 2876n 0 3010n 0 3011n {vdd} 3125n {vdd} 3126n 0 3510n 0 3511n {vdd} 3625n {vdd} 3626n 0 3760n 0 
+ 3761n {vdd} 3875n {vdd} 3876n 0 4010n 0 4011n {vdd} 4125n {vdd} 4126n 0 4260n 0 4261n {vdd} 
+ 4375n {vdd} 4376n 0 4510n 0 4511n {vdd} 4625n {vdd} 4626n 0 4760n 0 4761n {vdd} 4875n {vdd} 
+ 4876n 0 5010n 0 5011n {vdd} 5125n {vdd} 5126n 0 5510n 0 5511n {vdd} 5625n {vdd} 5626n 0 5760n 0 
+ 5761n {vdd} 5875n {vdd} 5876n 0 6010n 0 6011n {vdd} 6125n {vdd} 6126n 0 6510n 0 6511n {vdd} 
+ 6625n {vdd} 6626n 0 7010n 0 7011n {vdd} 7125n {vdd} 7126n 0 7260n 0 7261n {vdd} 7375n {vdd} 
+ 7376n 0 7510n 0 7511n {vdd} 7625n {vdd} 7626n 0 7760n 0 7761n {vdd} 7875n {vdd} 7876n 0 8000n 0) r=0
Rtake takes take 200

* return level
Vret rets 0 0.75
Rret rets vret 100

* integrator load: Cint and an output resistance of 20 MOhm
* The integrator holds vint hard at first and lets go over a few microseconds,
* so the slow mode of Cint with its output resistance starts settled.
XCI1 vint 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCI2 vint 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCI3 vint 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCI4 vint 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Vhold holds 0 0.75
Bhold vint holds I = (v(vint) - v(holds)) * (5e-8 + 1e-4*exp(-time/2u))

* device under test, vint current through a meter
Vmeter vint vint_cell 0
Xdut vdd 0 vint_cell vret ph take ib loop_rst vdd range_sel steer

* range as a vector for the control section
.csparam range_set={range}

* tight charge tolerance, the figure is a few aC per period out of 0.4 pC moved
.option reltol=1e-5 chgtol=1e-17 abstol=1e-14

.control
set num_threads=1
save v(vint) v(vret) v(xdut.n) v(ph) v(take) i(vmeter) i(vdd)
tran 0.5n 32u

* charge into vint per period over the last 32 periods
let iin = -i(vmeter)
meas tran qlast INTEG iin FROM=24u TO=32u
meas tran qprev INTEG iin FROM=16u TO=24u
let q_fc = abs(qlast)/32*1e15
let q_prev_fc = abs(qprev)/32*1e15
echo "q_fc = $&q_fc"
echo "q_prev_fc = $&q_prev_fc"

* node n below vret
let drop = v(vret) - v(xdut.n)
meas tran vdrop AVG drop FROM=24u TO=32u
let vn_mv = vdrop*1e3
echo "vn_mv = $&vn_mv"

* own supply current
meas tran iavg AVG i(vdd) FROM=24u TO=32u
let idd_ua = abs(iavg)*1e6
echo "idd_ua = $&idd_ua"

* charge per decision above the return current, averaged over the last 25 decisions
* In range 1 the same charge is then taken again in range 0, for the fraction of Qref that range 1 keeps.
set passes = ( 0 )
if range_set > 0.5
  set passes = ( 0 1 )
end
foreach pass $passes
  if $pass = 1
    alterparam range = 0
    reset
    tran 0.5n 32u
    let iin = -i(vmeter)
  end
  let qsum = 0
  let ndec = 0
  let k = 96
  while k lt 128
    let tstart = k*250e-9
    let tstop = tstart + 135e-9
    let tbase = tstart - 2e-9
    meas tran qwin INTEG iin FROM=$&tstart TO=$&tstop
    meas tran ibase FIND iin AT=$&tbase
    meas tran tkmax MAX v(take) FROM=$&tstart TO=$&tstop
    if tkmax gt 0.9
      let qsum = qsum - (qwin - ibase*135e-9)
      let ndec = ndec + 1
    end
    let k = k + 1
  end
  if $pass = 0
    let qs_fc = qsum/ndec*1e15
    echo "decisions = $&ndec"
    echo "qs_fc = $&qs_fc"
    set qs_first = "$&qs_fc"
  else
    let beta_ratio = $qs_first/(qsum/ndec*1e15)
    echo "beta_ratio = $&beta_ratio"
  end
end
.endc
.end
