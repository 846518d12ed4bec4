# ----------------------------------------------------------------------------
# corner_sta.tcl    routed SAR timing at one corner
# ----------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)

# Design and corner
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design sar

# Constraints
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The parasitics are read after the SDC, so the port loads are in them.
read_spef $results/6_final.spef

# Annotation
# The tree's dummy loads drive no net but are listed as unannotated, so
# only drivers on a net are counted.
with_output_to_variable annotation {
  report_parasitic_annotation -report_unannotated
}
puts $annotation
set missing 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin eq "" } {
    incr missing
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if { $net ne "" && $net ne "NULL" } {
    incr missing
  }
}
puts "drivers on a net without parasitics $missing"

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Reports
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4
