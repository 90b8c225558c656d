# ------------------------------------------------------------------
# config.mk : OpenROAD-flow-scripts design of the agtile test block
# ------------------------------------------------------------------

AGTILE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME  = agtile_block
export PLATFORM     = agtile
export PLATFORM_DIR = $(AGTILE_ROOT)/build/platform/agtile
export WORK_HOME    = $(AGTILE_ROOT)/build/block-run

export SYNTH_NETLIST_FILES = $(AGTILE_ROOT)/block/agtile_block.v
export SDC_FILE            = $(AGTILE_ROOT)/block/agtile_block.sdc

export OR_SEED = 1

# ------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------

# The core rounds to 6 rows of 44 sites, 79 % full before the taps and
# 84 % after them. At 80 the rows shrink to 42 sites, and detailed
# placement finds no room for ag_dpg.
export CORE_UTILIZATION  = 75
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 3.36
export PLACE_DENSITY     = 0.95

# ------------------------------------------------------------------
# repair steps
# ------------------------------------------------------------------

# The block proves routing, not timing, and its netlist is placed as
# written. The hook holds every signal net and takes out the resizer
# and clock tree commands of the stages that would call them.
export PRE_FLOORPLAN_TCL = $(AGTILE_ROOT)/block/keep_netlist.tcl
export PRE_RESIZE_TCL    = $(AGTILE_ROOT)/block/keep_netlist.tcl
export PRE_CTS_TCL       = $(AGTILE_ROOT)/block/keep_netlist.tcl

export DONT_BUFFER_PORTS       = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
