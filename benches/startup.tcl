# startup figure: slowest wake-up after the supply ramp and after PD release
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)

# Power-down must be real before it is left: leakage only, and OUT left to the
# load at mid-supply even with the input near a rail.
set leakage_limit 1e-6
set floating_limit 10e-3
set stage_limit [measure::stage_limit [measure::low_power startup]]

set steps [measure::sweep $env(SIGNOFF_DIR) startup 3]

set wakes {}
set leakages {}
set offsets {}
set tables {}
foreach step $steps {
    lassign $step gain table
    lappend tables $table
    set times [dict get $table time]
    set ready [measure::first_crossing $times [dict get $table v(vdd)] [expr {0.99 * $vdd}] 0.0 1]
    lappend wakes [measure::recovery_time $table $ready 40e-6 $stage_limit]

    set leakage [measure::mean_over $times [dict get $table idut] 60e-6 70e-6]
    set floating [expr {abs([measure::mean_over $times [dict get $table v(out)] 60e-6 70e-6] - $vdd / 2.0)}]
    lappend leakages $leakage
    lappend offsets $floating
    if {$leakage > $leakage_limit} {
        error "startup: [format %.3g [expr {$leakage * 1e6}]] uA drawn in power-down at input gain $gain"
    }
    if {$gain != 0.5 && $floating > $floating_limit} {
        error "startup: OUT [format %.3g [expr {$floating * 1e3}]] mV off mid-supply in power-down at input gain $gain"
    }
    lappend wakes [measure::recovery_time $table 70e-6 100e-6 $stage_limit]
}

measure::figure wake_us [expr {[measure::worst_max $wakes] * 1e6}]
measure::figure pd_idd_ua [expr {[measure::worst_max $leakages] * 1e6}]
measure::figure pd_out_mv [expr {[measure::worst_max $offsets] * 1e3}]
measure::rail_figures [measure::join_tables $tables]
