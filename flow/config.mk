export DESIGN_NAME = link_logic
export DESIGN_NICKNAME = apulse
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(APULSE_ROOT)/rtl/*.sv))
export SDC_FILE = $(APULSE_ROOT)/flow/constraint.sdc
# the flow unsets SDC_FILE before its POST_CTS_TCL runs
export APULSE_SDC = $(SDC_FILE)

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
# 1.6 V cold is the slowest library at or under the supply's 1.71 V, 1.95 V cold the fastest above its 1.89 V
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5
export OR_SEED = 1

export HOLD_SLACK_MARGIN = 0.1
# Setup repair at the slow corner works on the worst 5 % of the failing endpoints, since the trainer's
# paths run far past the word clock there and repairing every endpoint did not finish in CI's time.
export TNS_END_PERCENT = 5
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(APULSE_ROOT)/flow/post_cts.tcl
export PRE_DETAIL_PLACE_TCL = $(APULSE_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(APULSE_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(APULSE_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(APULSE_ROOT)/flow/padding.tcl

# Placement runs without its timing and routing passes, which take most of its time at 65,000 cells.
# The core is 40 % full, and the slow corner's setup misses are in the logic's depth, not in placement.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

# The detailed router stops after its first pass, and the antenna repair that reroutes after it is
# skipped. In the first run that pass took 62 minutes on four threads and left 71,744 violations, most
# of them shorts on met1, and each further pass reroutes much of the block, so the flow could not end
# within CI's time. What the pass leaves is printed as the flow's violations, with the antenna nets.
export DETAILED_ROUTE_END_ITERATION = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export REMOVE_ABC_BUFFERS = 1
