* Transistor loop over one long window
.include analog/afe.spice
.include benches/chip.spice
.include benches/refs.spice

* The harness adds .param rsens, cpin and window for each run, and range with the corner.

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

* sensor and pin
xrefs 0 vrefhi vreflo vdump vret bench_refs
rsens sensor pin {rsens}
cpin pin 0 {cpin}

xchip vdd vdig 0 clk rst_n en pin vrefhi vreflo vdump vret count ready done insigma_chip window={window} range={range}

* end of the first window, 14.5 us of wake after the clock edge at 500 ns
* en crosses the bridge's threshold together with that edge, and the controller takes it there.
.csparam t_done={15u + window*250n}

* KLU takes a fifth off the run time of the whole loop against the default sparse solver
.option klu

.control
set num_threads=1
save count ready
let t_stop = t_done + 1e-6
tran 10n $&t_stop

* read the first window just after ready rises, and again at the end
meas tran t_ready when v(ready)=0.9 rise=1 td=1u
let t_read = t_ready + 125e-9
let t_late = t_stop - 20e-9
meas tran ready_v find v(ready) at=$&t_read
meas tran count_v find v(count) at=$&t_read
meas tran count_late_v find v(count) at=$&t_late
print t_done
.endc
.end
