# openloop figures: UGF over the common mode, a0 at mid-supply, phase margin at the rails
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)
# the sweep must reach both rails in 50 mV steps
set steps [measure::sweep $env(SIGNOFF_DIR) openloop [expr {int(round($vdd / 0.05)) + 1}]]

# a0 keeps the sign of the gain at 1 Hz, and every step whose gain there is
# inverted (a right-half-plane pole below 1 Hz or near it) is counted
set ugfs {}
set middle {}
set inverted 0
foreach step $steps {
    lassign $step vcm table
    set freqs [dict get $table frequency]
    set re [dict get $table h.re]
    set im [dict get $table h.im]
    lappend ugfs [measure::crossing_unity $freqs $re $im]
    set gain [measure::signed_gain_db_at $freqs $re $im 1.0]
    if {$gain < 0.0} {
        incr inverted
    }
    set distance [expr {abs($vcm - $vdd / 2.0)}]
    if {$middle eq "" || $distance < [lindex $middle 0]} {
        set middle [list $distance $gain]
    }
}
set first [lindex $steps 0 1]
set last [lindex $steps end 1]
set rail_margins {}
foreach table [list $first $last] {
    lappend rail_margins [measure::phase_margin [dict get $table frequency] \
        [dict get $table h.re] [dict get $table h.im]]
}

set ugf_min [measure::worst_min $ugfs]
set ugf_max [measure::worst_max $ugfs]
measure::figure ugf_min_mhz [expr {$ugf_min / 1e6}]
measure::figure ugf_max_mhz [expr {$ugf_max / 1e6}]
measure::figure ugf_ratio [expr {$ugf_max / $ugf_min}]
measure::figure a0_db [lindex $middle 1]
measure::figure a0_inverted_steps $inverted %d
measure::figure pm_rail_deg [measure::worst_min $rail_margins]
