Insigma pin set point and supply current at 5 uA
.include analog/afe.spice
.include benches/chip.spice
.include benches/refs.spice
.include benches/loop_pin.inc
.end
