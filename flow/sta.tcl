# ============================================================================
# sta.tcl  routed timing of fcount at one corner
# ============================================================================

# ---------------------------------------------------------------- design
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design  fcount

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

read_spef $::env(FLOW_SPEF)

set sta_recovery_removal_checks_enabled 1

# ---------------------------------------------------------------- constraints and parasitics
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== end annotation"

# ---------------------------------------------------------------- paths
puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== violators"
report_check_types -violators

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end electrical"

# ---------------------------------------------------------------- worst slack
puts [format "slack setup %.4f" [worst_slack -max]]
puts [format "slack hold %.4f"  [worst_slack -min]]
