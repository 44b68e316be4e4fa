FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow looks for the period in the SDC, which is in ns, while abc takes ps
export ABC_CLOCK_PERIOD_IN_PS = 25000

# corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired to 0.1 ns because routing takes a few ps of it back
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
export PLACE_DENSITY = 0.5

# per-corner slack
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl

# yosys-abc hangs where TMPDIR is long
export TMPDIR = /tmp
