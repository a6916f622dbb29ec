# The routed logic at one corner (benches/flow.py): parasitics extracted afresh and scaled to the
# corner, the flow's SDC, then slack and electrical limits.
# Environment: ODB, LIB, RULES, RC_SCALE, SDC, OUT.

read_liberty $env(LIB)
read_db $env(ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(RULES)
adjust_rc -res_factor $env(RC_SCALE) -cc_factor $env(RC_SCALE) -gndc_factor $env(RC_SCALE)
write_spef $env(OUT)/final.spef
read_spef $env(OUT)/final.spef

# constraints with the tree built; the SPEF is read again, since a load set after it is timed wrongly
set ::clock_tree_built 1
source $env(SDC)
read_spef $env(OUT)/final.spef

# slack
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
report_checks -path_delay max -group_path_count 5 -sort_by_slack -fields {slew cap fanout} -digits 3 \
    > $env(OUT)/setup.txt
report_checks -path_delay min -group_path_count 5 -sort_by_slack -fields {slew cap fanout} -digits 3 \
    > $env(OUT)/hold.txt
report_checks -path_delay max -slack_max 0 -group_path_count 200 -endpoint_path_count 1 -format end \
    > $env(OUT)/setup_misses.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $env(OUT)/limits.txt
report_clock_skew > $env(OUT)/skew.txt
check_setup -verbose > $env(OUT)/check_setup.txt

# figures
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui $setup]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui $hold]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
