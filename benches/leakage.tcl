# leakage figures: OUT, INP and INN in power-down, OUT forced from VSS to VDD
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)

# A failed operating point falls back on a transient one, which leaves charging
# current in the first row of a sweep.
set log [measure::read_text [file join $env(SIGNOFF_DIR) run.log]]
if {[string match -nocase "*transient op started*" $log]} {
    error "leakage: ngspice fell back on a transient operating point (run.log)"
}

set steps [measure::sweep $env(SIGNOFF_DIR) leakage 3]

proc column {table name path} {
    if {![dict exists $table $name]} {
        error "leakage: $path has no column $name"
    }
    dict get $table $name
}

proc magnitudes {values} {
    lmap value $values {expr {abs($value)}}
}

set outs {}
set inputs {}
set forced {}
foreach step $steps expected [list 0.0 [expr {$vdd / 2.0}] $vdd] index {0 1 2} {
    lassign $step vin table
    set path [file join $env(SIGNOFF_DIR) leakage_$index.txt]
    if {abs($vin - $expected) > 1e-6} {
        error "leakage: step $index has INP at $vin V, expected $expected V"
    }

    # INP on its source and INN on OUT, or the sweep is not the one we asked for
    set sweep [column $table v-sweep $path]
    measure::grid $path $sweep $vdd 0.01 "OUT voltages"
    foreach out $sweep inp [column $table v(inp) $path] inn [column $table v(inn) $path] {
        if {abs($inp - $vin) > 1e-3 || abs($inn - $out) > 1e-3} {
            error [format "leakage: %s: INP at %.4f V and INN at %.4f V with OUT at %.2f V" $path $inp $inn $out]
        }
    }

    lappend outs {*}[magnitudes [column $table i_out $path]]
    lappend forced {*}$sweep
    lappend inputs {*}[magnitudes [column $table i_inp $path]] {*}[magnitudes [column $table i_inn $path]]
}

set out_max [measure::worst_max $outs]
measure::figure out_na [expr {$out_max * 1e9}]
measure::figure out_worst_v [lindex $forced [lsearch -exact -real $outs $out_max]]
measure::figure in_na [expr {[measure::worst_max $inputs] * 1e9}]
