set corner $::env(CORNER)
set results $::env(RESULTS_DIR)

read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINTS
set clean [check_setup -verbose]
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SUMMARY
puts "corner $corner"
puts "constraints clean $clean"
puts "electrical violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
