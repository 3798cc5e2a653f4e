# offset figures: follower error at mid-supply, at 0.3 V and at VDD - 0.3 V
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) offset.txt]]
set times [dict get $table time]
set errors [dict get $table error]

# mean_over clips a window to the data, so a table cut short would pass unnoticed
if {[lindex $times end] < 40e-6 * (1.0 - 1e-9)} {
    error "offset: the table ends at [lindex $times end] s, before 40 us"
}

set middle [measure::mean_over $times $errors 18e-6 20e-6]
set low [measure::mean_over $times $errors 28e-6 30e-6]
set high [measure::mean_over $times $errors 38e-6 40e-6]

measure::figure vos_mv [expr {$middle * 1e3}]
measure::figure vos_low_mv [expr {$low * 1e3}]
measure::figure vos_high_mv [expr {$high * 1e3}]
measure::figure step_mv [expr {($low - $high) * 1e3}]
