# leakage figures: OUT, INP and INN in power-down, entered from the running follower
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)
set path [file join $env(SIGNOFF_DIR) leakage.txt]

# A failed operating point falls back on a transient one, which can start the
# follower in a wrong state.
set log [measure::read_text [file join $env(SIGNOFF_DIR) run.log]]
if {[string match -nocase "*transient op started*" $log]} {
    error "leakage: ngspice fell back on a transient operating point (run.log)"
}

set table [measure::read_table $path]

proc column {name} {
    global table path
    measure::column $table $name $path
}

# the deck's schedule: PD edge at 10 us, holds of 100 us from 16 us, INP outer,
# OUT and INN inner, each at VSS, VDD/2 and VDD
set pd_edge 10e-6
set first_hold 16e-6
set hold 100e-6
set levels [list 0.0 [expr {$vdd / 2.0}] $vdd]

# Each reading is the mean over the last 10 us of its hold. The floating tails and
# the P pair's well relax through subthreshold current for tens of microseconds after
# each step, and with holds of 5 us their displacement current still put 4.2 nA on
# INP at tt (extracted core).
set window 10e-6
set tolerance 1e-3

set times [column time]
set stop [expr {$first_hold + 9 * $hold}]
if {[lindex $times end] < $stop - 1e-9} {
    error [format "leakage: %s ends at %.1f us, before %.1f us" $path [expr {[lindex $times end] * 1e6}] [expr {$stop * 1e6}]]
}

proc mean {name start end} {
    global times
    measure::mean_over $times [column $name] $start $end
}

# The follower must be running at mid-supply when PD rises.
set before [expr {$pd_edge - 2e-6}]
set following [expr {[mean v(outdut) $before $pd_edge] - [mean v(inp) $before $pd_edge]}]
if {abs($following) > 10e-3} {
    error [format "leakage: OUT %.2f mV off INP before PD rises" [expr {$following * 1e3}]]
}

set outs {}
set forced {}
set inputs {}
set index 0
foreach input $levels {
    foreach level $levels {
        set end [expr {$first_hold + ($index + 1) * $hold}]
        set start [expr {$end - $window}]
        incr index

        foreach name {v(inp) v(inn) v(outdut)} expected [list $input $level $level] {
            set value [mean $name $start $end]
            if {abs($value - $expected) > $tolerance} {
                error [format "leakage: hold %d: %s at %.4f V, expected %.4f V" $index $name $value $expected]
            }
        }
        set pd [mean v(pd) $start $end]
        if {abs($pd - $vdd) > $tolerance} {
            error [format "leakage: hold %d: PD at %.4f V" $index $pd]
        }

        lappend outs [expr {abs([mean i_out $start $end])}]
        lappend forced $level
        lappend inputs [expr {abs([mean i_inp $start $end])}] [expr {abs([mean i_inn $start $end])}]
    }
}

set out_max [measure::worst_max $outs]
measure::figure out_na [expr {$out_max * 1e9}]
measure::figure out_worst_v [lindex $forced [lsearch -exact -real $outs $out_max]]
measure::figure in_na [expr {[measure::worst_max $inputs] * 1e9}]
