Insigma power-down current
.include analog/afe.spice
.include benches/chip.spice

* supplies
vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
vsensor sensor 0 1.8

* references, each through its source impedance
vrefhi_src refhi_src 0 0.75
rrefhi refhi_src vrefhi 1k
vreflo_src reflo_src 0 0.35
rreflo reflo_src vreflo 1k
vdump_src dump_src 0 0.35
rdump dump_src vdump 100
vret_src ret_src 0 0.75
rret ret_src vret 100

* clock, reset and enable: convert from 0.5 us, power down at 20 us
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 500n 0 501n {vdd} 20u {vdd} 20.001u 0)
ren en_src en 1k

* sensor at full scale, pin current through an ammeter
rsens sensor pad 290k
cpin pad 0 20p
vpin_meter pad pin 0
xchip vdd vdig 0 clk rst_n en pin vrefhi vreflo vdump vret count ready done insigma_chip window=256

* the analog blocks again, wired as in afe, each on its own supply meter
* The macro shares one vdd, so its split by block is read on this copy, held in power-down from the start.
vsup_copy vdd_copy 0 {vdd}
vblk_v2i vdd_copy vdd_v2i 0
vblk_cbuf_gm vdd_copy vdd_cbuf_gm 0
vblk_refcore vdd_copy vdd_refcore 0
vblk_integ vdd_copy vdd_integ 0
vblk_cmp vdd_copy vdd_cmp 0
vblk_steer vdd_copy vdd_steer 0
vrefhi_copy refhi_copy_src 0 0.75
rrefhi_copy refhi_copy_src vrefhi_copy 1k
vreflo_copy reflo_copy_src 0 0.35
rreflo_copy reflo_copy_src vreflo_copy 1k
vdump_copy dump_copy_src 0 0.35
rdump_copy dump_copy_src vdump_copy 100
vret_copy ret_copy_src 0 0.75
rret_copy ret_copy_src vret_copy 100
vbias_off bias_off 0 0
vph_off ph_off 0 0
vrst_off rst_off 0 0
vrange_off range_off 0 0
rsens_copy sensor pin_copy 290k
cpin_copy pin_copy 0 20p
xv2i vdd_v2i 0 vreflo_copy bias_off ib_cbuf ib_ref ib_integ ib_cmp ib_steer v2i_sense v2i_sense v2i
xgm vdd_cbuf_gm 0 vrefhi_copy vreflo_copy pin_copy top bot sel o1 ib_cbuf bias_off cbuf_gm
xcore vdd_refcore 0 o1 top bot pin_copy vdump_copy ph_off take rst_off sel ib_ref bias_off range_off refcore
xinteg vdd_integ 0 pin_copy vreflo_copy vrefhi_copy vint ib_integ rst_off bias_off integ
xcmp vdd_cmp 0 vint vrefhi_copy ph_off rst_off take dec ib_cmp bias_off cmp
xsteer vdd_steer 0 vint vret_copy ph_off take ib_steer rst_off bias_off range_off steer
.ic v(pin_copy)=1.8

* KLU takes a fifth off the run time of the whole loop against the default sparse solver
.option klu

.control
set num_threads=1
save vsup#branch vdig#branch vdump_src#branch vret_src#branch vrefhi_src#branch vreflo_src#branch vpin_meter#branch pin
save vblk_v2i#branch vblk_cbuf_gm#branch vblk_refcore#branch vblk_integ#branch vblk_cmp#branch vblk_steer#branch
tran 5n 45u

* average the currents into the macro once it has settled
meas tran i_vdd avg i(vsup) from=35u to=45u
meas tran i_vdig avg i(vdig) from=35u to=45u
meas tran i_dump avg i(vdump_src) from=35u to=45u
meas tran i_ret avg i(vret_src) from=35u to=45u
meas tran i_refhi avg i(vrefhi_src) from=35u to=45u
meas tran i_reflo avg i(vreflo_src) from=35u to=45u
meas tran i_pin avg i(vpin_meter) from=35u to=45u

* split vdd by block on the copy
meas tran i_v2i avg i(vblk_v2i) from=35u to=45u
meas tran i_cbuf_gm avg i(vblk_cbuf_gm) from=35u to=45u
meas tran i_refcore avg i(vblk_refcore) from=35u to=45u
meas tran i_integ avg i(vblk_integ) from=35u to=45u
meas tran i_cmp avg i(vblk_cmp) from=35u to=45u
meas tran i_steer avg i(vblk_steer) from=35u to=45u

let idd_ua = (abs(i_vdd) + abs(i_dump) + abs(i_ret) + abs(i_pin))*1e6
let ivdd_na = abs(i_vdd)*1e9
let ivdig_na = abs(i_vdig)*1e9
let idump_na = abs(i_dump)*1e9
let iret_na = abs(i_ret)*1e9
let irefhi_na = abs(i_refhi)*1e9
let ireflo_na = abs(i_reflo)*1e9
let ipin_na = abs(i_pin)*1e9
let v2i_na = abs(i_v2i)*1e9
let cbuf_gm_na = abs(i_cbuf_gm)*1e9
let refcore_na = abs(i_refcore)*1e9
let integ_na = abs(i_integ)*1e9
let cmp_na = abs(i_cmp)*1e9
let steer_na = abs(i_steer)*1e9
echo "idd_ua = $&idd_ua"
echo "ivdd_na = $&ivdd_na"
echo "ivdig_na = $&ivdig_na"
echo "idump_na = $&idump_na"
echo "iret_na = $&iret_na"
echo "irefhi_na = $&irefhi_na"
echo "ireflo_na = $&ireflo_na"
echo "ipin_na = $&ipin_na"
echo "v2i_na = $&v2i_na"
echo "cbuf_gm_na = $&cbuf_gm_na"
echo "refcore_na = $&refcore_na"
echo "integ_na = $&integ_na"
echo "cmp_na = $&cmp_na"
echo "steer_na = $&steer_na"
.endc
.end
