# step figures: settling of the large edges, the near-rail edges, and the Miller nodes
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) step.txt]]
set times [dict get $table time]
set input [dict get $table v(inp)]
set output [dict get $table v(out)]

proc settle {edge next} {
    global times output input
    measure::settle_time $times $output $input 1e-3 $edge $next
}

set large [list [settle 2e-6 12e-6] [settle 12e-6 22e-6]]
set small [list [settle 22e-6 27e-6] [settle 27e-6 32e-6] \
    [settle 37e-6 42e-6] [settle 42e-6 47e-6]]

measure::figure settle_us [expr {[measure::worst_max $large] * 1e6}]
measure::figure settle_small_us [expr {[measure::worst_max $small] * 1e6}]
measure::figure dn2_min_v [measure::worst_min [dict get $table v(xdut.dn2)]]
measure::figure dp2_max_v [measure::worst_max [dict get $table v(xdut.dp2)]]
measure::rail_figures $table
