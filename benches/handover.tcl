# handover figures: settling of the shared node, nodes beyond the rails, and the state after each handover
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)

# The row holds the awake stage to 5.5 Iref at full power.
if {[measure::low_power handover]} {
    error "handover: run in LP, where the stage limit of the row does not apply"
}

set path [file join $env(SIGNOFF_DIR) handover.txt]
set table [measure::read_table $path]

proc column {name} {
    global table path
    measure::column $table $name $path
}

# the deck's schedule: A awake first, the PD edges (10 ns) at 20 and 50 us, the end at 80 us
set edges {20e-6 50e-6}
set stop 80e-6
set phases [list [list 0.0 20e-6 a b] [list 20e-6 50e-6 b a] [list 50e-6 $stop a b]]
set times [column time]
if {[lindex $times end] < $stop - 1e-9} {
    error "handover: $path ends at [lindex $times end] s, before $stop s"
}

# shared node within 1 mV of the new buffer's input
set settles {}
foreach edge $edges next [list 50e-6 $stop] input {v(inpb) v(inpa)} {
    lappend settles [measure::settle_time $times [column v(out)] [column $input] 1e-3 $edge $next]
}

# Every node of both buffers over the whole run, and apart for the buffer that is
# awake and the one asleep in each phase. A phase starts when its PD edges end.
set nodes {dn1 dn2 dp1 dp2 xinput.tn xinput.tp}
set supplies [column v(vdd)]
set everything {}
foreach buffer {a b} {
    foreach node $nodes {
        lappend everything [measure::beyond_rails $supplies [column v(x$buffer.$node)]]
    }
}

proc window {values start stop} {
    global times
    set first [lsearch -bisect -real $times $start]
    if {[lindex $times $first] < $start} {
        incr first
    }
    set last [lsearch -bisect -real $times $stop]
    if {$last < $first} {
        error "handover: no sample between $start and $stop s"
    }
    lrange $values $first $last
}

set awake_nodes {}
set asleep_nodes {}
set stages {}
set leakages {}
foreach phase $phases {
    lassign $phase start end awake asleep
    if {$start > 0.0} {
        set start [expr {$start + 10e-9}]
    }
    set phase_supplies [window $supplies $start $end]
    foreach node $nodes {
        lappend awake_nodes [measure::beyond_rails $phase_supplies [window [column v(x$awake.$node)] $start $end]]
        lappend asleep_nodes [measure::beyond_rails $phase_supplies [window [column v(x$asleep.$node)] $start $end]]
    }

    # A latched buffer keeps its current, so both are read over the last 5 us of the phase.
    set stage [lmap source [column ivdd_$awake] sink [column ivss_$awake] {expr {max($source, $sink)}}]
    lappend stages [measure::mean_over $times $stage [expr {$end - 5e-6}] $end]
    lappend leakages [expr {abs([measure::mean_over $times [column idd_$asleep] [expr {$end - 5e-6}] $end])}]
}

measure::figure settle_us [expr {[measure::worst_max $settles] * 1e6}]
measure::figure nodes_v [measure::worst_max $everything]
measure::figure nodes_awake_v [measure::worst_max $awake_nodes]
measure::figure nodes_asleep_v [measure::worst_max $asleep_nodes]
measure::figure awake_stage_ua [expr {[measure::worst_max $stages] * 1e6}]
measure::figure asleep_ua [expr {[measure::worst_max $leakages] * 1e6}]
