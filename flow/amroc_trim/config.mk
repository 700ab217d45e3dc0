# amroc trim register, stock flow
# The 4-bit trim register of the always-on domain on the kit's 1.8 V sky130hd cells, run by
# benches/flow.py (make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder>).

# locate the project from this file
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/../..)
ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set: the slow and fast Liberty come from the kit)
endif
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME = amroc_trim
export PLATFORM = sky130hd
# yosys's own reader takes this SystemVerilog; SYNTH_HDL_FRONTEND = slang would switch to read_slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/amroc_trim.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# floorplan: 22 cells after repair (and 16 taps) fill 21% of a 40 um square core
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# repair at both sign-off corners (ss 100 C 1.60 V, ff -40 C 1.95 V)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# repair hold to 100 ps: the 5% derate of sign-off, absent here, takes 47 ps from the worst
# hold path at slow
export HOLD_SLACK_MARGIN = 0.1

# limits by count, checked by benches/flow.py: router iterations (a clean route takes one),
# antenna repair passes, one thread
export DETAILED_ROUTE_END_ITERATION = 10
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
export NUM_CORES = 1
