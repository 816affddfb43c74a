* Double injection on a loop with a known gain
.param div=0 dii=0
* driving side: a transconductance into Ra || Ca
Ga 0 dia x 0 1m
Ra dia 0 10k
Ca dia 0 0.1p
* driven side: Rb || Cb, and an inverting gain of 30 with a pole at 159 kHz back to the transconductor
Rb dib 0 20k
Cb dib 0 0.2p
Ex xe 0 dib 0 -30
Rx xe x 1k
Cx x 0 1n
Vdi dib dia dc 0 ac {div}
Idi 0 dib dc 0 ac {dii}
.control
.include benches/double_injection.inc
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "gdc_db = $&gdc"
.endc
.end
