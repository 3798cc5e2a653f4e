# mode-change figures: settling after LP rises and after it falls, at three inputs
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)
set full_limit [measure::stage_limit 0]
set lp_limit [measure::stage_limit 1]

# Each mode must run at least 1.5 times the 10 us budget, so a slow change still
# prints its figure and a table cut short fails.
set least_span 15e-6

# The stage must be settled and unlatched at full power in the 2 us before LP rises,
# or the figure would time the recovery from a wrong operating point. Each window
# closes 0.1 us before the next LP edge, which starts to kick OUT before LP crosses
# mid-supply.
set quiet 2e-6
set guard 0.1e-6

proc changes {table} {
    global vdd full_limit lp_limit least_span quiet guard
    foreach name {time v(lp) v(inp) v(out) ivdd ivss} {
        if {![dict exists $table $name]} {
            error "no column $name"
        }
    }
    set times [dict get $table time]
    set lp [dict get $table v(lp)]
    set middle [expr {$vdd / 2.0}]
    set rise [measure::first_crossing $times $lp $middle 0.0 1]
    set fall [measure::first_crossing $times $lp $middle $rise 0]
    set end [lindex $times end]
    if {$fall - $rise < $least_span} {
        error [format "LP high for only %.3g us" [expr {($fall - $rise) * 1e6}]]
    }
    if {$end - $fall < $least_span} {
        error [format "the table ends %.3g us after LP falls" [expr {($end - $fall) * 1e6}]]
    }

    set before [expr {$rise - $guard}]
    if {[catch {measure::recovery_time $table [expr {$before - $quiet}] $before $full_limit} quiet_time]
            || $quiet_time > 0.0} {
        error "not settled at full power before LP rises"
    }

    # the stage is held to 5.5 Iref of the mode that each edge enters
    list [measure::recovery_time $table $rise [expr {$fall - $guard}] $lp_limit] \
        [measure::recovery_time $table $fall $end $full_limit]
}

set entering {}
set leaving {}
set tables {}
foreach step [measure::sweep $env(SIGNOFF_DIR) modes 3] {
    lassign $step gain table
    if {[catch {changes $table} result]} {
        error "modes: input gain $gain: $result"
    }
    lassign $result into_lp into_full
    lappend entering $into_lp
    lappend leaving $into_full
    lappend tables $table
}

measure::figure change_us [expr {[measure::worst_max [concat $entering $leaving]] * 1e6}]
measure::figure to_lp_us [expr {[measure::worst_max $entering] * 1e6}]
measure::figure to_full_us [expr {[measure::worst_max $leaving] * 1e6}]
measure::rail_figures [measure::join_tables $tables]
