# Wake sequencer sign-off session
# One corner loaded: its Liberty, the kit's extraction with that corner's capacitance, the SDC and
# 5% derates. Prints "judge: NAME VALUE" lines.
read_db $::env(JUDGE_ODB)
read_liberty $::env(JUDGE_LIB)

# Parasitics: the kit's nominal rules, capacitance scaled to the corner
extract_parasitics -ext_model_file $::env(JUDGE_RULES)
adjust_rc -cc_factor $::env(JUDGE_CAP_SCALE) -gndc_factor $::env(JUDGE_CAP_SCALE)
write_spef $::env(JUDGE_SPEF)
read_spef $::env(JUDGE_SPEF)

# Constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(JUDGE_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# the SDC's loads are timed rightly only once the parasitics are read after them
read_spef $::env(JUDGE_SPEF)
set_propagated_clock [all_clocks]

# Slack
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
check_setup -verbose
puts "judge: setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "judge: hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "judge: endpoints [llength [sta::endpoints]]"

# Routing
puts "judge: antenna [check_antennas]"
set unrouted 0
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach net [$block getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "judge: unrouted $unrouted"

# Cells: all but fill
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "judge: cells $cells"
puts "judge: area $area"
