# offset figure: follower error at mid-supply, mean of the last 2 us
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) offset.txt]]
set error [measure::mean_over [dict get $table time] [dict get $table error] 18e-6 20e-6]
measure::figure vos_mv [expr {$error * 1e3}]
