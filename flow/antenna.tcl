# diodes with a margin
# The stock repair here, without a margin and with jumpers first, left nets that failed again after the
# detailed router, and each repair there costs a pin access and a reroute of the block. Diodes sit on the
# sinks whatever route the detailed router takes, and the margin covers its longer wires.
repair_antennas -diode_only -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT) -ratio_margin $::env(APULSE_ANTENNA_MARGIN)
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
write_guides $::env(RESULTS_DIR)/route.guide
