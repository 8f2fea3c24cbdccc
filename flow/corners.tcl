# Worst slack at each corner, and the routed netlist for the glitch check

set report_file [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report_file "corner $corner"
  puts $report_file "worst setup slack [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report_file "worst hold slack [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report_file

# Give every instance a plain name. Icarus splits SDF instance names at every dot and
# ignores escapes, so flattened names such as counter.edges[0]$_DFFE_PN0P_ can't be found.
set block [ord::get_db_block]
set index 0
foreach inst [$block getInsts] {
  if { ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [$inst getName]] } {
    while { [$block findInst "cell_$index"] != "NULL" } {
      incr index
    }
    $inst rename "cell_$index"
  }
}

# Write the netlist and its routed delays at each corner
# The antenna diodes stay in, because the SDF gives the wires to them.
set removed [lsearch -all -inline -not -glob [find_physical_only_masters] *diode*]
write_verilog -remove_cells $removed $::env(RESULTS_DIR)/6_gate.v
foreach corner $::env(CORNERS) {
  write_sdf -scene $corner -divider . -no_timestamp -no_version $::env(RESULTS_DIR)/6_gate_$corner.sdf
}
