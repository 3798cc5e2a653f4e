# istage figure: largest current through the input stage's own supply or ground pin
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)
set dc [measure::read_table [file join $env(SIGNOFF_DIR) istage_dc.txt]]
set tran [measure::read_table [file join $env(SIGNOFF_DIR) istage_tran.txt]]

# the DC sweep must reach both rails in 10 mV steps
set sweep [dict get $dc v-sweep]
if {[llength $sweep] != int(round($vdd / 0.01)) + 1} {
    error "istage: [llength $sweep] DC points, expected 10 mV steps from 0 to $vdd V"
}
set currents [concat [dict get $dc ivdd] [dict get $dc ivss] \
    [dict get $tran ivdd] [dict get $tran ivss]]
if {[measure::worst_max [dict get $tran vcm]] < $vdd - 0.01} {
    error "istage: the transient sweep did not reach VDD"
}

measure::figure istage_max_ua [expr {[measure::worst_max $currents] * 1e6}]
measure::figure istage_dc_max_ua [expr {[measure::worst_max [concat [dict get $dc ivdd] [dict get $dc ivss]]] * 1e6}]
