# swing figures: distance of the overdriven output from each rail
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) swing.txt]]
lassign [measure::swing_limits $table] top bottom

measure::figure top_mv [expr {$top * 1e3}]
measure::figure bottom_mv [expr {$bottom * 1e3}]
measure::rail_figures $table
