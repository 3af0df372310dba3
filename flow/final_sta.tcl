# Routed timing, electrical checks and cell usage of 6_final.odb, one figure a line
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set lines {}

# worst slack at each corner
foreach scene {slow fast} {
  set found [sta::find_scene $scene]
  if { $found eq "NULL" || $found eq "" } {
    error "corner $scene is not defined"
  }
  foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $found $side]]
    lappend lines [format "%s %s = %.4f" $name $scene $slack]
  }
}

# electrical limits over both corners
# The fanout count crashes OpenSTA in this build unless a fanout report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
lappend lines "max_slew_violations = [sta::max_slew_violation_count]"
lappend lines "max_cap_violations = [sta::max_capacitance_violation_count]"
lappend lines "max_fanout_violations = [sta::max_fanout_violation_count]"

# cells with a logic function
set physical_only [find_physical_only_masters]
set count 0
set area 0.0
set dbu [[ord::get_db] getDbuPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getName] in $physical_only } {
    continue
  }
  incr count
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu) }]
}
lappend lines "cells = $count"
lappend lines [format "area_um2 = %.3f" $area]

# antennas on the final layout
check_antennas
lappend lines "antenna_nets = [ant::antenna_violation_count]"

set out [open $::env(FLOW_FIGURES_FILE) w]
puts $out [join $lines "\n"]
close $out
