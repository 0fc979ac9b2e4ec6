# Routed slice control at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# Load one corner and the routed layout
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef

# Write the constraint check, electrical violators and the worst paths
set report $::env(FLOW_REPORTS)/slack_$corner.rpt
check_setup -verbose > $report
report_check_types -max_fanout -max_slew -max_capacitance -violators >> $report
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $report

# Print the slacks
# A design with no constrained path would report an infinite slack, which must not pass.
foreach {name kind} {setup max hold min} {
  set slack [sta::worst_slack -$kind]
  if {abs($slack) > 1e6} {
    puts "report: no $name path at $corner"
    exit 1
  }
  puts [format "%s_slack_ns = %.3f" $name $slack]
}

# Print the layout without fillers
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set fillers 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} {
    incr fillers
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / double($dbu) / $dbu}]
}
puts [format "die_width_um = %.2f" [expr {[$die dx] / double($dbu)}]]
puts [format "die_height_um = %.2f" [expr {[$die dy] / double($dbu)}]]
puts [format "core_width_um = %.2f" [expr {[$core dx] / double($dbu)}]]
puts [format "core_height_um = %.2f" [expr {[$core dy] / double($dbu)}]]
puts [format "cell_area_um2 = %.1f" $area]
puts [format "instance_count = %d" $cells]
puts [format "filler_count = %d" $fillers]
