# Insigma build and benches

SIGNOFF ?= signoff
CONFIG := signoff/insigma.toml
CORNER ?= tt
IVERILOG ?= iverilog
BUILD := build

BENCHES := loop_count loop_pin wake powerdown buffer_ac buffer_op qref_slope \
	v2i_ac v2i_start integ_gm cmp_delay steer_charge rz_charge noise

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all rtl model layout layout-png test clean $(BENCHES) review-r0 review-r2 review-r3 review-r5 review-r6 review-r8

all: rtl model layout

# compile the controller for ngspice's d_cosim
rtl: $(BUILD)/rtl/insigma_ctrl.vvp $(BUILD)/rtl/insigma_ctrl_pair.vvp

$(BUILD)/rtl/insigma_ctrl.vvp: rtl/insigma_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/rtl/insigma_ctrl_pair.vvp: rtl/insigma_ctrl.sv benches/insigma_ctrl_pair.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# compile the chip model with the controller
model: $(BUILD)/model/insigma_run.vvp

$(BUILD)/model/insigma_run.vvp: rtl/insigma_ctrl.sv model/insigma_model.sv model/insigma_run.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# draw the reference core
layout:
	$(PYTHON_EXE) layout/refcore.py

# write the picture of the drawn core
layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# run the measurement tests and the whole sign-off, drawn core first
# Both configurations run even when the first fails, so that one run shows every open item.
test: all test-measurement
	status=0; \
	$(SIGNOFF) run signoff/refcore.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# run one bench at one corner (make loop_pin CORNER=ss_cold)
$(BENCHES): all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# design-review runs
review-r2: rz_charge
review-r6: qref_slope
review-r8: steer_charge

review-r0 review-r5: all
	$(SIGNOFF) sim $(CONFIG) model_review --corner $(CORNER) --samples 0

review-r3: all
	$(SIGNOFF) sim $(CONFIG) loop_pin --corner $(CORNER) --samples 0 --at rdump=1k

clean:
	rm -rf $(BUILD)

# block benches at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := v2i_ac v2i_start buffer_ac buffer_op qref_slope integ_gm \
	cmp_delay steer_charge rz_charge
CROSSING_CORNERS := ss_cold ff_hot_1v62 ss_hot_rclow ff_cold_rchigh ff_hot_rchigh

.PHONY: crossings
crossings: all
	python3 sweeps/crossings.py --signoff "$(SIGNOFF)" --out $(BUILD)/crossings \
		--benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)" \
		--table doc/crossings_table.rst

# run the controller through the OpenROAD flow
.PHONY: flow
flow:
	sh flow/logic_flow.sh

# check the measurement scripts against known answers
.PHONY: test-measurement
test-measurement:
	python3 -m unittest discover -s tests -v

# draw the datasheet plots from a sign-off run's bench output (make plots PLOT_RUNS="DIR ...")
PLOT_RUNS ?= $(BUILD)/signoff/insigma/spec
PLOT_VENV := $(BUILD)/plots-venv

.PHONY: plots
plots:
	test -x $(PLOT_VENV)/bin/python || python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(PLOT_VENV)/bin/pip install matplotlib
	$(PLOT_VENV)/bin/python doc/plots.py --corner $(CORNER) $(PLOT_RUNS)
