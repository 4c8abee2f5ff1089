# POST_FINAL_REPORT_TCL of flow/config.mk: runs in the flow's final-report session
# (6_report), after the routed block's parasitics are extracted (OpenRCX) and read.
# It writes what benches/flow.py reads, in the run's report folder:
#   6_qc_corners.rpt  for each corner of CORNERS: the worst path of every path
#                     group, setup (max) and hold (min), that corner alone
#   6_qc_loaded.sdc   the constraints as the timer holds them in this session
#                     (derates included), written back by write_sdc
#   6_qc_block.rpt    cell count and cell area of the routed block
set qc_rpt $::env(REPORTS_DIR)/6_qc_corners.rpt
set qc_f [open $qc_rpt w]
puts $qc_f "qc_logic: per-corner timing of the routed block (6_report session)"
close $qc_f
foreach qc_corner $::env(CORNERS) {
  foreach {qc_kind qc_delay} {setup max hold min} {
    set qc_f [open $qc_rpt a]
    puts $qc_f "\n=== QC $qc_kind corner $qc_corner"
    close $qc_f
    report_checks -scenes $qc_corner -path_delay $qc_delay -group_path_count 1 \
      -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $qc_rpt
    set qc_f [open $qc_rpt a]
    puts $qc_f "=== QC end $qc_kind corner $qc_corner"
    close $qc_f
  }
}

write_sdc -no_timestamp $::env(RESULTS_DIR)/6_qc_loaded.sdc

# Cells of the routed block: every instance but fill cells (CORE_SPACER); area
# from the masters' LEF size.
set qc_count 0
set qc_area 0.0
set qc_fill 0
set qc_dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach qc_inst [[ord::get_db_block] getInsts] {
  set qc_master [$qc_inst getMaster]
  if { [$qc_master getType] == "CORE_SPACER" } {
    incr qc_fill
    continue
  }
  incr qc_count
  set qc_area [expr { $qc_area + double([$qc_master getWidth]) * [$qc_master getHeight] / $qc_dbu / $qc_dbu }]
}
set qc_f [open $::env(REPORTS_DIR)/6_qc_block.rpt w]
puts $qc_f "QC cell_count $qc_count"
puts $qc_f "QC cell_area_um2 [format %.1f $qc_area]"
puts $qc_f "QC fill_cells $qc_fill"
close $qc_f
