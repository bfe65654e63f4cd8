# Restore the clocks and repair

read_sdc $::env(BINAS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
