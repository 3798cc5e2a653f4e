# supply figures: current by block, power-down, output pair and input pairs over the common mode
source [file join [file dirname [info script]] measure.tcl]

set vdd $env(SIGNOFF_VDD)
set table [measure::read_table [file join $env(SIGNOFF_DIR) supply.txt]]
set sweep [measure::read_table [file join $env(SIGNOFF_DIR) supply_dc.txt]]
set times [dict get $table time]

# the settled follower and power-down
set idd [measure::mean_over $times [measure::column $table idd supply.txt] 40e-6 50e-6]
set ipd [measure::mean_over $times [measure::column $table idd supply.txt] 90e-6 100e-6]
set ibias_pd [measure::mean_over $times [measure::column $table v(ib) supply.txt] 90e-6 100e-6]

# The copy's shares, one supply pin each, must add up to the top cell's idd. 10 nA
# catches a share read twice or in the place of another, and a copy that is not
# wired as the top cell.
set shares {bias input summing output}
set total 0.0
foreach share $shares {
    set mean($share) [measure::mean_over $times [measure::column $table idd_$share supply.txt] 40e-6 50e-6]
    set total [expr {$total + $mean($share)}]
}
if {!(abs($total - $idd) <= 10e-9)} {
    set listed [join [lmap share $shares {format "%s %.3f" $share [expr {$mean($share) * 1e6}]}] ", "]
    error [format "supply: the shares (%s uA) add up to %.3f uA, idd is %.3f uA" $listed \
        [expr {$total * 1e6}] [expr {$idd * 1e6}]]
}

# the DC sweep must reach both rails in 10 mV steps with OUT held at mid-supply
set common [measure::column $sweep v-sweep supply_dc.txt]
measure::held_sweep [file join $env(SIGNOFF_DIR) supply_dc.txt] $common [measure::column $sweep v(outc) supply_dc.txt] $vdd 0.01

# output pair: MOP from the block's supply pin, MON from its ground pin
set pmos [measure::column $sweep out_p supply_dc.txt]
set nmos [measure::column $sweep out_n supply_dc.txt]
set out_min [measure::worst_min [concat $pmos $nmos]]

# both devices at mid common mode, between the two points around it
set middle [expr {$vdd / 2.0}]
set index [lsearch -bisect -real $common $middle]
if {$index < 0 || $index >= [llength $common] - 1} {
    error "supply: mid common mode $middle V lies outside the sweep"
}
set low [lindex $common $index]
set weight [expr {($middle - $low) / ([lindex $common $index+1] - $low)}]
set out_mid [measure::worst_min [lmap current [list $pmos $nmos] {
    expr {[lindex $current $index] + $weight * ([lindex $current $index+1] - [lindex $current $index])}
}]]

# input pairs: largest |VDS| of either device
proc largest_vds {sweep drains tail} {
    set values {}
    foreach drain $drains {
        foreach vd [measure::column $sweep v(xblocks.$drain) supply_dc.txt] vs [measure::column $sweep v(xblocks.xinput.$tail) supply_dc.txt] {
            lappend values [expr {abs($vd - $vs)}]
        }
    }
    measure::worst_max $values
}
set vds_n [largest_vds $sweep {dn1 dn2} tn]
set vds_p [largest_vds $sweep {dp1 dp2} tp]

measure::figure idd_ua [expr {$idd * 1e6}]
measure::figure ipd_ua [expr {$ipd * 1e6}]
measure::figure ibias_pd_v $ibias_pd
measure::rail_figures $table
foreach share $shares {
    measure::figure idd_${share}_ua [expr {$mean($share) * 1e6}]
}
measure::figure out_min_ua [expr {$out_min * 1e6}]
measure::figure out_mid_ua [expr {$out_mid * 1e6}]
measure::figure pair_vds_n_v $vds_n
measure::figure pair_vds_p_v $vds_p
