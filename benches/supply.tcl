# supply figures: quiescent and power-down current, IBIAS pin in power-down
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) supply.txt]]
set times [dict get $table time]
set current [dict get $table idd]

measure::figure idd_ua [expr {[measure::mean_over $times $current 40e-6 50e-6] * 1e6}]
measure::figure ipd_ua [expr {[measure::mean_over $times $current 90e-6 100e-6] * 1e6}]
measure::figure ibias_pd_v [measure::mean_over $times [dict get $table v(ib)] 90e-6 100e-6]
measure::rail_figures $table
