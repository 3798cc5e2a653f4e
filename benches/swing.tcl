# swing figures: distance of the overdriven output from each rail
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) swing.txt]]
set times [dict get $table time]
set output [dict get $table v(out)]
set supply [measure::mean_over $times [dict get $table v(vdd)] 15e-6 20e-6]
set high [measure::mean_over $times $output 15e-6 20e-6]
set low [measure::mean_over $times $output 35e-6 40e-6]

measure::figure top_mv [expr {($supply - $high) * 1e3}]
measure::figure bottom_mv [expr {$low * 1e3}]
measure::rail_figures $table
