Insigma loop count at 4.0 and 2.0 uA, or 1.0 and 0.5 uA in range 1
.include analog/afe.spice
.include benches/chip.spice
.include benches/refs.spice
.param range=0

* supplies
vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
vsensor sensor 0 1.8

* clock, reset and enable
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk4 clk_src clk4 100
rclk2 clk_src clk2 100
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 500n 0 501n {vdd})
ren en_src en 1k

* 4.0 uA: (1.8 V - 0.35 V) / 362.5 kOhm, a quarter of that in range 1
xrefs4 0 vrefhi4 vreflo4 vdump4 vret4 bench_refs
rsens4 sensor pin4 {362.5k*(1+3*range)}
cpin4 pin4 0 20p

* 2.0 uA
xrefs2 0 vrefhi2 vreflo2 vdump2 vret2 bench_refs
rsens2 sensor pin2 {725k*(1+3*range)}
cpin2 pin2 0 20p

* both conversions side by side
xchips vdd vdig 0
+ clk4 rst_n en pin4 vrefhi4 vreflo4 vdump4 vret4 count4 ready4 done4
+ clk2 rst_n en pin2 vrefhi2 vreflo2 vdump2 vret2 count2 ready2 done2
+ insigma_chip_pair window_a=256 window_b=256 range_a={range} range_b={range}

* KLU takes a fifth off the run time of the whole loop against the default sparse solver
.option klu

.control
set num_threads=1
save count4 count2 ready4 ready2 pin4 pin2
* A 10 ns step limit cut the run time by a fifth and moved no count or decision in loop_pin.
tran 10n 80u

* read the first window
meas tran count4_v find v(count4) at=79.5u
meas tran count2_v find v(count2) at=79.5u
let n4 = floor(count4_v*1000+0.5)
let n2 = floor(count2_v*1000+0.5)
let ratio = n4/n2
echo "n4 = $&n4"
echo "n2 = $&n2"
echo "ratio = $&ratio"
.endc
.end
