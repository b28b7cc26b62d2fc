# LOAD
foreach library $::env(TIMING_LIBERTY) {
  read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# The SDC sets the same derates for the flow's repairs. They are set again here
# so that the figures never rest on what the SDC happens to hold.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# TIMING
set report $::env(TIMING_REPORT)
set file [open $report w]
puts $file "corner $::env(TIMING_CORNER)"
close $file

# up_dz, dn_dz and rst_n have no input delay on purpose, so that check is left out.
sta::redirect_file_append_begin $report
report_units
set clean [check_setup -verbose -no_output_delay -multiple_clock -no_clock \
  -unconstrained_endpoints -loops -generated_clocks]
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap}
sta::redirect_file_end

# LOGIC CELLS
# Fill, decap and tap cells are left out, because they carry no logic.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}

set file [open $report a]
puts $file "timing setup [expr {$clean ? {clean} : {not clean}}]"
puts $file [format "logic cells %d" $count]
puts $file [format "logic area %.4f um2" $area]
close $file

# POWER
# Power is taken in lock, where div runs at 250 MHz, not at the bound that the
# SDC times it at.
if {[info exists ::env(TIMING_ACTIVITY)]} {
  create_clock -name div -period 4000 [get_ports div]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity $::env(TIMING_ACTIVITY)
  report_power -digits 6 >> $report
}
