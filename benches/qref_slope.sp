* Reference charge against pin slope
.include analog/cbuf.spice

.param rsens=290k v0=0.43

* Supply the references and bias
Vdd vdd 0 {vdd}
Vhi hi_s 0 0.75
Rhi hi_s vrefhi 1k
Vlo lo_s 0 0.35
Rlo lo_s vreflo 1k
Vdump dump_s 0 0.35
Rdump dump_s vdump 100
Ibg vdd ib_cbuf 5u
Ibr vdd ib_ref 5u

* Feed the sensor current from 1.8 V into the pin
Vsens sens 0 1.8
Rsens sens pin_ext {rsens}
Cpin pin_ext 0 20p
Vmeas pin_ext pin 0

* Clock the buffer and draw once in the second period
Vph ph_s 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rph ph_s ph 500
Rrst loop_rst 0 500
Vtk tk_s 0 pwl(0 0 0.26u 0 0.261u {vdd} 0.376u {vdd} 0.377u 0)
Rtk tk_s take 500

* Start the pin where the draw leaves it at the set point
.ic v(pin_ext)={v0}

Xbuf vdd 0 vrefhi vreflo pin vdump ph take loop_rst ib_cbuf ib_ref vdd cbuf

.control
set num_threads=1
save v(pin_ext) i(vmeas)
let q = vector(2)
let k = 0
foreach r 145Meg 290k
  alterparam rsens = $r
  alterparam v0 = 0.43
  reset
  echo "running with $r from 1.8 V"
  let vstart = 0.43
  foreach pass 1 2
    tran 0.2n 0.45u
    meas tran vend find v(pin_ext) at=0.372u
    let vstart = vstart + 0.35 - vend
    alterparam v0 = $&vstart
    reset
    echo "rerunning with the pin starting at $&vstart V"
  end
  tran 0.2n 0.45u
  meas tran qdraw integ i(vmeas) from=0.255u to=0.45u
  meas tran vend find v(pin_ext) at=0.372u
  echo "$r: charge $&qdraw C, pin $&vend V before S_pin opens"
  let q[k] = qdraw*1e15
  let k = k + 1
end
let qlo = q[0]
let qhi = q[1]
let dq = abs(qhi - qlo)
echo "q_lo_fc = $&qlo"
echo "q_hi_fc = $&qhi"
echo "dq_fc = $&dq"
.endc
.end
