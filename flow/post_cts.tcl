# After the clock tree of piafrac_ctrl: the SDC is sourced again with the tree
# built, so that clocks are propagated and the port budgets count from the
# measured clock arrival at the registers; then setup and hold are repaired at
# both corners and the repair buffers are legalised.
set ::clock_tree_built 1
source $::env(PIAFRAC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
