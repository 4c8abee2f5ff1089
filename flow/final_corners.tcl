# POST_FINAL_REPORT_TCL of flow/config.mk: runs in the flow's final-report step (OpenROAD)
# (6_report). Before it, the stock final report (scripts/final_report.tcl of
# $FLOW_HOME) extracts the routed block with OpenRCX (RCX_RULES: the platform's
# rcx_patterns.rules), writes results/.../6_final.spef and reads it back into every
# scene (read_spef with no -corner), so every report below is timed on the
# extracted parasitics. Without RCX_RULES (or with SKIP_DETAILED_ROUTE) the stock
# script only estimates them from global routing: this script then stops the flow.
# It writes what benches/flow.py reads, in the run's report folder:
#   6_qc_parasitics.rpt  the rules and SPEF used, the timer's parasitic annotation
#                        (report_parasitic_annotation) and the block's net counts
#   6_qc_corners.rpt     for each corner of CORNERS: the worst path of every path
#                        group, setup (max) and hold (min), that corner alone
#   6_qc_checks.rpt      endpoints without a timing check (check_setup
#                        -unconstrained_endpoints, -verbose: one line a pin)
#   6_qc_loaded.sdc      the constraints as the timer holds them in this step
#                        (clocks and derates included), written back by write_sdc
#   6_qc_block.rpt       cell count and cell area of the routed block

# ---- parasitics: extracted, written and read, or stop
if { ![info exists ::env(RCX_RULES)] || $::env(RCX_RULES) eq "" } {
  error "QC: RCX_RULES is not set: the final report estimated the parasitics, it did not extract them"
}
if { [info exists ::env(SKIP_DETAILED_ROUTE)] && $::env(SKIP_DETAILED_ROUTE) } {
  error "QC: SKIP_DETAILED_ROUTE is set: no extraction was made"
}
set qc_spef $::env(RESULTS_DIR)/6_final.spef
if { ![file exists $qc_spef] || [file size $qc_spef] == 0 } {
  error "QC: $qc_spef is missing or empty: the extraction did not write it"
}
set qc_prpt $::env(REPORTS_DIR)/6_qc_parasitics.rpt
set qc_f [open $qc_prpt w]
puts $qc_f "QC rcx_rules $::env(RCX_RULES)"
puts $qc_f "QC spef_bytes [file size $qc_spef]"
puts $qc_f "=== QC parasitic annotation"
close $qc_f
report_parasitic_annotation -report_unannotated >> $qc_prpt
# Net counts from the database: signal nets (every net but power and ground),
# those with a routed wire, and instance output pins left without a net (the
# timer lists those as unannotated drivers: the clock tree's clkload cells).
set qc_signal 0
set qc_routed 0
foreach qc_net [[ord::get_db_block] getNets] {
  if { [$qc_net getSigType] in {POWER GROUND} } {
    continue
  }
  incr qc_signal
  if { [$qc_net getWire] ne "NULL" } {
    incr qc_routed
  }
}
set qc_open_out 0
foreach qc_inst [[ord::get_db_block] getInsts] {
  foreach qc_iterm [$qc_inst getITerms] {
    if { [$qc_iterm getNet] eq "NULL" && [$qc_iterm getIoType] eq "OUTPUT"
         && [[$qc_iterm getMTerm] getSigType] eq "SIGNAL" } {
      incr qc_open_out
    }
  }
}
set qc_f [open $qc_prpt a]
puts $qc_f "=== QC end parasitic annotation"
puts $qc_f "QC signal_nets $qc_signal"
puts $qc_f "QC routed_signal_nets $qc_routed"
puts $qc_f "QC unconnected_output_pins $qc_open_out"
close $qc_f

set qc_rpt $::env(REPORTS_DIR)/6_qc_corners.rpt
set qc_f [open $qc_rpt w]
puts $qc_f "qc_logic: per-corner timing of the routed block (6_report step)"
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

# ---- endpoints without a timing check
set qc_crpt $::env(REPORTS_DIR)/6_qc_checks.rpt
set qc_f [open $qc_crpt w]
puts $qc_f "=== QC check_setup unconstrained_endpoints"
close $qc_f
check_setup -verbose -unconstrained_endpoints >> $qc_crpt
set qc_f [open $qc_crpt a]
puts $qc_f "=== QC end check_setup unconstrained_endpoints"
close $qc_f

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
