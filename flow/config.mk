# APULSE_BLOCK is receive_slice, one bit's receive chain and trainer, or link_control, the rest of the logic
ifeq ($(filter receive_slice link_control,$(APULSE_BLOCK)),)
$(error APULSE_BLOCK must be receive_slice or link_control, not "$(APULSE_BLOCK)")
endif
export DESIGN_NAME = $(APULSE_BLOCK)
export DESIGN_NICKNAME = $(APULSE_BLOCK)
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(APULSE_ROOT)/rtl/*.sv))
export SDC_FILE = $(APULSE_ROOT)/flow/$(APULSE_BLOCK).sdc
# the flow unsets SDC_FILE before its POST_CTS_TCL runs
export APULSE_SDC = $(SDC_FILE)

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
# 1.6 V cold is the slowest library at or under the supply's 1.71 V, 1.95 V cold the fastest above its 1.89 V
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
# The control block's 1,263 ports, pins two tracks apart, fit round a core at 40 %.
ifeq ($(APULSE_BLOCK),link_control)
export CORE_UTILIZATION = 40
endif
export OR_SEED = 1
# Timing-driven placement is off. On the old partition's slice it took global placement from 53 to 28 CPU s
# and its slow setup slack from 1.41 to 0.92 ns, which the repairs after the clock tree work on.
export GPL_TIMING_DRIVEN = 0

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

# The repairs after global routing and the last gasp of setup repair are skipped, since the slow corner's
# setup misses are in the logic's depth and these passes only spend time on them.
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1
export REMOVE_ABC_BUFFERS = 1

# Each repair of antennas after the detailed router reroutes the block, about ten minutes for the control
# block, so it is repaired twice at most instead of the flow's five times. What is left counts as violations.
export MAX_REPAIR_ANTENNAS_ITER_DRT = 2
