# openloop figures: UGF over the common mode, a0 at mid-supply, phase margin at the rails
# and FB - VGN at VCM = VDD, in the mode that the deck parameter lp sets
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

# the floating source needs FB above VGN with the N pair alone
if {abs([lindex $steps end 0] - $vdd) > 1e-6} {
    error "openloop: the last step of openloop is at [lindex $steps end 0] V, not at VDD"
}
if {![dict exists $last fb_vgn]} {
    error "openloop: the last table of openloop has no column fb_vgn"
}
set fb_vgn [lindex [dict get $last fb_vgn] 0]

set ugf_min [measure::worst_min $ugfs]
set ugf_max [measure::worst_max $ugfs]
measure::figure ugf_min_mhz [expr {$ugf_min / 1e6}]
measure::figure ugf_max_mhz [expr {$ugf_max / 1e6}]
measure::figure ugf_ratio [expr {$ugf_max / $ugf_min}]
measure::figure a0_db [lindex $middle 1]
measure::figure a0_inverted_steps $inverted %d
measure::figure pm_rail_deg [measure::worst_min $rail_margins]
measure::figure fb_vgn_v $fb_vgn
