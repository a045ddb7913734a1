# Control logic flow settings
# DESIGN_CONFIG for the stock OpenROAD-flow-scripts Makefile under $FLOW_HOME; flow/run.sh sets
# PROJECT_ROOT, WORK_HOME and the run's other paths.
export DESIGN_NAME     = dart_ctrl
export DESIGN_NICKNAME = dart_ctrl
export PLATFORM        = sky130hd

# Sources
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dart_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Slow is ss at 1.60 V and -40 C, under the 1.62 V of the slow corner. Fast is ff at 1.95 V and 100 C:
# in this library hot is faster than cold at both supplies, so it bounds the fast corner's hold.
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Synthesis
# ABC maps against the typical Liberty, about 2.5 times as fast as the slow one, so it is given
# 2.5 ns for the 6.25 ns period.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# Floorplan
# About 150 cells. A core 40% filled keeps the wires and the clock tree short: at 25% the clock reached
# the falling-edge flops 0.79 ns after its port at the slow corner, against 0.71 ns here.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Port buffers
# Left to itself, buffer_ports picks clkdlybuf4s15_1, a delay cell: 0.43 ns more at the slow corner on
# every port. Inputs get buf_2. Outputs get none, because accept has half a period from SEEN at the
# falling edge and hold half a period from E0, and a buffer behind their last gate cost 0.25 ns of it.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# Clock tree
# clkbuf_16, the flow's choice, is slower than clkbuf_8 at the tree's few loads.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_8

# Timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100
