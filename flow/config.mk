export DESIGN_NAME = synapse
export PLATFORM    = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/synapse.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/synapse.sdc

# The stock scripts drop SDC_FILE after synthesis, so the post-tree step reads this copy of the name.
export SYNAPSE_SDC_FILE = $(SDC_FILE)

# CORNERS
# At 1.6 V these cells are slower cold than hot (by 1.3 ns on the spins' path), and the kit has no
# view at 0 C, so the slow corner is the -40 C one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# The kit's full adders take 1.2 to 1.4 ns each at the slow corner, and the count of agreeing
# neighbours put four of them in series on the spins' path. Without them it maps to faster gates.
export ADDER_MAP_FILE :=

# FLOORPLAN
# The margin keeps the PDN's via stacks on the last met4 strap clear of the met3 pins at the die edge.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4

# PLACEMENT
# buffer_ports picks a delay cell by default, which costs 0.4 ns on the spins at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# TIMING REPAIR
# Repair after the tree is done in POST_CTS_TCL, once the SDC has counted the port budgets from the
# built tree. The setup margin stands in for the repair after global routing, which is skipped
# together with a second pin access in the detailed router, since the two take about two minutes.
# The repair stops once the estimate clears the margin, and routing then takes 0.1 ns or so from the
# spins' path. With 0.2 ns it stopped at +0.005 ns and routed at -0.12 ns (spins at 10 + 3.1 ns); with
# 1 ns it goes on resizing as far as it can: +0.38 ns on the estimate and +0.35 ns routed at 10 + 3.0 ns.
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(PROJECT_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN      = 1.0
export HOLD_SLACK_MARGIN       = 0.1
export TNS_END_PERCENT         = 100
export SKIP_INCREMENTAL_REPAIR = 1

# ROUTING
# The router takes the access points that global routing stored, since with that repair skipped
# no cell changes in between. Antenna diodes would, so synapse.sh stops if any were inserted.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# RUN
export NUM_CORES = 2
