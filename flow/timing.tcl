# One Liberty corner at a time, so that no clock latency mixes the slow and fast corners.
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# REPORTS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops
