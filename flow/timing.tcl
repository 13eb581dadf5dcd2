# ============================================================================
# timing.tcl    routed controller timed at one corner with derates
# ============================================================================

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_RC_RULES FLOW_CORNER} {
  if { ![info exists ::env($name)] } {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

# design and parasitics
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reports
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
check_setup -verbose

# figures
set corner $::env(FLOW_CORNER)
puts "flow_slack $corner setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "flow_slack $corner hold [sta::format_time [sta::worst_slack_cmd min] 4]"
