# Sievephase controller through the stock flow, ASAP7

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = sievephase_ctrl
export DESIGN_NICKNAME = sievephase_ctrl
export PLATFORM = asap7

export VERILOG_FILES = $(addprefix $(RTL_DIR)/, sync_bit.sv reset_sync.sv word_handshake.sv \
  serial_divide.sv edge_count.sv loop_filter.sv fine_modulator.sv lock_detect.sv band_search.sv \
  self_test.sv regs.sv drift_track.sv gain_cal.sv startup_seq.sv sievephase_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraints.sdc

# The stock flow drops SDC_FILE after synthesis, so the repair after the tree reads it under this name.
export SIEVEPHASE_SDC = $(FLOW_DIR)constraints.sdc
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# synthesise at the slow corner, repair and time at the slow and fast ones
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# Repair after the tree in POST_CTS_TCL, where the SDC is read again with propagated clocks,
# and again after global routing with the routed wire loads.
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# Map adders through ABC at the div8 period. The kit's full-adder map builds ripple chains
# that ABC cannot restructure, which put the filter path 3.85 ns over at the floorplan
# against 1.66 ns with generic adders.
export ADDER_MAP_FILE =
# The stock flow gives ABC one delay target for all three clocks, so ref and fb
# are mapped at div8's period too.
export ABC_CLOCK_PERIOD_IN_PS = 1666

# ABC maps with one script that recovers area on every path shorter than the
# design's longest, and the filter's path to the modulator is far from the longest.
# The count before the capture and the level's sum, with the fine code's carry, are
# kept as modules of their own, so that ABC maps each for delay. Slang names a module
# after its instance.
export SYNTH_KEEP_MODULES = code_count$$sievephase_ctrl.filter.ones_count \
  level_sum$$sievephase_ctrl.filter.level_adder

# Run time
# Skip the metric reports of every stage but the final one, whose worst slacks
# bench flow checks against its own timing. The stock flow runs each stage as
# a make of its own, so the goal names the stage.
export SKIP_REPORT_METRICS = $(if $(filter do-6_report,$(MAKECMDGOALS)),0,1)
