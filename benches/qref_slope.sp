* Reference charge against pin slope
.include benches/refs.spice

.param rsens=290k v0=0.43 dump_level=0.35 rdump=100 range=0

* Supply the references and bias
Vdd vdd 0 {vdd}
Vhi hi_s 0 0.75
Rhi hi_s vrefhi 1k
Vlo lo_s 0 0.35
Rlo lo_s vreflo 1k
Vdump dump_s 0 {dump_level}
Rdump dump_s vdump {rdump}

* Feed the bias as the V2I does
Xbias vdd 0 ib_cbuf ib_ref bench_buffer_bias

* Feed the sensor current from 1.8 V into the pin
Vsens sens 0 1.8
Rsens sens pin_ext {rsens}
Cpin pin_ext 0 20p
Vmeas pin_ext pin 0

* Clock the buffer and draw once in the second period
Vph ph_s 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rph ph_s ph 500
Rrst loop_rst 0 500

* full-scale range
Vrange range_s 0 {range*vdd}
Rrange range_s range_sel 200
Vtk tk_s 0 pwl(0 0 0.26u 0 0.261u {vdd} 0.376u {vdd} 0.377u 0)
Rtk tk_s take 500

* Start the pin where the draw leaves it at the set point
.ic v(pin_ext)={v0}

* Meter the reference core's pin alone
* The feed-forward capacitor of cbuf_gm stays on the pin in both phases and takes no charge per
* decision, but metered with the draw it would add its share of the sensor ramp.
Xgm vdd 0 vrefhi vreflo pin_ext top bot sel o1 ib_cbuf vdd cbuf_gm
Xcore vdd 0 o1 top bot pin vdump ph take loop_rst sel ib_ref vdd range_sel refcore

* Resolve the charge to 0.1 fC
* At the default tolerances and a 0.2 ns step, q_lo_fc was off by up to 5 fC and dq_fc by up to 7 fC from a converged run.
.option reltol=1e-4 abstol=1e-14 chgtol=1e-16

.control
set num_threads=1
save v(pin_ext) i(vmeas)
let q = vector(2)
let start = vector(2)
let qd = vector(3)
let k = 0
foreach r 145Meg 290k
  alterparam rsens = $r
  alterparam v0 = 0.43
  reset
  echo "running with $r from 1.8 V"
  let vstart = 0.43
  foreach pass 1 2
    tran 0.1n 0.45u
    meas tran vend find v(pin_ext) at=0.372u
    let vstart = vstart + 0.35 - vend
    alterparam v0 = $&vstart
    reset
    echo "rerunning with the pin starting at $&vstart V"
  end
  tran 0.1n 0.45u
  meas tran qdraw integ i(vmeas) from=0.255u to=0.45u
  meas tran vend find v(pin_ext) at=0.372u
  echo "$r: charge $&qdraw C, pin $&vend V before S_pin opens"
  let q[k] = qdraw*1e15
  let start[k] = vstart
  let k = k + 1
end
let qlo = q[0]
let qhi = q[1]
let dq = abs(qhi - qlo)
echo "q_lo_fc = $&qlo"
echo "q_hi_fc = $&qhi"
echo "dq_fc = $&dq"

* Move the dump source level at the low-current slope
let vlo = start[0]
alterparam rsens = 145Meg
alterparam v0 = $&vlo
let k = 0
foreach dump 0.35 0.40
  alterparam dump_level = $dump
  reset
  echo "running with the dump source at $dump V through 100 Ohm"
  tran 0.1n 0.45u
  meas tran qdraw integ i(vmeas) from=0.255u to=0.45u
  let qd[k] = qdraw*1e15
  let k = k + 1
end

* Feed the dump source through 1 kOhm
alterparam dump_level = 0.35
alterparam rdump = 1k
reset
echo "running with the dump source at 0.35 V through 1 kOhm"
tran 0.1n 0.45u
meas tran qdraw integ i(vmeas) from=0.255u to=0.45u
let qd[2] = qdraw*1e15
let dqv = abs(qd[1] - qd[0])/50
let dqr = qd[2] - qd[0]
echo "dq_dvdump_fc_per_mv = $&dqv"
echo "dq_rdump_fc = $&dqr"
.endc
.end
