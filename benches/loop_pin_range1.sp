Insigma pin set point and supply current at 1.25 uA in range 1
.include analog/afe.spice
.include benches/chip.spice
.include benches/refs.spice
.include benches/loop_pin.inc

* range 1 over the body's default of range 0
.param range=1
.end
