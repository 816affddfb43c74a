* Integrator transconductance, linearity, offset and supply current

* power the integrator from its own supply, to read its current
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* feed 5 uA into ib through a PMOS mirror
Ibias bias_diode 0 5u
XMbias_diode bias_diode bias_diode vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbias_out ib bias_diode vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drive the references and the pin through their source impedances
Vlo lo_src 0 0.35
Rlo lo_src vreflo 1k
Vhi hi_src 0 0.75
Rhi hi_src vrefhi 1k
Vpin pin_src 0 0.35
Rpin pin_src pin 1k
Vrst loop_rst 0 0

* hold vint at the comparator threshold and read the output current
Vout vint 0 0.75

Xdut vdd 0 pin vreflo vrefhi vint ib loop_rst vdd integ

.control
set num_threads=1
save i(vout) i(vdd)

* read the supply current at the operating point
echo "integ_gm: operating point"
op
let idd_ua = abs(i(vdd))*1e6
echo "idd_ua = $&idd_ua"

* sweep the pin and differentiate the output current
echo "integ_gm: pin sweep from 0 to 0.7 V"
dc vpin 0 0.7 2m
let iout = i(vout)
let gm = deriv(iout)
meas dc gm_mid find gm at=0.35
meas dc gm_low find gm at=0.1
meas dc gm_high find gm at=0.6
meas dc pin_zero when iout=0

* print the figures
* benches/pick.py reports the larger of the two deviations as gm_lin_pct.
let gm_us = gm_mid*1e6
let dev_low_pct = abs(gm_low/gm_mid - 1)*100
let dev_high_pct = abs(gm_high/gm_mid - 1)*100
let offset_mv = abs(pin_zero - 0.35)*1000
echo "gm_us = $&gm_us"
echo "dev_low_pct = $&dev_low_pct"
echo "dev_high_pct = $&dev_high_pct"
echo "offset_mv = $&offset_mv"
.endc
.end
