# ======================================================================
# figures.tcl  Slack and violation figures after routing
# ======================================================================

# Runs at the end of the flow's final report, with the extracted
# parasitics read and the clocks propagated.

set figures [open $::env(REPORTS_DIR)/whirl_figures.rpt w]

# Slack by corner
foreach corner $::env(CORNERS) {
    puts $figures [format "setup_slack %s = %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts $figures [format "hold_slack %s = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# Electrical rules over both corners
puts $figures "max_slew_violations = [sta::max_slew_violation_count]"
puts $figures "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts $figures "max_fanout_violations = [sta::max_fanout_violation_count]"

# Antennas on the routed nets
puts $figures "antenna_violations = [check_antennas]"

# Size
set core [[ord::get_db_block] getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / pow([[ord::get_db_block] getDbUnitsPerMicron], 2)}]
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE" && ![string match *__decap_* [$master getName]]} {
        incr cells
    }
}
puts $figures [format "core_area_um2 = %.1f" $core_area]
puts $figures "cell_count = $cells"
close $figures
