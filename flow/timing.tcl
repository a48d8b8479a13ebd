read_liberty $::env(COL_CAL_LIBERTY)
read_db $::env(COL_CAL_ODB)
read_spef $::env(COL_CAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(COL_CAL_SDC)

# parasitics on every net that has a load
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {![string match */* $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { error "unannotated driver $name not found" }
  set net [$pin net]
  if {$net eq "NULL"} continue
  if {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
    error "net [get_full_name $net] has a load but no parasitics"
  }
}

# no unclocked register, unconstrained endpoint or loop
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
  puts $problems
  error "check_setup is not clean"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} { error "no constrained path: slack $slack" }
}
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
