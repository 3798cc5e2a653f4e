# gm figures: input-stage transconductance over the common mode, and its table in gm_vcm.txt
source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# the sweep must reach both rails in 10 mV steps with OUT held at mid-supply
set table [measure::gm_sweep [file join $folder gm.txt] $vdd 0.01]

set rows {}
foreach vcm [dict get $table vcm] gm [dict get $table gm] {
    lappend rows [format "%.4f %.6e" $vcm $gm]
}
set channel [open [file join $folder gm_vcm.txt] w]
puts $channel "vcm gm"
puts $channel [join $rows \n]
close $channel

set gms [dict get $table gm]
set gm_min [measure::worst_min $gms]
set gm_max [measure::worst_max $gms]
measure::figure gm_min_us [expr {$gm_min * 1e6}]
measure::figure gm_max_us [expr {$gm_max * 1e6}]
measure::figure gm_ratio [expr {$gm_max / $gm_min}]
