# one corner a session, as sign-off times it
read_liberty $::env(SEQ_LIBERTY)
read_db $::env(SEQ_RESULTS)/6_final.odb
read_spef $::env(SEQ_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# the kit cells that yosys put in place of the clock gate and the filter
set block [ord::get_db_block]
foreach {name master} {clock_gate.gate sg13g2_lgcp_1 enable_filter.first sg13g2_dlygate4sd3_1
    enable_filter.second sg13g2_dlygate4sd3_1} {
  set inst [$block findInst $name]
  if {$inst eq "NULL" || [[$inst getMaster] getName] ne $master} {
    error "the routed design has no $master $name"
  }
  foreach iterm [$inst getITerms] {
    if {[$iterm getNet] eq "NULL"} { error "$name/[[$iterm getMTerm] getName] is not connected" }
  }
}

set reports $::env(SEQ_REPORTS)
set fields {slew cap fanout}

# slack
report_checks -path_delay max -group_path_count 5 -fields $fields -digits 4 > $reports/setup.rpt
report_worst_slack -max -digits 4 >> $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields $fields -digits 4 > $reports/hold.rpt
report_worst_slack -min -digits 4 >> $reports/hold.rpt

# electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 > $reports/electrical.rpt
set electrical [open $reports/electrical.rpt a]
puts $electrical "max slew violation count [sta::max_slew_violation_count]"
puts $electrical "max capacitance violation count [sta::max_capacitance_violation_count]"
puts $electrical "max fanout violation count [sta::max_fanout_violation_count]"
close $electrical

# constraints
check_setup -verbose -unconstrained_endpoints -no_clock > $reports/constraints.rpt
