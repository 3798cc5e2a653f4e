# Model figures: open-loop UGF from the model's tone response, its error against the transistors, THD

package require Tcl 8.6
source [file join [file dirname [info script]] .. benches measure.tcl]

namespace eval compare {}

# The table "vcm frequency out_re out_im error_re error_im" that ugf_tb writes.
# Returns a dict from common mode to {frequencies re im} of A = OUT / (INP - INN).
proc compare::read_response {path} {
    set table [measure::read_table $path]
    set columns {vcm frequency out_re out_im error_re error_im}
    foreach column $columns {
        if {![dict exists $table $column]} {
            error "compare: $path: no column $column"
        }
    }
    set lists {}
    foreach column $columns {
        lappend lists $column [dict get $table $column]
    }
    set points [dict create]
    foreach {*}$lists {
        set power [expr {$error_re * $error_re + $error_im * $error_im}]
        if {!($power > 0.0)} {
            error "compare: $path: no input signal at $frequency Hz, VCM $vcm V"
        }
        dict lappend points [format %.4f $vcm] [list $frequency \
            [expr {($out_re * $error_re + $out_im * $error_im) / $power}] \
            [expr {($out_im * $error_re - $out_re * $error_im) / $power}]]
    }
    set response [dict create]
    dict for {key rows} $points {
        set rows [lsort -real -index 0 $rows]
        dict set response $key [list [lmap row $rows {lindex $row 0}] \
            [lmap row $rows {lindex $row 1}] [lmap row $rows {lindex $row 2}]]
    }
    return $response
}

# dict vcm -> unity-gain frequency (Hz)
proc compare::ugf_by_vcm {response} {
    set ugfs [dict create]
    dict for {vcm sweep} $response {
        lassign $sweep freqs re im
        if {[catch {measure::crossing_unity $freqs $re $im} ugf]} {
            error "compare: no unity crossing at VCM $vcm V: $ugf"
        }
        dict set ugfs $vcm $ugf
    }
    return $ugfs
}

# Largest |model / transistors - 1| in percent, and the common mode where it falls.
# Both dicts must hold the same common modes.
proc compare::largest_error {transistors model} {
    if {![dict size $transistors]} {
        error "compare: no transistor UGF"
    }
    if {[lsort [dict keys $transistors]] ne [lsort [dict keys $model]]} {
        error "compare: the model and the transistors were swept over different common modes"
    }
    set worst -1.0
    set where {}
    dict for {vcm reference} $transistors {
        if {!($reference > 0.0)} {
            error "compare: transistor UGF $reference Hz at VCM $vcm V"
        }
        set error [expr {abs([dict get $model $vcm] / $reference - 1.0) * 100.0}]
        if {$error > $worst} {
            set worst $error
            set where $vcm
        }
    }
    return [list $worst $where]
}

# Samples "time inp out" from thd_tb: a header, then rows.
proc compare::read_samples {path} {
    set table [measure::read_table $path]
    foreach column {time inp out} {
        if {![dict exists $table $column]} {
            error "compare: $path: no column $column"
        }
    }
    return $table
}

# Total harmonic distortion in dB of a record of whole cycles: the power of
# harmonics 2 to last against the fundamental's, each from its own DFT bin.
proc compare::thd_db {values cycles {last 10}} {
    measure::require_numbers $values thd_db
    set count [llength $values]
    if {!([string is integer -strict $cycles] && $cycles > 0)} {
        error "compare: thd_db: $cycles cycles"
    }
    if {$count < 2 * $cycles * $last + 1} {
        error "compare: thd_db: $count samples are too few for harmonic $last of $cycles cycles"
    }
    set pi [expr {acos(-1.0)}]
    set powers {}
    for {set harmonic 1} {$harmonic <= $last} {incr harmonic} {
        set real 0.0
        set imaginary 0.0
        set step [expr {2.0 * $pi * $cycles * $harmonic / $count}]
        set index 0
        foreach value $values {
            set real [expr {$real + $value * cos($step * $index)}]
            set imaginary [expr {$imaginary - $value * sin($step * $index)}]
            incr index
        }
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    set fundamental [lindex $powers 0]
    set energy 0.0
    foreach value $values {
        set energy [expr {$energy + $value * $value}]
    }
    # amplitude 2 |X1| / N against the record's RMS value
    if {!(2.0 * sqrt($fundamental) / $count > 1e-6 * sqrt($energy / $count))} {
        error "compare: thd_db: no fundamental"
    }
    set harmonics 0.0
    foreach power [lrange $powers 1 end] {
        set harmonics [expr {$harmonics + $power}]
    }
    return [expr {10.0 * log10(max($harmonics / $fundamental, 1e-30))}]
}

# Settling of a sampling kick at t_kick: the time after which OUT stays within
# tolerance of its mean over the 0.5 us before the kick, up to t_end. The mean ends
# 2 ns early, so that a sample on the kick's own edge stays out of it. On a record
# that must show the kick (require 1), one that moves OUT by less than 0.1 V is no
# kick; the model's own record may stay inside the band, which settles in 0 s.
proc compare::kick_settle {times values t_kick t_end {require 1} {tolerance 1e-3}} {
    set before [measure::mean_over $times $values [expr {$t_kick - 0.5e-6}] [expr {$t_kick - 2e-9}]]
    set largest 0.0
    foreach time $times value $values {
        if {$time >= $t_kick && $time <= $t_end} {
            set largest [expr {max($largest, abs($value - $before))}]
        }
    }
    if {$require && $largest < 0.1} {
        error [format "compare: OUT moves by %.3g V at most after %g s, no kick" $largest $t_kick]
    }
    measure::settle_time $times $values $before $tolerance $t_kick $t_end
}

# Largest |model / transistors - 1| in percent over kicks given in the same order
proc compare::kick_error {transistors model} {
    if {![llength $transistors] || [llength $transistors] != [llength $model]} {
        error "compare: [llength $transistors] transistor kicks against [llength $model] model kicks"
    }
    set worst 0.0
    foreach reference $transistors value $model {
        if {!($reference > 0.0)} {
            error "compare: transistor settling time $reference s"
        }
        set worst [expr {max($worst, abs($value / $reference - 1.0) * 100.0)}]
    }
    return $worst
}
