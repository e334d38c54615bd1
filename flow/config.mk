FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = controller
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/controller.sv
export SDC_FILE = $(FLOW_DIR)/controller.sdc

# corners
# Slow is ss at 1.60 V and -40 C. The kit has no ss file between 1.60 and 1.76 V, and at 1.60 V the
# -40 C file is slower than the 100 C one (temperature inversion, 1.4 ns more on the worst path).
# Fast is ff at 1.95 V and -40 C, the nearest above 1.89 V and faster than ff at 100 C.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
# Mapping uses the slow corner's delays, because that corner limits setup. The platform sets the
# typical file, hence the override. ABC's area script left about 0.4 ns more setup slack at the slow
# corner than its speed script, and mapping the code step to the kit's full adders cost 0.85 ns.
override export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_AREA = 1
export ADDER_MAP_FILE :=
# the flow would read the SDC's period in ns as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 5714

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The port budgets count from the built tree, so the stock repair after the tree is skipped. The hook
# reads the SDC again and repairs there, and SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export CONTROLLER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
