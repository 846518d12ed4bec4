# ----------------------------------------------------------------------------
# final_check.tcl    routing and antenna check of the final block
# ----------------------------------------------------------------------------
read_db $::env(FLOW_RESULTS)/6_final.odb

# Routing rules
drt::check_drc -output_file $::env(FLOW_CHECK)/final_drc.rpt

# Antennas
check_antennas -report_file $::env(FLOW_CHECK)/final_antennas.rpt

puts "final check complete"
