# Timing is repaired here rather than inside CTS, with the constraints read again on the built tree
set ::clock_tree_built 1
source $::env(PWM_MOD_SDC)
repair_timing_helper
detailed_placement
