# hipq_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
# Every output goes under build/flow; nothing is written into $FLOW_HOME.
FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = hipq_ctrl
export PLATFORM    = sky130hd
export WORK_HOME   = $(FLOW_ROOT)/build/flow

export VERILOG_FILES = $(addprefix $(FLOW_ROOT)/rtl/, \
  hipq_sync2.sv hipq_rstsync.sv hipq_fbcount.sv hipq_refwatch.sv \
  hipq_freeze.sv hipq_regs.sv hipq_seq.sv hipq_ctrl.sv)
export SDC_FILE = $(FLOW_ROOT)/flow/hipq_ctrl.sdc

# SystemVerilog through Yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export ABC_AREA = 1
# the freeze hold's async-load flop becomes one with set and reset
export SYNTH_CANONICALIZE_TCL = $(FLOW_ROOT)/flow/canonicalize.tcl

# one thread: signoff runs one bench process a core
export NUM_CORES = 1

# slow and fast corners, timed and repaired together
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
