* Integrator and comparator input noise
* ngspice has no periodic noise analysis, so both blocks are taken in their tracking state.

* supplies and bias as from the V2I
Vdd vdd 0 {vdd}
Vlo lo_s 0 0.35
Rlo lo_s vreflo 1k
Vhi hi_s 0 0.75
Rhi hi_s vrefhi 1k
Xbias vdd 0 vreflo vdd ib_cbuf ib_ref ib_integ ib_cmp ib_steer v2i_sense v2i_sense v2i
Vcbuf ib_cbuf 0 0
Vref ib_ref 0 0
Vsteer ib_steer 0 0

* integrator, pin driven at its set point, output current read through a 1 Ohm transresistance
Vpin pin 0 dc 0.35 ac 1
Rrst loop_rst 0 1k
Vout vint 0 0.75
Xinteg vdd 0 pin vreflo vrefhi vint ib_integ loop_rst vdd integ
Hsense iout 0 Vout 1

* comparator tracking, ph and loop_rst low, vint at the threshold
Vcmp cmp_in 0 dc 0.75 ac 1
Rph ph 0 1k
Rcrst cmp_rst 0 1k
Xcmp vdd 0 cmp_in vrefhi ph cmp_rst take dec ib_cmp vdd cmp
Ctake take 0 40f
Cdec dec 0 5f

* KLU gives wrong noise, so the default sparse solver is used
.option sparse

.control
set num_threads=1

* integrator noise, averaged over a 1 ms window
* The output current noise is weighted by the window and referred to the pin by the low-frequency Gm,
* because the input-referred density rises above the integrator's band where Gm falls.
echo "noise: integrator"
noise v(iout) vpin dec 20 0.1 100Meg
setplot noise1
let f = frequency
let gm = onoise_spectrum[100]/inoise_spectrum[100]
let x = pi*f*1e-3
let window = (sin(x)/x)^2
let weighted = onoise_spectrum^2*window
let var = integ(weighted)/gm^2
let integ_avg_uv = sqrt(var[length(var)-1])*1e6

* points lie at 0.1 Hz times 10^(k/20), so 10 kHz is point 100 and 1 MHz point 140
let integ_nv_10k_hz = inoise_spectrum[100]*1e9
let integ_nv_1meg_hz = inoise_spectrum[140]*1e9
let gm_us = gm*1e6
echo "integ_gm_us = $&gm_us"
echo "integ_nv_10k = $&integ_nv_10k_hz"
echo "integ_nv_1meg = $&integ_nv_1meg_hz"
echo "integ_avg_1ms_uv = $&integ_avg_uv"

* count error of the pin average at 20 pF, Qref 1.6 pC
let counts_integ = 20e-12*sqrt(var[length(var)-1])/1.6e-12*1e3
echo "integ_mcounts_1ms = $&counts_integ"

* comparator noise over the preamp band
echo "noise: comparator"
noise v(xcmp.out1, xcmp.out2) vcmp dec 20 1k 10G
setplot noise3
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let so2 = onoise_spectrum^2
let var2 = integ(so2)
let cmp_uv = sqrt(var2[length(var2)-1])/gain*1e6
echo "cmp_gain = $&gain"
echo "cmp_noise_uv = $&cmp_uv"
.endc
.end
