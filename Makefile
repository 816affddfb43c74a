# Insigma build and benches

SIGNOFF ?= signoff
CONFIG := signoff/insigma.toml
CORNER ?= tt
IVERILOG ?= iverilog
BUILD := build

BENCHES := loop_count loop_pin wake powerdown buffer_ac buffer_op qref_slope \
	v2i_ac v2i_start integ_gm cmp_delay steer_charge rz_charge

.PHONY: all rtl test clean $(BENCHES) review-r2 review-r3 review-r6 review-r8

all: rtl

# compile the controller for ngspice's d_cosim
rtl: $(BUILD)/rtl/insigma_ctrl.vvp $(BUILD)/rtl/insigma_ctrl_pair.vvp

$(BUILD)/rtl/insigma_ctrl.vvp: rtl/insigma_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/rtl/insigma_ctrl_pair.vvp: rtl/insigma_ctrl.sv benches/insigma_ctrl_pair.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# run the whole sign-off
test: rtl
	$(SIGNOFF) run $(CONFIG)

# run one bench at one corner (make loop_pin CORNER=ss_cold)
$(BENCHES): rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# design-review runs
review-r2: rz_charge
review-r6: qref_slope
review-r8: steer_charge

review-r3: rtl
	$(SIGNOFF) sim $(CONFIG) loop_pin --corner $(CORNER) --samples 0 --at rdump=1k

clean:
	rm -rf $(BUILD)
