# DESIGN
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = eislock_ctrl
export DESIGN_NICKNAME = eislock_ctrl

# The package is read first. Slang reads the SystemVerilog as a whole.
export VERILOG_FILES = $(RTL_DIR)/eislock_pkg.sv \
                       $(RTL_DIR)/eislock_count.sv \
                       $(RTL_DIR)/eislock_band.sv \
                       $(RTL_DIR)/eislock_trim.sv \
                       $(RTL_DIR)/eislock_lockdet.sv \
                       $(RTL_DIR)/eislock_seq.sv \
                       $(RTL_DIR)/eislock_mod.sv \
                       $(RTL_DIR)/eislock_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Synthesis maps at the slow libraries. Repair and the final report see slow and fast.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# The tree's own repair is skipped. post_cts.tcl reads the SDC again with the tree built
# and repairs there, so port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export EISLOCK_CTRL_SDC = $(FLOW_DIR)/constraint.sdc
# Hold is repaired 20 ps past zero, in ps as the libraries
export HOLD_SLACK_MARGIN = 20
# Setup is repaired 50 ps past zero, so paths that only just meet are still worked on
export SETUP_SLACK_MARGIN = 50

# MACHINE
export NUM_CORES = 4
# yosys-abc hangs with a long TMPDIR
export TMPDIR = /tmp
