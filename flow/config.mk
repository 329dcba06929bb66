FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)

# DESIGN
export DESIGN_NAME = pa_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/pa_seq.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# OUTPUTS
export WORK_HOME ?= $(FLOW_PROJECT)/build/flow
export FLOW_VARIANT = base
export NUM_CORES ?= $(shell nproc)

# CORNERS
# The slow corner is taken cold because sky130hd is slower at -40 C than at 100 C at 1.6 V,
# and the fast corner hot for the same reason. Both lie outside the 1.7 to 1.9 V range.
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
# The die is fixed, not sized from a utilization, because the macro places it in a 48 um
# keep-out and runs the four enables and ready to the core on tracks in the 4.18 um channel
# left beside it.
# The pin sides are fixed too: the outputs face the core once the die is mirrored there,
# and the inputs lie on the macro's own edges.
export DIE_AREA = 0 0 43.82 44.74
export CORE_AREA = 2.3 2.72 41.4 40.8
export PLACE_DENSITY = 0.65
export IO_CONSTRAINTS = $(FLOW_PROJECT)/flow/pins.tcl

# TIMING REPAIR
# Port budgets follow the clock tree, so the SDC is read again once the tree is built
# and timing is repaired there rather than by the stock CTS step.
export TNS_END_PERCENT = 100
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_PROJECT)/flow/post_cts.tcl
export SEQ_SDC_FILE = $(SDC_FILE)
