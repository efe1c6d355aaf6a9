# Antenna diodes again on the global routes, with margin
repair_antennas -ratio_margin 25 -iterations 5
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
