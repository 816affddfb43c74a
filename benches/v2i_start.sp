* V2I start-up from enable and from a supply ramp

* power the bench and raise bias_en at 1 us through a gate-like source resistance
Vdd vdd 0 {vdd}
Vlo lo_src 0 0.35
Rlo lo_src vreflo 1k
Ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
Ren en_src bias_en 1k

* start copy A from enable with vdd already up
Xwake vdd 0 vreflo bias_en wa1 wa2 wa3 wa4 wa5 wake_sense wake_sense v2i
XMwa1 wa1 wa1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwa2 wa2 wa2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeter_wake wa3 wa3_load 0
XMwa3 wa3_load wa3_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwa4 wa4 wa4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwa5 wa5 wa5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start copy B from a supply ramp of 1 us at 1 us, with bias_en tied high
Vramp vdd_ramp 0 pwl(0 0 1u 0 2u {vdd})
Ren_ramp vdd_ramp en_ramp 1k
Xramp vdd_ramp 0 vreflo en_ramp ra1 ra2 ra3 ra4 ra5 ramp_sense ramp_sense v2i
XMra1 ra1 ra1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMra2 ra2 ra2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeter_ramp ra3 ra3_load 0
XMra3 ra3_load ra3_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMra4 ra4 ra4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMra5 ra5 ra5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vmeter_wake) i(vmeter_ramp) i(vdd)
echo "v2i_start: transient to 20 us"
tran 2n 20u 0 5n

* write both bias currents for the datasheet
set wr_singlescale
set wr_vecnames
wrdata v2i_start_current.txt i(vmeter_wake) i(vmeter_ramp)

* take the final current and the power-down supply current before enable
meas tran final_wake avg i(vmeter_wake) from=17u to=20u
meas tran final_ramp avg i(vmeter_ramp) from=17u to=20u
meas tran idd_off avg i(vdd) from=0.5u to=0.99u

* find the last exit from the 1 % band, counted from 1 us
let error_wake = abs(i(vmeter_wake)/final_wake - 1)
let error_ramp = abs(i(vmeter_ramp)/final_ramp - 1)
meas tran settle_wake when error_wake=0.01 cross=last
meas tran settle_ramp when error_ramp=0.01 cross=last
let t_enable_us = (settle_wake - 1u)*1e6
let t_ramp_us = (settle_ramp - 1u)*1e6

* print the figures
let iref_ua = final_wake*1e6
let idd_off_na = abs(idd_off)*1e9
echo "iref_ua = $&iref_ua"
echo "idd_off_na = $&idd_off_na"
echo "t_enable_us = $&t_enable_us"
echo "t_ramp_us = $&t_ramp_us"
.endc
.end
