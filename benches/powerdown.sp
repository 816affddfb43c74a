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

.control
set num_threads=1
save vsup#branch vdump_src#branch vret_src#branch vpin_meter#branch pin
tran 5n 45u

* average the currents into the macro once it has settled
meas tran i_vdd avg i(vsup) from=35u to=45u
meas tran i_dump avg i(vdump_src) from=35u to=45u
meas tran i_ret avg i(vret_src) from=35u to=45u
meas tran i_pin avg i(vpin_meter) from=35u to=45u
let idd_ua = (abs(i_vdd) + abs(i_dump) + abs(i_ret) + abs(i_pin))*1e6
let ivdd_na = abs(i_vdd)*1e9
let ipin_na = abs(i_pin)*1e9
echo "idd_ua = $&idd_ua"
echo "ivdd_na = $&ivdd_na"
echo "ipin_na = $&ipin_na"
.endc
.end
