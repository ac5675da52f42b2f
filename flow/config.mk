export DESIGN_NAME = biax_logic
export DESIGN_NICKNAME = biax_logic
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/biax_logic.sv
export SDC_FILE = flow/biax_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
# the kit's half adders, four-input gates and multiplexers take 0.6 to 2.6 ns at
# the slow corner, so abc builds counters and wide gates from smaller ones
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += sky130_fd_sc_hd__or4* sky130_fd_sc_hd__nor4* sky130_fd_sc_hd__and4* sky130_fd_sc_hd__mux2_*

# timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# padding before each legalisation
export PRE_DETAIL_PLACE_TCL = flow/padding.tcl
export PRE_CTS_TCL = flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = flow/padding.tcl

# ports
# the outputs leave straight from their registers, because an output buffer's
# 0.3 ns behind the slow corner's 1.7 ns tree leaves scan_out no room
export BUFFER_PORTS_ARGS = -inputs

# repair
export HOLD_SLACK_MARGIN = 0.10
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# the tree's latency counts in the port budgets, so repair waits until the tree is built
# SDC_FILE is unset by then, so the constraints go by a name of their own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl
export BIAX_SDC_FILE := $(SDC_FILE)

# run
export NUM_CORES = 2
export OR_SEED = 7

# slack at each corner, after extraction
export POST_FINAL_REPORT_TCL = flow/corner_slack.tcl
