foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORT FLOW_PATHS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

# DESIGN AND CORNER
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FLOW_SPEF)

# Drivers without parasitics are counted only where the net has a load. The flow leaves
# unused adder outputs, tie-cell outputs and the tree's dummy loads dangling.
proc loaded_unannotated_drivers {} {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set text [sta::redirect_string_end]
  set count 0
  foreach line [split $text "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} { set pin [get_ports -quiet $name] }
    if {$pin eq ""} { error "no pin or port named $name" }
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || $net eq "NULL"} continue
    set loads [get_pins -quiet -of_objects $net -filter "direction==input"]
    set outputs [get_ports -quiet -of_objects $net -filter "direction==output"]
    if {[llength $loads] + [llength $outputs] > 0} { incr count }
  }
  return $count
}

# FIGURES
set report [open $::env(FLOW_REPORT) w]
puts $report "loaded drivers without parasitics [loaded_unannotated_drivers]"
foreach clock [all_clocks] {
  puts $report "clock [get_name $clock] period [format %.4f [get_property $clock period]]"
}
close $report
report_worst_slack -max -digits 4 >> $::env(FLOW_REPORT)
report_worst_slack -min -digits 4 >> $::env(FLOW_REPORT)

# PATHS
check_setup -verbose > $::env(FLOW_PATHS)
report_checks -path_delay max -fields {slew capacitance} -digits 4 >> $::env(FLOW_PATHS)
report_checks -path_delay min -fields {slew capacitance} -digits 4 >> $::env(FLOW_PATHS)
