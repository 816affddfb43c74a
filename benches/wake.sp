Insigma wake to first valid window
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
rclk5 clk_src clk5 100
rclk4 clk_src clk4 100
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 500n 0 501n {vdd})
ren en_src en 1k

* pins start at the sensor supply, as after power-down
xrefs5 0 vrefhi5 vreflo5 vdump5 vret5 bench_refs
rsens5 sensor pin5 {290k*(1+3*range)}
cpin5 pin5 0 20p
xrefs4 0 vrefhi4 vreflo4 vdump4 vret4 bench_refs
rsens4 sensor pin4 {362.5k*(1+3*range)}
cpin4 pin4 0 20p

* both conversions side by side
xchips vdd vdig 0
+ clk5 rst_n en pin5 vrefhi5 vreflo5 vdump5 vret5 count5 ready5 done5
+ clk4 rst_n en pin4 vrefhi4 vreflo4 vdump4 vret4 count4 ready4 done4
+ insigma_chip_pair window_a=64 window_b=64 range_a={range} range_b={range}
.ic v(pin5)=1.8 v(pin4)=1.8

* KLU takes a fifth off the run time of the whole loop against the default sparse solver
.option klu

.control
set num_threads=1
save count5 count4 done5 done4 pin5 pin4
* A 10 ns step limit cut the run time by a fifth and moved no count or decision in loop_pin.
tran 10n 80u

* first done pulse gives the first window start
meas tran t_done5 when v(done5)=0.9 rise=1
meas tran t_done4 when v(done4)=0.9 rise=1

* read four 64-cycle windows
* Only the first window can be judged valid against the next three. A later one would start at
* 30.5 us, past the 20 us limit, so the run stops at 80 us and reports 1 ms for any other case.
* A valid window that opened before enable counts as valid at enable.
* benches/pick.py reports the later valid start and the larger first deviation of the two conversions.
let t_en = 0.5u
let t_window = 64*250n
foreach chip 5 4
  let c = vector(4)
  let k = 0
  while k lt 4
    let t_read = t_done$chip + k*t_window + 0.5u
    meas tran cv find v(count$chip) at=$&t_read
    let c[k] = floor(cv*1000+0.5)
    let k = k + 1
  end
  let first_dev = abs(c[0] - (c[1]+c[2]+c[3])/3)
  let valid = -1
  let k = 0
  while k lt 1
    let dev = abs(c[k] - (c[k+1]+c[k+2]+c[k+3])/3)
    if dev le 2
      if valid lt 0
        let valid = k
      end
    end
    let k = k + 1
  end
  echo "counts_$chip = $&c"
  if valid lt 0
    let t_valid = 1e-3
  else
    let t_valid = t_done$chip - t_window + valid*t_window - t_en
  end
  if t_valid lt 0
    let t_valid = 0
  end
  let valid_us = t_valid*1e6
  echo "t_valid_us_$chip = $&valid_us"
  echo "first_dn_$chip = $&first_dev"
end
.endc
.end
