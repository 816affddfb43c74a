* Model parameters: charge per decision

.param rsens=290k v0=0.43 dump_level=0.35 rdump=100 twice=0
.csparam range_set={range}

* supplies, references and the V2I bias
Vdd vdd 0 {vdd}
Vhi hi_s 0 0.75
Rhi hi_s vrefhi 1k
Vlo lo_s 0 0.35
Rlo lo_s vreflo 1k
Vdump dump_s 0 {dump_level}
Rdump dump_s vdump {rdump}
Xbias vdd 0 vreflo vdd ib_cbuf ib_ref ib_integ ib_cmp ib_steer v2i_sense v2i_sense v2i
Vinteg ib_integ 0 0
Vcmp ib_cmp 0 0
Vsteer ib_steer 0 0

* sensor from 1.8 V onto 20 pF, metered into the macro
Vsens sens 0 1.8
Rsens sens pin_ext {rsens}
Cpin pin_ext 0 20p
Vmeas pin_ext pin 0
Cwire pin_ext 0 150f

* draw in the second period, and in the third too when twice=1
Vph ph_s 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rph ph_s ph 500
Rrst loop_rst 0 500

* full-scale range
Vrange range_s 0 {range*vdd}
Rrange range_s range_sel 200
Vtk tk_s 0 pwl(0 0 0.26u 0 0.261u {vdd} 0.376u {vdd} 0.377u 0 0.51u 0 0.511u {vdd*twice} 0.626u {vdd*twice} 0.627u 0)
Rtk tk_s take 500
.ic v(pin_ext)={v0}

* meter the reference core's pin and the first stage's feed-forward capacitor apart
Vff pin_ext pin_ff 0
Xgm vdd 0 vrefhi vreflo pin_ff top bot sel o1 ib_cbuf vdd cbuf_gm
Xcore vdd 0 o1 top bot pin vdump ph take loop_rst sel ib_ref vdd range_sel refcore

* Resolve the charge to 0.1 fC
.option reltol=1e-4 abstol=1e-14 chgtol=1e-16

.control
set num_threads=1
save v(pin_ext) i(vmeas) i(vff)

* set the full-scale slopes and the pin steps of the range
* Range 1 draws a quarter of the charge at a quarter of the current. Its pin points sit one 10 pF draw
* (40 mV) either side of the opening level, half as far as in range 0, and so still 80 mV apart for the fit.
* The resistances are quoted, because set would print 290k as 290000.
set r_full = "290k"
set r_double = "145k"
set pin_step = 0.08
if range_set > 0.5
  set r_full = "1.16Meg"
  set r_double = "580k"
  set pin_step = 0.04
end

* calibrate the start so that S_pin opens with the pin at 0.35 V, at three slopes
let start = vector(3)
let k = 0
foreach r 145Meg $r_full $r_double
  alterparam rsens = $r
  alterparam v0 = 0.43
  reset
  let vstart = 0.43
  foreach pass 1 2
    tran 0.1n 0.45u
    meas tran vend find v(pin_ext) at=0.374u
    let vstart = vstart + 0.35 - vend
    alterparam v0 = $&vstart
    reset
  end
  tran 0.1n 0.46u
  meas tran qdraw integ i(vmeas) from=0.255u to=0.45u
  meas tran vend find v(pin_ext) at=0.374u
  meas tran va find v(pin_ext) at=0.255u
  meas tran vb find v(pin_ext) at=0.45u
  let q_fc = qdraw*1e15
  echo "point rsens=$r dump=0.35 rdump=100 q_fc=$&q_fc v_open=$&vend va=$&va vb=$&vb"
  if k = 0
    meas tran qff integ i(vff) from=0.255u to=0.45u
    let cpin_macro = qff/(vb - va)*1e12
    echo "cpin_macro_pf = $&cpin_macro"
  end
  * the core's own pin capacitance, from the steepest ramp before the draw
  if k = 2
    meas tran qcore integ i(vmeas) from=0.03u to=0.225u
    meas tran vcore_start find v(pin_ext) at=0.03u
    meas tran vcore_end find v(pin_ext) at=0.225u
    let cpin_core = qcore/(vcore_end - vcore_start)*1e15
    echo "cpin_core_ff = $&cpin_core"
  end
  let start[k] = vstart
  let k = k + 1
end

* move the pin at opening, at the low slope
alterparam rsens = 145Meg
foreach shift -$pin_step $pin_step
  let vstart = start[0] + $shift
  alterparam v0 = $&vstart
  reset
  tran 0.1n 0.46u
  meas tran qdraw integ i(vmeas) from=0.255u to=0.45u
  meas tran vend find v(pin_ext) at=0.374u
  meas tran va find v(pin_ext) at=0.255u
  meas tran vb find v(pin_ext) at=0.45u
  let q_fc = qdraw*1e15
  echo "point rsens=145Meg dump=0.35 rdump=100 q_fc=$&q_fc v_open=$&vend va=$&va vb=$&vb"
end

* move the dump level, then feed it through 1 kOhm
let vstart = start[0]
alterparam v0 = $&vstart
alterparam dump_level = 0.40
reset
tran 0.1n 0.46u
meas tran qdraw integ i(vmeas) from=0.255u to=0.45u
meas tran vend find v(pin_ext) at=0.374u
meas tran va find v(pin_ext) at=0.255u
meas tran vb find v(pin_ext) at=0.45u
let q_fc = qdraw*1e15
echo "point rsens=145Meg dump=0.40 rdump=100 q_fc=$&q_fc v_open=$&vend va=$&va vb=$&vb"
alterparam dump_level = 0.35
alterparam rdump = 1k
reset
tran 0.1n 0.46u
meas tran qdraw integ i(vmeas) from=0.255u to=0.45u
meas tran vend find v(pin_ext) at=0.374u
meas tran va find v(pin_ext) at=0.255u
meas tran vb find v(pin_ext) at=0.45u
let q_fc = qdraw*1e15
echo "point rsens=145Meg dump=0.35 rdump=1k q_fc=$&q_fc v_open=$&vend va=$&va vb=$&vb"

* draw twice at the full-scale slope of 20 pF
alterparam rdump = 100
alterparam rsens = $r_full
let vstart = start[1]
alterparam v0 = $&vstart
alterparam twice = 1
reset
tran 0.1n 0.72u
meas tran qfirst integ i(vmeas) from=0.255u to=0.45u
meas tran qsecond integ i(vmeas) from=0.505u to=0.7u
meas tran vfirst find v(pin_ext) at=0.374u
meas tran vsecond find v(pin_ext) at=0.624u
meas tran va2 find v(pin_ext) at=0.505u
meas tran vb2 find v(pin_ext) at=0.7u
let q1_fc = qfirst*1e15
let q2_fc = qsecond*1e15
echo "repeat q1_fc=$&q1_fc v1=$&vfirst q2_fc=$&q2_fc v2=$&vsecond va2=$&va2 vb2=$&vb2"
.endc
.end
