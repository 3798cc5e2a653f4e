# noise figure: input-referred density at 1 kHz
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) noise.txt]]
set density [measure::log_interpolate [dict get $table frequency] [dict get $table inoise_spectrum] 1e3]
measure::figure vn_1k_nv [expr {$density * 1e9}]
