# noise figures: input-referred density at 1 kHz, and its share by device group
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] netlist.tcl]

set folder $env(SIGNOFF_DIR)
set table [measure::read_table [file join $folder noise.txt]]
set density [measure::log_interpolate [dict get $table frequency] [dict get $table inoise_spectrum] 1e3]

# each device's output share, grouped by connectivity and referred to the input
set summary [measure::read_noise_summary [file join $folder noise_devices.txt]]
if {abs([dict get $summary frequency] - 1e3) > 1e-3} {
    error "noise: the device summary is at [dict get $summary frequency] Hz, not 1 kHz"
}
set design [netlist::merge [netlist::read [file join $folder cells.spice]] \
    [netlist::read [file join $folder run.sp] 1]]
set sums [netlist::group_sums $design [netlist::groups $design] [dict get $summary devices]]
set gain [expr {[dict get $summary inoise] / [dict get $summary onoise]}]

set groups {pairs sources mirror degeneration rest}
set shares [lmap group $groups {expr {[dict get $sums $group] * $gain}}]
set total [expr {sqrt([tcl::mathop::+ {*}[lmap share $shares {expr {$share * $share}}]])}]
if {abs($total - $density) > 0.01 * $density} {
    error [format "noise: the groups add up to %.4g nV/rtHz, not to the total %.4g nV/rtHz" \
        [expr {$total * 1e9}] [expr {$density * 1e9}]]
}

measure::figure vn_1k_nv [expr {$density * 1e9}]
foreach group $groups share $shares {
    measure::figure vn_${group}_nv [expr {$share * 1e9}]
}
