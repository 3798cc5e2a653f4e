# outstage figures: the output pair's quiescent current, its gate drive and its ratio to
# the class-AB stacks, at full power and in LP
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)
set path [file join $env(SIGNOFF_DIR) outstage.txt]
set table [measure::read_table $path]
set times [measure::column $table time outstage.txt]

# LP must rise once, late enough for a settled full-power window before it and
# early enough for a settled LP window after it
set rise [measure::first_crossing $times [measure::column $table v(lp) outstage.txt] [expr {$vdd / 2.0}] 0.0 1]
if {$rise < 25e-6 || $rise > 35e-6} {
    error [format "outstage: LP rises at %.3g us, expected 30 us" [expr {$rise * 1e6}]]
}
if {[lindex $times end] < $rise + 34e-6} {
    error [format "outstage: the table ends %.3g us after LP rises" [expr {([lindex $times end] - $rise) * 1e6}]]
}

# each window is the last 5 us of its mode
foreach {mode t0 t1} [list full [expr {$rise - 5e-6}] $rise lp [expr {$rise + 30e-6}] [expr {$rise + 35e-6}]] {
    set mean [dict create]
    foreach {name column} {supply out_supply ground out_ground out v(out) gate_p v(vgp) gate_n v(vgn)
            rail v(vdd) stack_n stack_n stack_p stack_p} {
        dict set mean $name [measure::mean_over $times [measure::column $table $column outstage.txt] $t0 $t1]
    }
    dict with mean {}

    # a follower that lost its operating point idles anywhere, so OUT must sit at
    # mid-supply within 10 mV, where the load takes under 1 uA
    if {abs($out - $vdd / 2.0) > 10e-3} {
        error [format "outstage: %s: OUT at %.4f V, not at mid-supply" $mode $out]
    }
    foreach name {stack_n stack_p} {
        if {!([dict get $mean $name] > 0.0)} {
            error [format "outstage: %s: %s current %.4g A is not positive" $mode $name [dict get $mean $name]]
        }
    }

    set suffix [expr {$mode eq "lp" ? "_lp" : ""}]
    set stack [expr {($stack_n + $stack_p) / 2.0}]
    measure::figure out_quiescent${suffix}_ua [expr {$supply * 1e6}]
    measure::figure out_ground${suffix}_ua [expr {$ground * 1e6}]
    measure::figure out_vsg${suffix}_v [expr {$rail - $gate_p}]
    measure::figure out_vgs${suffix}_v $gate_n
    measure::figure stack${suffix}_ua [expr {$stack * 1e6}]
    measure::figure out_ratio${suffix} [expr {$supply / $stack}]
}
