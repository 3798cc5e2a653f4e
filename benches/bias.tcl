# bias figures: unit current delivered on VBN and VBP against the reference, full power and LP
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)
set path [file join $env(SIGNOFF_DIR) bias.txt]
set table [measure::read_table $path]

# one point at full power, then one in LP
set modes [measure::column $table lp bias.txt]
if {[llength $modes] != 2 || !([lindex $modes 0] < 0.1 * $vdd) || !([lindex $modes 1] > 0.9 * $vdd)} {
    error "bias: bias.txt must hold LP low and then LP at VDD, not LP = $modes"
}

set errors {}
foreach index {0 1} suffix {"" _lp} share {1.0 0.25} {
    set iref [lindex [measure::column $table iref bias.txt] $index]
    if {!($iref > 0)} {
        error "bias: no reference current into IBIAS ($iref A)"
    }
    foreach line {n p} {
        set unit [lindex [measure::column $table unit_$line bias.txt] $index]
        set error [expr {($unit / ($share * $iref) - 1.0) * 100.0}]
        lappend errors [expr {abs($error)}]
        measure::figure unit_${line}${suffix}_ua [expr {$unit * 1e6}]
        measure::figure unit_${line}${suffix}_error_pct $error
    }
    measure::figure iref${suffix}_ua [expr {$iref * 1e6}]
    foreach node {vcn vcp vswn vswp} {
        measure::figure ${node}${suffix}_v [lindex [measure::column $table $node bias.txt] $index]
    }
}
measure::figure bias_unit_error_pct [measure::worst_max $errors]
