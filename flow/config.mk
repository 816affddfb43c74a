# Insigma controller on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = insigma_ctrl
export PLATFORM = sky130hd
export WORK_HOME ?= $(ROOT_DIR)/build/flow/orfs

export VERILOG_FILES = $(ROOT_DIR)/rtl/insigma_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads ABC's period from the SDC as text and finds a Tcl variable there, so it is given in ps.
export ABC_CLOCK_PERIOD_IN_PS = 250000

# Timing corners
# ss is slower at -40 C than at 100 C in this kit. 1.95 V is the kit's fast supply nearest to the 1.98 V limit.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree
# The flow drops SDC_FILE before clock tree synthesis, so the repair reads the constraints under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export INSIGMA_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 40

# The port buffers would otherwise be delay cells, ph's among them
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# One thread, the core that the sign-off tool books for a bench
export NUM_CORES = 1
