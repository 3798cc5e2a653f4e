# loopgain figures: phase and gain margin, and the loop's own UGF, over the follower's
# input range
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)

# the input runs from 0.15 V to VDD - 0.15 V in 50 mV steps
set steps [measure::sweep $env(SIGNOFF_DIR) loopgain [expr {int(round(($vdd - 0.3) / 0.05)) + 1}]]

set phase_margins {}
set gain_margins {}
set ugfs {}
set bounds 0
foreach step $steps {
    lassign $step vin table
    set freqs [dict get $table frequency]
    set re [dict get $table t.re]
    set im [dict get $table t.im]
    lappend phase_margins [measure::phase_margin $freqs $re $im]
    lappend ugfs [measure::crossing_unity $freqs $re $im]
    lassign [measure::gain_margin $freqs $re $im] margin bound
    lappend gain_margins $margin
    incr bounds $bound
}

measure::figure pm_min_deg [measure::worst_min $phase_margins]
measure::figure gain_margin_db [measure::worst_min $gain_margins]

# a phase that never reached -180 deg below 1 GHz leaves the margin a lower bound
measure::figure gain_margin_bounded_steps $bounds %d

# The openloop bench drives INP alone and so reads Ad + Acm/2. The follower's own
# crossing of |T| = 1 leaves the common-mode term out.
set ugf_min [measure::worst_min $ugfs]
set ugf_max [measure::worst_max $ugfs]
measure::figure ugf_min_mhz [expr {$ugf_min / 1e6}]
measure::figure ugf_max_mhz [expr {$ugf_max / 1e6}]
measure::figure ugf_ratio [expr {$ugf_max / $ugf_min}]
