# tempo_cal: timing repair after the clock tree, on propagated clocks
set ::clock_tree_built 1
read_sdc $::env(TEMPO_SDC)
repair_timing_helper
detailed_placement
