# timing repair once the clock tree is built
# The SDC is read again so that its port delays count from the clocks' mean arrival at the
# registers; SDC_FILE is no longer set at this stage, hence POISE_SDC.
set ::clock_tree_built 1
source $::env(POISE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
