* Pin set point bench
.param rdump=100 range=0

* supplies
vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
vsensor sensor 0 1.8

* clock, reset and enable
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 500n 0 501n {vdd})
ren en_src en 1k

* references, with meters on vrefhi, vreflo and vret
xrefs 0 vrefhi_src vreflo_src vdump vret_src bench_refs rdump={rdump}
vmeter_hi vrefhi_src vrefhi 0
vmeter_lo vreflo_src vreflo 0
vmeter_ret vret_src vret 0

* 5.0 uA: (1.8 V - 0.35 V) / 290 kOhm, a quarter of that in range 1
rsens sensor pin {290k*(1+3*range)}
cpin pin 0 20p
xchip vdd vdig 0 clk rst_n en pin vrefhi vreflo vdump vret count ready done insigma_chip window=256 range={range}

* KLU takes a fifth off the run time of the whole loop against the default sparse solver
.option klu

.control
set num_threads=1
save pin vreflo vrefhi vdump count vsup#branch vmeter_hi#branch vmeter_lo#branch vmeter_ret#branch
save xchip.xmacro.ph xchip.xmacro.xafe.vint xchip.xmacro.xafe.take xchip.xmacro.xafe.xcmp.out1 xchip.xmacro.xafe.xcmp.out2
* A 10 ns step limit cut the run time by a fifth and moved no count or decision in loop_pin.
tran 10n 80u

* average over the first window, 15 us to 79 us
meas tran pin_avg avg v(pin) from=15u to=79u
meas tran ref_avg avg v(vreflo) from=15u to=79u
meas tran isup_avg avg i(vsup) from=15u to=79u
meas tran ihi_avg avg i(vmeter_hi) from=15u to=79u
meas tran ilo_avg avg i(vmeter_lo) from=15u to=79u
meas tran iret_avg avg i(vmeter_ret) from=15u to=79u
meas tran count_v find v(count) at=79.5u
let dv_mv = (pin_avg - ref_avg)*1000
let idd_ua = abs(isup_avg)*1e6
let n5 = floor(count_v*1000+0.5)
echo "dv_mv = $&dv_mv"
echo "idd_ua = $&idd_ua"
let ihi_na = ihi_avg*1e9
let ilo_na = ilo_avg*1e9
let iret_ua = iret_avg*1e6
echo "n5 = $&n5"
echo "ihi_na = $&ihi_na"
echo "ilo_na = $&ilo_na"
echo "iret_ua = $&iret_ua"

* sample vdump at the end of each restore, 2 ns before ph rises, over the window
let vdump_sum = 0
let edge = 60
while edge lt 316
  let t_end = edge*250e-9 - 2e-9
  meas tran vdump_end find v(vdump) at=$&t_end
  let vdump_sum = vdump_sum + vdump_end
  let edge = edge + 1
end
let vdump_mv = (vdump_sum/256 - 0.35)*1000
echo "vdump_mv = $&vdump_mv"

* write ph, take and the comparator input for the decision check in benches/pick.py
* wrdata keeps 9 digits unless numdgt is raised, which also changes print, so it comes last.
let ph = v(xchip.xmacro.ph)
let take = v(xchip.xmacro.xafe.take)
let dv_cmp = v(xchip.xmacro.xafe.vint) - v(vrefhi)
let dv_pre = v(xchip.xmacro.xafe.xcmp.out2) - v(xchip.xmacro.xafe.xcmp.out1)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata decisions.txt ph take dv_cmp dv_pre
.endc
