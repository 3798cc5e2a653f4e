# offset figures: follower error at mid-supply, at 0.3 V and at VDD - 0.3 V
source [file join [file dirname [info script]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) offset.txt]
set table [measure::read_table $path]
set levels [measure::column $table v-sweep $path]
set errors [measure::column $table error $path]

# every sweep point from 0 to 2 in steps of 0.1, so a short table or a lost level fails
measure::grid $path $levels 2.0 0.1 "sweep points"

set middle [lindex $errors 0]
set low [lindex $errors 10]
set high [lindex $errors 20]

measure::figure vos_mv [expr {$middle * 1e3}]
measure::figure vos_low_mv [expr {$low * 1e3}]
measure::figure vos_high_mv [expr {$high * 1e3}]
measure::figure step_mv [expr {($low - $high) * 1e3}]
