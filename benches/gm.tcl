# gm figures: input-stage transconductance over the common mode, and its table in gm_vcm.txt
source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
# the sweep must reach both rails in 10 mV steps
set steps [measure::sweep $folder gm [expr {int(round($vdd / 0.01)) + 1}]]

# The real part is kept with its sign, so a drain current read the wrong way
# round shows as a negative gm rather than as a plausible magnitude.
set rows {}
set gms {}
foreach step $steps {
    lassign $step vcm table
    set gm [lindex [dict get $table gm.re] 0]
    if {!($gm > 0.0)} {
        error "gm: $gm S at VCM $vcm V is not positive"
    }
    lappend gms $gm
    lappend rows [format "%.4f %.6e" $vcm $gm]
}

set channel [open [file join $folder gm_vcm.txt] w]
puts $channel "vcm gm"
puts $channel [join $rows \n]
close $channel

set gm_min [measure::worst_min $gms]
set gm_max [measure::worst_max $gms]
measure::figure gm_min_us [expr {$gm_min * 1e6}]
measure::figure gm_max_us [expr {$gm_max * 1e6}]
measure::figure gm_ratio [expr {$gm_max / $gm_min}]
