# Measurements on ngspice wrdata tables for the rrbuf testbenches

package require Tcl 8.6
package provide rrbuf_measure 1.0

namespace eval measure {
    namespace export read_table crossing_unity phase_deg phase_margin \
        gain_margin gain_db_at settle_time mean_over worst_max worst_min figure read_text \
        read_index sweep rail_figures log_interpolate join_tables swing_limits read_values \
        read_noise_summary least_transit mirror_pole held_sweep gm_sweep signed_gain_db_at \
        grid beyond_rails first_crossing recovery_time column \
        low_power stage_limit
}

# Number checks

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # expr refuses NaN as an operand, so the catch is what rejects it.
    if {[catch {expr {abs($value) < Inf}} bounded]} {
        return 0
    }
    return $bounded
}

proc measure::require_numbers {values what} {
    if {![llength $values]} {
        error "measure: $what: empty list"
    }
    foreach value $values {
        if {![finite $value]} {
            error "measure: $what: \"$value\" is not a finite number"
        }
    }
}

# Table reading

proc measure::column_names {fields path} {
    if {[string is double -strict [lindex $fields 0]]} {
        error "measure: $path: first line is data, not a header (set wr_vecnames)"
    }
    set keys {}
    set bases {}
    set count [llength $fields]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $fields $i]
        lappend bases $name
        if {$i + 1 < $count && [lindex $fields $i+1] eq $name} {
            lappend keys $name.re $name.im
            incr i
        } else {
            lappend keys $name
        }
    }
    if {[llength [lsort -unique $bases]] != [llength $bases]} {
        error "measure: $path: a column name is repeated in the header"
    }
    return $keys
}

proc measure::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "measure: $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::read_table {path} {
    set text [read_text $path]

    set keys {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $keys]} {
            set keys [column_names $fields $path]
            continue
        }
        if {[llength $fields] != [llength $keys]} {
            error "measure: $path line $number: [llength $fields] fields where the header has [llength $keys]"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "measure: $path line $number: \"$field\" is not a finite number"
            }
        }
        lappend rows $fields
    }
    if {![llength $keys]} {
        error "measure: $path: empty file"
    }
    if {![llength $rows]} {
        error "measure: $path: header but no data"
    }

    set table [dict create]
    set index 0
    foreach key $keys {
        dict set table $key [lmap row $rows {lindex $row $index}]
        incr index
    }
    return $table
}

# One column of a table that read_table returned, by name; path names the file in the error
proc measure::column {table name path} {
    if {![dict exists $table $name]} {
        error "measure: $path has no column $name"
    }
    dict get $table $name
}

# Frequency response helpers

proc measure::require_sweep {freqs re im} {
    set count [llength $freqs]
    if {$count < 2 || [llength $re] != $count || [llength $im] != $count} {
        error "measure: need at least two points and equally long frequency, real and imaginary lists"
    }
    set previous 0.0
    foreach frequency $freqs {
        if {!($frequency > $previous)} {
            error "measure: frequencies must be positive and increasing (at $frequency)"
        }
        set previous $frequency
    }
}

proc measure::magnitudes {re im} {
    lmap real $re imaginary $im {expr {hypot($real, $imaginary)}}
}

proc measure::decibels {magnitude} {
    expr {20.0 * log10(max($magnitude, 1e-300))}
}

# Returns {index weight}, the crossing lying at the fraction weight of log f from point index to index+1.
proc measure::unity_segment {freqs magnitudes} {
    set first [lindex $magnitudes 0]
    if {$first < 1.0} {
        error "measure: |H| starts below 1 ($first at [lindex $freqs 0] Hz)"
    }
    set count [llength $magnitudes]
    for {set i 1} {$i < $count} {incr i} {
        set lower [lindex $magnitudes $i]
        if {$lower < 1.0} {
            set upper [lindex $magnitudes $i-1]
            set weight [expr {log($upper) / (log($upper) - log(max($lower, 1e-300)))}]
            return [list [expr {$i - 1}] $weight]
        }
    }
    error "measure: |H| never falls below 1 ([lindex $magnitudes end] at [lindex $freqs end] Hz)"
}

proc measure::log_between {low high weight} {
    expr {exp(log($low) + $weight * (log($high) - log($low)))}
}

# A positive spectrum at f0, interpolated in log value against log f
proc measure::log_interpolate {freqs values f0} {
    require_numbers $freqs log_interpolate
    require_numbers $values log_interpolate
    if {[llength $freqs] != [llength $values] || [llength $freqs] < 2} {
        error "measure: log_interpolate needs two equally long lists of two or more"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set low [lindex $freqs $i-1]
        set high [lindex $freqs $i]
        if {$low <= $f0 && $f0 <= $high} {
            set value_low [lindex $values $i-1]
            set value_high [lindex $values $i]
            if {!($low > 0 && $value_low > 0 && $value_high > 0)} {
                error "measure: log_interpolate needs positive frequencies and values"
            }
            set weight [expr {(log($f0) - log($low)) / (log($high) - log($low))}]
            return [log_between $value_low $value_high $weight]
        }
    }
    error "measure: $f0 Hz is outside the sweep"
}

# Frequency response figures

proc measure::crossing_unity {freqs re im} {
    require_sweep $freqs $re $im
    lassign [unity_segment $freqs [magnitudes $re $im]] index weight
    log_between [lindex $freqs $index] [lindex $freqs $index+1] $weight
}

proc measure::phase_deg {freqs re im} {
    require_sweep $freqs $re $im
    set degrees [expr {180.0 / acos(-1.0)}]
    set phases {}
    foreach real $re imaginary $im {
        set phase [expr {atan2($imaginary, $real) * $degrees}]
        if {[llength $phases]} {
            set previous [lindex $phases end]
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
    }
    return $phases
}

proc measure::phase_margin {freqs re im} {
    set phases [phase_deg $freqs $re $im]
    lassign [unity_segment $freqs [magnitudes $re $im]] index weight
    set low [lindex $phases $index]
    set high [lindex $phases $index+1]
    expr {180.0 + $low + $weight * ($high - $low)}
}

# Returns {margin_db bound}, where bound is 1 when the phase never reaches -180 deg and the margin read at the last frequency is only a lower bound.
proc measure::gain_margin {freqs re im} {
    set phases [phase_deg $freqs $re $im]
    set magnitudes [magnitudes $re $im]
    if {[lindex $phases 0] <= -180.0} {
        error "measure: phase is already [lindex $phases 0] deg at the first point"
    }
    set count [llength $phases]
    for {set i 1} {$i < $count} {incr i} {
        set high [lindex $phases $i]
        if {$high <= -180.0} {
            set low [lindex $phases $i-1]
            set weight [expr {(-180.0 - $low) / ($high - $low)}]
            set gain_low [decibels [lindex $magnitudes $i-1]]
            set gain_high [decibels [lindex $magnitudes $i]]
            return [list [expr {-($gain_low + $weight * ($gain_high - $gain_low))}] 0]
        }
    }
    list [expr {-[decibels [lindex $magnitudes end]]}] 1
}

# Gain in dB at f0 with the sign of its real part there: a gain whose low-frequency
# pole lies in the right half plane has a phase between -90 and -180 degrees, and an
# inverted gain of 119 dB prints as -119.
proc measure::signed_gain_db_at {freqs re im f0} {
    set gain [gain_db_at $freqs $re $im $f0]
    set f0 [expr {min(max($f0, [lindex $freqs 0]), [lindex $freqs end])}]
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set low [lindex $freqs $i-1]
        set high [lindex $freqs $i]
        if {$f0 <= $high} {
            set weight [expr {log($f0 / $low) / log($high / $low)}]
            set real [expr {[lindex $re $i-1] + $weight * ([lindex $re $i] - [lindex $re $i-1])}]
            return [expr {$real < 0.0 ? -$gain : $gain}]
        }
    }
}

proc measure::gain_db_at {freqs re im f0} {
    require_sweep $freqs $re $im
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {!($f0 >= 0.99 * $first && $f0 <= 1.01 * $last)} {
        error "measure: $f0 Hz lies outside the sweep $first to $last Hz"
    }
    set f0 [expr {min(max($f0, $first), $last)}]

    set count [llength $freqs]
    for {set i 1} {$i < $count} {incr i} {
        set high [lindex $freqs $i]
        if {$f0 <= $high} {
            set low [lindex $freqs $i-1]
            set weight [expr {log($f0 / $low) / log($high / $low)}]
            set gain_low [decibels [expr {hypot([lindex $re $i-1], [lindex $im $i-1])}]]
            set gain_high [decibels [expr {hypot([lindex $re $i], [lindex $im $i])}]]
            return [expr {$gain_low + $weight * ($gain_high - $gain_low)}]
        }
    }
}

# Sweep index: one line per step, "step value", steps counted from 0

proc measure::read_index {path} {
    set text [read_text $path]
    set pairs {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "measure: $path: \"$line\" is not a step and a value"
        }
        lassign $line step value
        if {![string is integer -strict $step] || $step != [llength $pairs]} {
            error "measure: $path: step \"$step\" out of order"
        }
        if {![finite $value]} {
            error "measure: $path: \"$value\" is not a finite number"
        }
        lappend pairs [list $step $value]
    }
    if {![llength $pairs]} {
        error "measure: $path: no steps"
    }
    return $pairs
}

# A swept deck writes NAME_index.txt and one table NAME_STEP.txt per step.
# Returns a list of {value table} with the step's value and its table; a sweep
# with another number of steps than expected is an error.
proc measure::sweep {folder name {expected {}}} {
    set steps {}
    foreach pair [read_index [file join $folder ${name}_index.txt]] {
        lassign $pair step value
        lappend steps [list $value [read_table [file join $folder ${name}_$step.txt]]]
    }
    if {$expected ne "" && [llength $steps] != $expected} {
        error "measure: $name: [llength $steps] steps, expected $expected"
    }
    return $steps
}

# A DC sweep's values (what, in the plural, names them in errors) must run from 0
# to stop in steps of step volts, none missing.
proc measure::grid {path values stop step what} {
    require_numbers $values "$path $what"
    set expected [expr {int(round($stop / $step)) + 1}]
    if {[llength $values] != $expected} {
        error "measure: $path: [llength $values] $what, expected $expected"
    }
    set index 0
    foreach value $values {
        if {abs($value - $index * $step) > 1e-6} {
            error "measure: $path: $value V where the sweep should be at [expr {$index * $step}] V"
        }
        incr index
    }
}

# A DC sweep with OUT held at mid-supply by a servo: its common modes must run from
# VSS to VDD in steps of step volts, and OUT (outs) must stay within 20 mV of
# mid-supply at every one, or the servo lost the operating point there.
proc measure::held_sweep {path vcms outs vdd step} {
    grid $path $vcms $vdd $step "common modes"
    foreach vcm $vcms out $outs {
        if {abs($out - $vdd / 2.0) > 20e-3} {
            error [format "measure: %s: operating point lost at VCM %.2f V, OUT at %.3f V" $path $vcm $out]
        }
    }
}

# The gm deck's DC sweep (columns vcm, held = OUT - VDD/2, gm, gmn, gmp) on the grid
# of measure::held_sweep. gm keeps its sign, so a drain current read the wrong way
# round shows as a negative gm rather than as a plausible magnitude. Returns the table.
proc measure::gm_sweep {path vdd step} {
    set table [read_table $path]
    foreach column {vcm held gm gmn gmp} {
        if {![dict exists $table $column]} {
            error "measure: $path: no column $column"
        }
    }
    set vcms [dict get $table vcm]
    held_sweep $path $vcms [lmap held [dict get $table held] {expr {$held + $vdd / 2.0}}] $vdd $step
    foreach vcm $vcms gm [dict get $table gm] {
        if {!($gm > 0.0)} {
            error "measure: $path: gm $gm S at VCM $vcm V is not positive"
        }
    }
    return $table
}

# Transient figures

proc measure::settle_time {times values reference tolerance t_start t_end} {
    set count [llength $times]
    if {[llength $values] != $count} {
        error "measure: settle_time needs equally long time and value lists"
    }
    if {[llength $reference] == 1} {
        set references [lrepeat $count $reference]
    } elseif {[llength $reference] == $count} {
        set references $reference
    } else {
        error "measure: settle_time reference must be a number or a list as long as the times"
    }
    if {!($tolerance > 0.0)} {
        error "measure: settle_time tolerance must be positive"
    }

    set first -1
    set last -1
    set outside -1
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time < $t_start || $time > $t_end} {
            continue
        }
        if {$first < 0} {
            set first $i
        }
        set last $i
        if {abs([lindex $values $i] - [lindex $references $i]) > $tolerance} {
            set outside $i
        }
    }
    if {$first < 0} {
        error "measure: no sample between $t_start and $t_end s"
    }
    if {$outside == $last} {
        error "measure: not settled within $tolerance by $t_end s"
    }
    if {$outside < 0} {
        return 0.0
    }

    # last exit from the band
    set before [expr {[lindex $values $outside] - [lindex $references $outside]}]
    set after [expr {[lindex $values $outside+1] - [lindex $references $outside+1]}]
    set edge [expr {$before > 0.0 ? $tolerance : -$tolerance}]
    set weight [expr {($before - $edge) / ($before - $after)}]
    set time_low [lindex $times $outside]
    set time_high [lindex $times $outside+1]
    expr {$time_low + $weight * ($time_high - $time_low) - $t_start}
}

# Time of the first sample from start on at or above level (rising 1) or at or below it (rising 0)
proc measure::first_crossing {times values level start rising} {
    if {[llength $values] != [llength $times]} {
        error "measure: first_crossing needs equally long time and value lists"
    }
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$rising ? $value >= $level : $value <= $level} {
            return $time
        }
    }
    set way [expr {$rising ? "above" : "below"}]
    error "measure: no sample at or $way $level after $start s"
}

# Time from start until OUT stays within 1 mV of the input and the input stage's
# larger pin current, max(ivdd, ivss), stays below limit: the wake-up and
# mode-change figure. A latched stage never gets below the limit.
proc measure::recovery_time {table start stop limit} {
    foreach column {time v(out) v(inp) ivdd ivss} {
        if {![dict exists $table $column]} {
            error "measure: recovery_time: no column $column"
        }
    }
    set times [dict get $table time]
    set stage [lmap source [dict get $table ivdd] sink [dict get $table ivss] {
        expr {max($source, $sink)}
    }]
    set follow [settle_time $times [dict get $table v(out)] [dict get $table v(inp)] 1e-3 $start $stop]
    set current [settle_time $times $stage 0.0 $limit $start $stop]
    expr {max($follow, $current)}
}

# A window reaching past the data is clipped to the first and last sample.
proc measure::mean_over {times values t0 t1} {
    set count [llength $times]
    if {[llength $values] != $count} {
        error "measure: mean_over needs equally long time and value lists"
    }
    set inside 0
    foreach time $times {
        if {$time >= $t0 && $time <= $t1} {
            incr inside
        }
    }
    if {$inside < 2} {
        error "measure: fewer than two samples between $t0 and $t1 s"
    }

    set area 0.0
    for {set i 1} {$i < $count} {incr i} {
        set time_low [lindex $times $i-1]
        set time_high [lindex $times $i]
        set start [expr {max($time_low, $t0)}]
        set stop [expr {min($time_high, $t1)}]
        if {$stop <= $start} {
            continue
        }
        set value_low [lindex $values $i-1]
        set slope [expr {([lindex $values $i] - $value_low) / ($time_high - $time_low)}]
        set at_start [expr {$value_low + $slope * ($start - $time_low)}]
        set at_stop [expr {$value_low + $slope * ($stop - $time_low)}]
        set area [expr {$area + 0.5 * ($at_start + $at_stop) * ($stop - $start)}]
    }
    set span [expr {min($t1, [lindex $times end]) - max($t0, [lindex $times 0])}]
    if {!($span > 0.0)} {
        error "measure: the samples between $t0 and $t1 s span no time"
    }
    expr {$area / $span}
}

# Largest distance of any value outside the rails, max(v - VDD, -v), at the
# sample's own supply; 0 when every value stays inside them
proc measure::beyond_rails {supplies values} {
    require_numbers $supplies beyond_rails
    require_numbers $values beyond_rails
    if {[llength $supplies] != [llength $values]} {
        error "measure: beyond_rails needs equally long supply and value lists"
    }
    set largest 0.0
    foreach supply $supplies value $values {
        set largest [expr {max($largest, $value - $supply, -$value)}]
    }
    return $largest
}

# Corner reduction

proc measure::worst_max {values} {
    require_numbers $values worst_max
    tcl::mathfunc::max {*}$values
}

proc measure::worst_min {values} {
    require_numbers $values worst_min
    tcl::mathfunc::min {*}$values
}

# The swing deck's output overdriven high for 20 us, then low: distances in V
# of the settled output from VDD and from VSS, over the last 5 us of each half
proc measure::swing_limits {table} {
    set times [dict get $table time]
    set output [dict get $table v(out)]
    set supply [mean_over $times [dict get $table v(vdd)] 15e-6 20e-6]
    set high [mean_over $times $output 15e-6 20e-6]
    set low [mean_over $times $output 35e-6 40e-6]
    list [expr {$supply - $high}] $low
}

# Largest gate-source and drain-source voltage of the devices on the rails:
# the output pair, the gate pull-offs, the class-AB pair between VGP and VGN,
# and the PD inverter, which always has the whole supply across one device.
proc measure::rail_figures {table} {
    set gate_source {}
    set drain_source {}
    foreach supply [dict get $table v(vdd)] out [dict get $table v(out)] \
            vgp [dict get $table v(xdut.vgp)] vgn [dict get $table v(xdut.vgn)] {
        lappend gate_source [expr {max($supply - $vgp, $vgn, $supply)}]
        lappend drain_source [expr {max($supply - $out, $out, $supply - $vgp, $vgn, abs($vgp - $vgn), $supply)}]
    }
    figure vgs_max_v [worst_max $gate_source]
    figure vds_max_v [worst_max $drain_source]
}

# Tables with the same columns, appended one after the other
proc measure::join_tables {tables} {
    if {![llength $tables]} {
        error "measure: join_tables: no table"
    }
    set joined [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[lsort [dict keys $table]] ne [lsort [dict keys $joined]]} {
            error "measure: join_tables: the tables have different columns"
        }
        dict for {name values} $table {
            dict lappend joined $name {*}$values
        }
    }
    return $joined
}

# Printed values

# Lines "name = value" as ngspice's print writes them: a list of {name value},
# names lower-cased and in file order. A name may hold blanks.
proc measure::read_values {path} {
    set values {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S.*?)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "measure: $path line $number: cannot read \"$line\""
        }
        if {![finite $value]} {
            error "measure: $path line $number: \"$value\" is not a finite number"
        }
        lappend values [list [string tolower $name] $value]
    }
    if {![llength $values]} {
        error "measure: $path: no values"
    }
    return $values
}

# ngspice's noise summary at one frequency, as "print all" writes the noise plot:
# a dict of frequency, inoise and onoise (the densities in V/rtHz) and devices, a
# list of {name value} with each device's total at the output. The components
# that follow a device's total ("nr1_body 1/f noise", "_flicker" even twice) are
# parts of it and are dropped.
proc measure::read_noise_summary {path} {
    set scalars [dict create]
    set names {}
    set values {}
    foreach pair [read_values $path] {
        lassign $pair name value
        if {$name in {frequency inoise_spectrum onoise_spectrum}} {
            if {[dict exists $scalars $name]} {
                error "measure: $path: $name is repeated"
            }
            dict set scalars $name $value
        } elseif {[string match onoise_?* $name]} {
            lappend names [string range $name 7 end]
            lappend values $value
        } else {
            error "measure: $path: $name is no noise vector"
        }
    }
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {![dict exists $scalars $name]} {
            error "measure: $path: no $name"
        }
    }

    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set devices {}
    set totals [dict create]
    foreach name $names value $values {
        set component 0
        foreach index [lsearch -all [split $name ""] _] {
            if {$index > 0 && [dict exists $known [string range $name 0 $index-1]]} {
                set component 1
                break
            }
        }
        if {$component} {
            continue
        }
        if {[dict exists $totals $name]} {
            error "measure: $path: the device $name is repeated"
        }
        dict set totals $name 1
        lappend devices [list $name $value]
    }
    if {![llength $devices]} {
        error "measure: $path: no device noise"
    }
    dict create frequency [dict get $scalars frequency] inoise [dict get $scalars inoise_spectrum] \
        onoise [dict get $scalars onoise_spectrum] devices $devices
}

# Device speed

# Least fT = gm / (2 pi cgg) of each device type: devices is a list of {name
# type}, values a dict from name to {gm cgg}. Returns a dict from type to fT in Hz.
proc measure::least_transit {devices values} {
    set least [dict create]
    foreach device $devices {
        lassign $device name type
        if {![dict exists $values $name]} {
            error "measure: no gm and cgg for $name"
        }
        lassign [dict get $values $name] gm cgg
        require_numbers [list $gm $cgg] "gm and cgg of $name"
        if {!($gm > 0.0 && $cgg > 0.0)} {
            error "measure: $name has gm $gm S and cgg $cgg F, which are not both positive"
        }
        set transit [expr {$gm / (2.0 * acos(-1.0) * $cgg)}]
        if {![dict exists $least $type] || $transit < [dict get $least $type]} {
            dict set least $type $transit
        }
    }
    if {![dict size $least]} {
        error "measure: least_transit: no device"
    }
    return $least
}

# Current mirror transfer from two transimpedances to one output, with the
# current into the mirror's input and then into its output: their ratio,
# normalised at the first frequency. Returns where its magnitude first falls
# 3 dB, read on dB against log f.
proc measure::mirror_pole {freqs input_re input_im output_re output_im} {
    require_sweep $freqs $input_re $input_im
    require_sweep $freqs $output_re $output_im
    set ratios {}
    foreach in_re $input_re in_im $input_im out_re $output_re out_im $output_im {
        set power [expr {$out_re * $out_re + $out_im * $out_im}]
        if {!($power > 0.0)} {
            error "measure: mirror_pole: no output transimpedance"
        }
        lappend ratios [expr {hypot($in_re, $in_im) / sqrt($power)}]
    }
    set reference [lindex $ratios 0]
    if {!($reference > 0.0)} {
        error "measure: mirror_pole: no transfer at [lindex $freqs 0] Hz"
    }
    set limit [expr {-10.0 * log10(2.0)}]
    set previous 0.0
    for {set i 1} {$i < [llength $ratios]} {incr i} {
        set gain [decibels [expr {[lindex $ratios $i] / $reference}]]
        if {$gain < $limit} {
            set weight [expr {($previous - $limit) / ($previous - $gain)}]
            return [log_between [lindex $freqs $i-1] [lindex $freqs $i] $weight]
        }
        set previous $gain
    }
    error "measure: the mirror transfer never falls 3 dB below [lindex $freqs end] Hz"
}

# Mode of a run

# 1 when the run set the deck parameter lp to 1, 0 when it set 0 or left it at the
# deck's default of full power
proc measure::low_power {bench} {
    if {![info exists ::env(SIGNOFF_LP)]} {
        return 0
    }
    set value $::env(SIGNOFF_LP)
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        error "$bench: lp is \"$value\", not 0 or 1"
    }
    expr {$value == 1 ? 1 : 0}
}

# Largest input-stage pin current of an unlatched stage, 5.5 Iref: 55 uA at full
# power (Iref 10 uA) and 13.75 uA in LP (Iref 2.5 uA)
proc measure::stage_limit {lp} {
    if {$lp ni {0 1}} {
        error "measure: stage_limit: mode \"$lp\" is not 0 or 1"
    }
    expr {$lp ? 13.75e-6 : 55e-6}
}

# Report line

proc measure::figure {name value {format %.4g}} {
    if {![finite $value]} {
        error "measure: figure $name: \"$value\" is not a finite number"
    }
    puts "$name = [format $format $value]"
}
