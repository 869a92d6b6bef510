source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# worst slack at each corner, in seconds
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts [format "lumba corner %s setup_s %.6e" $corner [sta::worst_slack_scene $scene max]]
  puts [format "lumba corner %s hold_s %.6e" $corner [sta::worst_slack_scene $scene min]]
}

puts "lumba antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/7_antennas.log]"

# The netlist keeps the tap and fill cells, which 6_final.v leaves out, so
# that the supply bench simulates every cell of the layout.
write_verilog $::env(RESULTS_DIR)/7_final_cells.v
