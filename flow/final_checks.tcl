# =============================================================================
# final_checks.tcl          output drivers and slack at each corner
# =============================================================================

# -----------------------------------------------------------------------------
# Output drivers
# -----------------------------------------------------------------------------
set block [ord::get_db_block]
foreach name {clk_en_driver dvalid_driver mode_q_driver rst_driver rstb_driver} {
  set inst [$block findInst $name]
  if { $inst eq "NULL" || [[$inst getMaster] getName] ne "sky130_fd_sc_hd__buf_4" } {
    error "output driver $name is not a kit buf_4 any more"
  }
  foreach {pin supply} {VPWR VDD VPB VDD VGND VSS VNB VSS} {
    set net [[$inst findITerm $pin] getNet]
    if { $net eq "NULL" || [$net getName] ne $supply } {
      error "output driver $name has $pin off $supply"
    }
  }
}

# -----------------------------------------------------------------------------
# Slack at each corner
# -----------------------------------------------------------------------------
# The flow's own reports give one worst slack over both corners. This report
# has a section for each corner and check, with the worst path of each group.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set file [open $report w]
puts $file "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
close $file

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $report a]
    puts $file "\n[string repeat = 74]\n$corner $check\n[string repeat - 74]"
    close $file
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 3 >> $report
  }
}
