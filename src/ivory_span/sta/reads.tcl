# Reads of the written design files

proc read_design { liberty verilog top spef sdf } {
  read_liberty $liberty
  read_verilog $verilog
  link_design $top
  read_spef $spef
  read_sdf $sdf
}

# The markers show that each report ran to its end.
proc report_reads { } {
  puts "begin report_annotated_delay"
  report_annotated_delay -report_unannotated
  puts "end report_annotated_delay"
  puts "begin report_parasitic_annotation"
  report_parasitic_annotation -report_unannotated
  puts "end report_parasitic_annotation"
}

proc report_arc_edges { from to } {
  puts "begin report_edges"
  report_edges -from $from -to $to -digits 6
  puts "end report_edges"
}
