# Model parameters from the block runs of one corner, and the parameter file that model/rrbuf.sv reads

package require Tcl 8.6
source [file join [file dirname [info script]] .. benches measure.tcl]

namespace eval params {}

proc params::require_grid {name have want} {
    if {[llength $have] != [llength $want]} {
        error "params: $name: [llength $have] common modes where the gm table has [llength $want]"
    }
    foreach a $have b $want {
        if {abs($a - $b) > 1e-6} {
            error "params: $name: common mode $a V where the gm table has $b V"
        }
    }
}

# gm sweep (the gm deck's DC table, see measure::gm_sweep) on a grid of step volts:
# list of {vcm gm_n gm_p}
proc params::gm_table {path vdd step} {
    set table [measure::gm_sweep $path $vdd $step]
    set rows {}
    foreach vcm [dict get $table vcm] gm_n [dict get $table gmn] gm_p [dict get $table gmp] {
        lappend rows [list $vcm $gm_n $gm_p]
    }
    if {[llength $rows] < 2} {
        error "params: gm sweep with fewer than two common modes"
    }
    return $rows
}

# Transimpedance from the drains to OUT: Cm from its magnitude at low_hz
proc params::miller_capacitance {table low_hz} {
    set freqs [dict get $table frequency]
    set re [dict get $table z.re]
    set im [dict get $table z.im]
    measure::require_sweep $freqs $re $im
    set magnitudes [lmap real $re imaginary $im {expr {hypot($real, $imaginary)}}]
    expr {1.0 / (2.0 * acos(-1.0) * $low_hz * [measure::log_interpolate $freqs $magnitudes $low_hz])}
}

# Cm, then a second pole from the magnitude at reference_hz (or the pole given)
# and a delay for the phase that the pole leaves over. Returns a dict of miller_f, pole_hz and delay_s.
# A magnitude that has not fallen below Cm's line at reference_hz (flat, or a slight
# peak from a gate-node resonance) resolves no pole: pole_hz is then 1e12, which the
# model takes as none, and the whole excess phase goes to the delay.
proc params::miller {table low_hz reference_hz {pole {}}} {
    set miller [miller_capacitance $table $low_hz]
    set freqs [dict get $table frequency]
    set re [dict get $table z.re]
    set im [dict get $table z.im]
    set pi [expr {acos(-1.0)}]
    set magnitudes [lmap real $re imaginary $im {expr {hypot($real, $imaginary)}}]

    set ratio [expr {2.0 * $pi * $reference_hz * $miller \
        * [measure::log_interpolate $freqs $magnitudes $reference_hz]}]
    set none 1e12
    if {![measure::finite $ratio] || $ratio <= 0.0} {
        error "params: transimpedance at $reference_hz Hz gives the ratio $ratio"
    }
    if {$pole ne ""} {
        if {!($pole > 0.0)} {
            error "params: output pole $pole Hz"
        }
    } elseif {$ratio < 1.0} {
        set pole [expr {min($reference_hz / sqrt(1.0 / ($ratio * $ratio) - 1.0), $none)}]
    } else {
        set pole $none
    }

    # phase at the reference by linear interpolation over log f
    set phases [measure::phase_deg $freqs $re $im]
    set excess {}
    foreach phase $phases {
        lappend excess [expr {-90.0 - $phase}]
    }
    set lag [interpolate_log $freqs $excess $reference_hz]
    set delay [expr {($lag - atan($reference_hz / $pole) * 180.0 / $pi) / (360.0 * $reference_hz)}]
    return [dict create miller_f $miller pole_hz $pole delay_s [expr {max($delay, 0.0)}]]
}

# The output node with 1 A into OUT alone: its conductance at low_hz, the load's
# 1 / r_load taken off, and its own capacitance from the susceptance at high_hz, the
# load's c_load taken off. Both frequencies must be points of the sweep. Returns a
# dict of output_s and own_f.
proc params::output_node {table c_load r_load low_hz high_hz} {
    set freqs [dict get $table frequency]
    set re [dict get $table z.re]
    set im [dict get $table z.im]
    measure::require_sweep $freqs $re $im
    set pi [expr {acos(-1.0)}]
    set admittances {}
    foreach f0 [list $low_hz $high_hz] {
        set index -1
        foreach f $freqs {
            incr index
            if {abs($f / $f0 - 1.0) < 1e-3} {
                break
            }
        }
        if {abs([lindex $freqs $index] / $f0 - 1.0) >= 1e-3} {
            error "params: the output sweep has no point at $f0 Hz"
        }
        set real [lindex $re $index]
        set imaginary [lindex $im $index]
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {!($power > 0.0)} {
            error "params: no output impedance at $f0 Hz"
        }
        lappend admittances [list [expr {$real / $power}] [expr {-$imaginary / $power}]]
    }
    set conductance [expr {[lindex $admittances 0 0] - 1.0 / $r_load}]
    set own [expr {[lindex $admittances 1 1] / (2.0 * $pi * $high_hz) - $c_load}]
    if {!($conductance > 0.0 && $own > 0.0)} {
        error [format "params: output conductance %g S and own capacitance %g F" $conductance $own]
    }
    return [dict create output_s $conductance own_f $own]
}

proc params::interpolate_log {freqs values f0} {
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set low [lindex $freqs $i-1]
        set high [lindex $freqs $i]
        if {$low <= $f0 && $f0 <= $high} {
            set weight [expr {log($f0 / $low) / log($high / $low)}]
            set before [lindex $values $i-1]
            return [expr {$before + $weight * ([lindex $values $i] - $before)}]
        }
    }
    error "params: $f0 Hz is outside the sweep"
}

# Input noise from the noise deck's input-referred spectrum: the white floor at
# white_hz, and the rest of the 1 kHz density as flicker. Returns {white flicker} in V/rtHz.
proc params::noise {table white_hz} {
    foreach column {frequency inoise_spectrum} {
        if {![dict exists $table $column]} {
            error "params: the noise table has no column $column"
        }
    }
    set freqs [dict get $table frequency]
    set densities [dict get $table inoise_spectrum]
    measure::require_numbers $densities "noise density"
    set white [measure::log_interpolate $freqs $densities $white_hz]
    set total [measure::log_interpolate $freqs $densities 1e3]
    if {!($white > 0.0 && $total > 0.0)} {
        error "params: noise densities $total and $white V/rtHz at 1 kHz and $white_hz Hz"
    }
    return [list $white [expr {sqrt(max($total * $total - $white * $white, 0.0))}]]
}

# Differential drain current with the inputs overdriven each way:
# list of {rise fall}, both positive, on the gm table's common modes.
proc params::slew {rise_table fall_table grid} {
    require_grid "slew, rising" [dict get $rise_table v-sweep] $grid
    require_grid "slew, falling" [dict get $fall_table v-sweep] $grid
    set rows {}
    foreach vcm $grid rise [dict get $rise_table idiff] fall [dict get $fall_table idiff] {
        if {!($rise > 0.0 && $fall < 0.0)} {
            error "params: slew currents $rise A and $fall A at VCM $vcm V have the wrong sign"
        }
        lappend rows [list $rise [expr {-$fall}]]
    }
    return $rows
}

# Follower offset IN - OUT over the follower's range, taken to the gm table's
# common modes; beyond the range the end values hold.
proc params::offset {table grid} {
    set inputs [dict get $table v-sweep]
    set offsets [dict get $table vos]
    measure::require_numbers $inputs offset
    if {[llength $inputs] < 2} {
        error "params: offset sweep with fewer than two points"
    }
    set values {}
    foreach vcm $grid {
        if {$vcm <= [lindex $inputs 0]} {
            lappend values [lindex $offsets 0]
            continue
        }
        if {$vcm >= [lindex $inputs end]} {
            lappend values [lindex $offsets end]
            continue
        }
        for {set i 1} {$i < [llength $inputs]} {incr i} {
            set high [lindex $inputs $i]
            if {$vcm <= $high} {
                set low [lindex $inputs $i-1]
                set before [lindex $offsets $i-1]
                lappend values [expr {$before + ($vcm - $low) / ($high - $low) * ([lindex $offsets $i] - $before)}]
                break
            }
        }
    }
    return $values
}

# The parameter file. scalars is a dict of the twelve keys, rows a list of
# {vcm gm_n gm_p vos slew_rise slew_fall}.
proc params::write {path title scalars rows} {
    set keys {vdd miller_f pole_hz delay_s own_f top_v bottom_v supply_a gain_db quiescent_a white_v flicker_v}
    if {[lsort [dict keys $scalars]] ne [lsort $keys]} {
        error "params: the parameter file needs exactly [join $keys {, }]"
    }
    set lines [list "# $title"]
    foreach key $keys {
        set value [dict get $scalars $key]
        if {![measure::finite $value]} {
            error "params: $key = \"$value\" is not a finite number"
        }
        lappend lines [format "%s %.6e" $key $value]
    }
    lappend lines "#     vcm gm_n gm_p vos slew_rise slew_fall"
    foreach row $rows {
        if {[llength $row] != 6} {
            error "params: a table row needs six numbers: $row"
        }
        measure::require_numbers $row "table row"
        lappend lines [format "point %.4f %.6e %.6e %.6e %.6e %.6e" {*}$row]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
