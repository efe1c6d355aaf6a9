# Hold repair alone after the clock tree
repair_timing_helper -hold
detailed_placement
check_placement -verbose
