# Known-answer tests of the bench decks and posts, with behavioural stand-ins for the DUT

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::customMatch ::tcltest::cleanupTests \
    ::tcltest::testConstraint

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk $::env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set vdd 3.0

# Benches whose DUT cell the sign-off tool supplies by name, with that cell. The
# stand-in is added to the deck, and the other blocks in spice/ are read as they are.
set supplied {gm rrbuf_input}

# Scratch folder

if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) rrbuf_benches_[pid]]
} else {
    set scratch [file join /tmp rrbuf_benches_[pid]]
}
file delete -force $scratch
file mkdir $scratch
set runs 0

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Bench harness

# Runs benches/NAME.sp with the DUT include replaced by the stand-in, or with the
# stand-in added for a supplied DUT (its .param defaults overridden by -params),
# then benches/NAME.tcl as the sign-off tool would, and returns the figures as a
# dict. As in a sign-off run folder, the deck is run.sp and the stand-in is
# cells.spice. A post that exits non-zero raises an error. The ngspice folder is
# kept per bench, stand-in and parameters, and -tamper gets a copy of it to damage
# before the post runs. A stand-in that defines kit cells itself takes -kit 0,
# because the kit's own definitions would win over it.
proc bench {name standin args} {
    set options [dict merge {-params {} -tamper {} -kit 1} $args]
    set params [dict get $options -params]
    set tamper [dict get $options -tamper]
    set kit [dict get $options -kit]
    set key [list $name $standin $params $kit]

    if {![info exists ::simulated($key)]} {
        set folder [file join $::scratch [incr ::runs]_$name]
        file mkdir $folder

        # stand-in text with the parameters set
        set lines {}
        set found {}
        foreach line [split [read_text [file join $::cases $standin]] \n] {
            if {[regexp -nocase {^\s*\.param\s} $line]} {
                dict for {param value} $params {
                    if {[regsub -nocase "\\m$param=\\S+" $line "$param=$value" line]} {
                        dict set found $param 1
                    }
                }
            }
            lappend lines $line
        }
        dict for {param value} $params {
            if {![dict exists $found $param]} {
                error "$standin has no parameter $param"
            }
        }
        write_text [file join $folder cells.spice] [join $lines \n]\n
        set replacement ".include cells.spice"

        # deck behind the sign-off header, project includes inlined
        set deck [list "* $name bench on $standin"]
        if {$kit} {
            lappend deck \
                ".lib $::pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt" \
                ".lib $::pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ" \
                ".lib $::pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
        }
        lappend deck ".temp 27" ".param vdd=$::vdd"
        set substituted 0
        set blocks {}
        if {[dict exists $::supplied $name]} {
            lappend deck $replacement
            incr substituted
            set cell [dict get $::supplied $name]
            set blocks [lsearch -all -inline -not [glob -tails -directory $::root spice/rrbuf_*.spice] spice/$cell.spice]
        }
        foreach line [split [read_text [file join $::root benches $name.sp]] \n] {
            if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> include]} {
                lappend deck $line
            } elseif {$include in {spice/rrbuf.spice benches/split.inc benches/blocks.inc}} {
                # a deck with two DUT copies (supply) takes the one stand-in that defines both
                if {!$substituted} {
                    lappend deck $replacement
                }
                incr substituted
            } elseif {[string match benches/* $include] || $include in $blocks} {
                lappend deck [string trimright [read_text [file join $::root $include]] \n]
            } else {
                error "$name.sp includes $include, which has no stand-in"
            }
        }
        if {$substituted < 1 || $substituted > 2} {
            error "$name.sp has $substituted DUT includes, expected 1 or 2"
        }
        write_text [file join $folder run.sp] [join $deck \n]\n

        set osdi $::pdk/ihp-sg13g2/libs.tech/ngspice/osdi
        set spiceinit "set num_threads=1\n"
        foreach model {psp103 psp103_nqs r3_cmc mosvar} {
            append spiceinit "osdi '$osdi/$model.osdi'\n"
        }
        write_text [file join $folder .spiceinit] $spiceinit

        set here [pwd]
        cd $folder
        try {
            exec ngspice -b run.sp >& ngspice.log
        } trap CHILDSTATUS {} {
            set log [split [string trim [read_text ngspice.log]] \n]
            error "ngspice failed on $name with $standin: [join [lrange $log end-5 end] \n]"
        } finally {
            cd $here
        }
        set ::simulated($key) $folder
    }

    set folder $::simulated($key)
    if {[llength $tamper]} {
        set copy [file join $::scratch [incr ::runs]_$name]
        file copy $folder $copy
        set folder $copy
        {*}$tamper $folder
    }

    # post, from the project root
    set here [pwd]
    set saved [array get ::env SIGNOFF_*]
    cd $::root
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $::vdd
    try {
        set status [catch {exec tclsh benches/$name.tcl 2> [file join $folder post.err]} output details]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
        cd $here
    }
    if {$status} {
        if {[lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $details $output
        }
        set message [string trim [read_text [file join $folder post.err]]]
        error "benches/$name.tcl exited with status [lindex [dict get $details -errorcode] 2]: [lindex [split $message \n] 0]"
    }

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            if {![string is double -strict $value]} {
                error "benches/$name.tcl: $figure = $value is not a number"
            }
            dict set figures $figure $value
        }
    }
    return $figures
}

proc figure {name standin figure args} {
    dict get [bench $name $standin {*}$args] $figure
}

# Damage to a finished run

proc remove_file {file folder} {
    file delete [file join $folder $file]
}

# Index of the first data row of lines at or after time (or sweep value), and its fields
proc row_at {file lines time} {
    for {set row 1} {$row < [llength $lines]} {incr row} {
        set fields [regexp -all -inline {\S+} [lindex $lines $row]]
        if {[llength $fields] && [lindex $fields 0] >= $time} {
            return [list $row $fields]
        }
    }
    error "$file has no row at $time"
}

# The field at column of the first data row at or after time (or frequency) gets a stray letter.
proc garble {file column time folder} {
    set path [file join $folder $file]
    set lines [split [read_text $path] \n]
    lassign [row_at $file $lines $time] row fields
    lset fields $column [string range [lindex $fields $column] 0 end-1]x
    lset lines $row " [join $fields { }]"
    write_text $path [join $lines \n]
}

# Rows from time on are dropped.
proc cut_after {file time folder} {
    set path [file join $folder $file]
    set lines [split [string trim [read_text $path]] \n]
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] >= $time} {
            break
        }
        lappend kept $line
    }
    write_text $path [join $kept \n]\n
}

proc drop_last {file folder} {
    set path [file join $folder $file]
    write_text $path [join [lrange [split [string trim [read_text $path]] \n] 0 end-1] \n]\n
}

# The field at column of the first data row changes sign.
proc negate {file column folder} {
    set path [file join $folder $file]
    set lines [split [read_text $path] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    lset fields $column [expr {-[lindex $fields $column]}]
    lset lines 1 " [join $fields { }]"
    write_text $path [join $lines \n]
}

# The field at column of the first data row at or after time (or sweep value) is set to value.
proc set_field {file column time value folder} {
    set path [file join $folder $file]
    set lines [split [read_text $path] \n]
    lassign [row_at $file $lines $time] row fields
    lset fields $column $value
    lset lines $row " [join $fields { }]"
    write_text $path [join $lines \n]
}

# The first data row at or after time (or sweep value) is taken out.
proc drop_row {file time folder} {
    set path [file join $folder $file]
    set lines [split [read_text $path] \n]
    set row [lindex [row_at $file $lines $time] 0]
    write_text $path [join [lreplace $lines $row $row] \n]
}

proc rename_column {file old new folder} {
    set path [file join $folder $file]
    set lines [split [read_text $path] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set index [lsearch -exact $header $old]
    if {$index < 0} {
        error "$file has no column $old"
    }
    lset lines 0 [join [lreplace $header $index $index $new] { }]
    write_text $path [join $lines \n]
}

# The column named to gets the values of the column named from.
proc copy_column {file from to folder} {
    set path [file join $folder $file]
    set rows [lmap line [split [string trim [read_text $path]] \n] {regexp -all -inline {\S+} $line}]
    set source [lsearch -exact [lindex $rows 0] $from]
    set target [lsearch -exact [lindex $rows 0] $to]
    if {$source < 0 || $target < 0} {
        error "$file has no column $from or $to"
    }
    set lines [list " [join [lindex $rows 0] { }]"]
    foreach row [lrange $rows 1 end] {
        lset row $target [lindex $row $source]
        lappend lines " [join $row { }]"
    }
    write_text $path [join $lines \n]\n
}

# The column named is left out, header and data.
proc drop_column {file name folder} {
    set path [file join $folder $file]
    set rows [lmap line [split [string trim [read_text $path]] \n] {regexp -all -inline {\S+} $line}]
    set index [lsearch -exact [lindex $rows 0] $name]
    if {$index < 0} {
        error "$file has no column $name"
    }
    set lines [lmap row $rows {string cat " " [join [lreplace $row $index $index] " "]}]
    write_text $path [join $lines \n]\n
}

# Tolerance match

# The expected result is a list of {target tolerance} pairs, one pair per element of the actual result.
proc within {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {target tolerance} $expected value $actual {
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

proc relative {target fraction} {
    list $target [expr {abs($target) * $fraction}]
}

set degrees [expr {180.0 / acos(-1.0)}]

# largest VGS and VDS on the rails with vgp and vgn held and OUT inside the rails
proc rail_expected {params} {
    dict with params {
        set gate_source [expr {max($::vdd - $dut_gate_p, $dut_gate_n, $::vdd)}]
        set drain_source [expr {max($gate_source, abs($dut_gate_p - $dut_gate_n))}]
    }
    list $gate_source 1e-3 $drain_source 1e-3
}

# Open-loop gain and UGF

# one pole: |H| = 1 where f = pole * sqrt(A^2 - 1)
proc onepole_unity {gain pole} {
    expr {$pole * sqrt($gain * $gain - 1.0)}
}

set flat {dut_gain 1e4 dut_slope 0 dut_pole 100}
set rising [list dut_gain 1e4 dut_slope [expr {1.0 / 6.0}] dut_pole 100]
set falling [list dut_gain 1e4 dut_slope [expr {-1.0 / 6.0}] dut_pole 100]

# the stand-in's gain at VCM
proc amp_gain {params vcm} {
    expr {[dict get $params dut_gain] * (1.0 + [dict get $params dut_slope] * $vcm)}
}

# UGF at both ends of the sweep, the gain being linear in VCM
proc amp_unity {params} {
    lmap vcm [list 0.0 $::vdd] {
        onepole_unity [amp_gain $params $vcm] [dict get $params dut_pole]
    }
}

test openloop-1.1 {flat gain: a0 at mid-supply} -body {
    figure openloop standin_amp.sp a0_db -params $flat
} -match within -result [list [expr {20.0 * log10([dict get $flat dut_gain])}] 0.05]

test openloop-1.2 {flat gain: least UGF} -body {
    figure openloop standin_amp.sp ugf_min_mhz -params $flat
} -match within -result [relative [expr {[lindex [amp_unity $flat] 0] / 1e6}] 0.01]

test openloop-1.3 {flat gain: UGF ratio} -body {
    figure openloop standin_amp.sp ugf_ratio -params $flat
} -match within -result {1.0 0.01}

test openloop-1.4 {flat gain: phase margin at the rails} -body {
    figure openloop standin_amp.sp pm_rail_deg -params $flat
} -match within -result [list [expr {180.0 - $degrees * atan([lindex [amp_unity $flat] 0] / [dict get $flat dut_pole])}] 0.5]

test openloop-2.1 {gain rising with VCM: least UGF at VSS} -body {
    figure openloop standin_amp.sp ugf_min_mhz -params $rising
} -match within -result [relative [expr {[lindex [amp_unity $rising] 0] / 1e6}] 0.01]

test openloop-2.2 {gain rising with VCM: UGF ratio} -body {
    figure openloop standin_amp.sp ugf_ratio -params $rising
} -match within -result [relative [expr {[lindex [amp_unity $rising] 1] / [lindex [amp_unity $rising] 0]}] 0.01]

test openloop-2.3 {gain rising with VCM: a0 read at mid-supply} -body {
    figure openloop standin_amp.sp a0_db -params $rising
} -match within -result [list [expr {20.0 * log10([amp_gain $rising [expr {$vdd / 2.0}]])}] 0.05]

test openloop-2.4 {gain falling with VCM: least UGF at VDD} -body {
    figure openloop standin_amp.sp ugf_min_mhz -params $falling
} -match within -result [relative [expr {[lindex [amp_unity $falling] 1] / 1e6}] 0.01]

test openloop-2.5 {gain falling with VCM: UGF ratio} -body {
    figure openloop standin_amp.sp ugf_ratio -params $falling
} -match within -result [relative [expr {[lindex [amp_unity $falling] 0] / [lindex [amp_unity $falling] 1]}] 0.01]

# a gain inverted above dut_invert: a0 keeps its sign and the inverted steps are counted
test openloop-3.1 {gain inverted above 1.225 V: a0 at mid-supply reads negative} -body {
    set figures [bench openloop standin_amp.sp -params {dut_gain 1e4 dut_slope 0 dut_pole 100 dut_invert 1.225}]
    list [dict get $figures a0_db] [dict get $figures a0_inverted_steps]
} -match within -result {-80.0 0.05 36 0}

test openloop-3.2 {gain inverted above 2.525 V: a0 positive, the top ten steps counted} -body {
    set figures [bench openloop standin_amp.sp -params {dut_gain 1e4 dut_slope 0 dut_pole 100 dut_invert 2.525}]
    list [dict get $figures a0_db] [dict get $figures a0_inverted_steps]
} -match within -result {80.0 0.05 10 0}

test openloop-3.3 {no inversion} -body {
    figure openloop standin_amp.sp a0_inverted_steps -params $flat
} -result 0

# Loop gain

set twopole {dut_gain 1e4 dut_pole 100 dut_second 2e6}

# |T| = 1 solved as a quadratic in f^2
proc twopole_unity {gain pole second} {
    set a [expr {1.0 / ($pole * $pole * $second * $second)}]
    set b [expr {1.0 / ($pole * $pole) + 1.0 / ($second * $second)}]
    set c [expr {1.0 - $gain * $gain}]
    expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}
}
dict with twopole {
    set unity [twopole_unity $dut_gain $dut_pole $dut_second]
    set twopole_margin [expr {180.0 - $degrees * (atan($unity / $dut_pole) + atan($unity / $dut_second))}]
    set twopole_floor [expr {-20.0 * log10($dut_gain / hypot(1.0, 1e9 / $dut_pole) / hypot(1.0, 1e9 / $dut_second))}]
}

test loopgain-1.1 {two poles: phase margin} -body {
    figure loopgain standin_twopole.sp pm_min_deg -params $twopole
} -match within -result [list $twopole_margin 0.5]

test loopgain-1.2 {two poles: gain margin read at 1 GHz} -body {
    figure loopgain standin_twopole.sp gain_margin_db -params $twopole
} -match within -result [list $twopole_floor 0.1]

test loopgain-1.3 {two poles: every step a bound} -body {
    figure loopgain standin_twopole.sp gain_margin_bounded_steps -params $twopole
} -result [expr {int(round(($vdd - 0.3) / 0.05)) + 1}]

test loopgain-1.4 {two poles: loop UGF and its ratio} -body {
    set figures [bench loopgain standin_twopole.sp -params $twopole]
    list [dict get $figures ugf_min_mhz] [dict get $figures ugf_max_mhz] [dict get $figures ugf_ratio]
} -match within -result [list {*}[relative [expr {$unity / 1e6}] 0.005] \
    {*}[relative [expr {$unity / 1e6}] 0.005] 1.0 0.005]

set twopole_rising [dict merge $twopole [list dut_slope [expr {1.0 / 6.0}]]]
set twopole_falling [dict merge $twopole [list dut_slope [expr {-1.0 / 6.0}]]]

# loop UGF in MHz at the first and last input of the sweep, the gain being linear in the input
proc loop_unity {params} {
    dict with params {
        lmap vin [list 0.15 [expr {$::vdd - 0.15}]] {
            expr {[twopole_unity [expr {$dut_gain * (1.0 + $dut_slope * $vin)}] $dut_pole $dut_second] / 1e6}
        }
    }
}

test loopgain-2.1 {gain rising with the input: least loop UGF at the first step} -body {
    figure loopgain standin_twopole.sp ugf_min_mhz -params $twopole_rising
} -match within -result [relative [lindex [loop_unity $twopole_rising] 0] 0.005]

test loopgain-2.2 {gain rising with the input: largest loop UGF at the last step} -body {
    figure loopgain standin_twopole.sp ugf_max_mhz -params $twopole_rising
} -match within -result [relative [lindex [loop_unity $twopole_rising] 1] 0.005]

test loopgain-2.3 {gain rising with the input: loop UGF ratio} -body {
    figure loopgain standin_twopole.sp ugf_ratio -params $twopole_rising
} -match within -result [relative [expr {[lindex [loop_unity $twopole_rising] 1] / [lindex [loop_unity $twopole_rising] 0]}] 0.005]

test loopgain-3.1 {gain falling with the input: least loop UGF at the last step} -body {
    figure loopgain standin_twopole.sp ugf_min_mhz -params $twopole_falling
} -match within -result [relative [lindex [loop_unity $twopole_falling] 1] 0.005]

test loopgain-3.2 {gain falling with the input: largest loop UGF at the first step} -body {
    figure loopgain standin_twopole.sp ugf_max_mhz -params $twopole_falling
} -match within -result [relative [lindex [loop_unity $twopole_falling] 0] 0.005]

test loopgain-3.3 {gain falling with the input: loop UGF ratio} -body {
    figure loopgain standin_twopole.sp ugf_ratio -params $twopole_falling
} -match within -result [relative [expr {[lindex [loop_unity $twopole_falling] 0] / [lindex [loop_unity $twopole_falling] 1]}] 0.005]

# Step settling

set nodes {dut_dn2_base 0.25 dut_dp2_base 0.6 dut_node_gain 0.5 dut_gate_p -0.25 dut_gate_n 3.1}
set slow_fall [dict merge $nodes {dut_rise 1e-7 dut_fall 2e-7}]
set slow_rise [dict merge $nodes {dut_rise 2e-7 dut_fall 1e-7}]

# first-order settling to 1 mV after an input ramp of 10 ns
proc ramp_settle {tau size} {
    set ramp 10e-9
    set lag [expr {$size * $tau / $ramp * (1.0 - exp(-$ramp / $tau))}]
    expr {$ramp + $tau * log($lag / 1e-3)}
}

# the slower edge governs both figures
proc step_expected {params size} {
    set tau [expr {max([dict get $params dut_rise], [dict get $params dut_fall])}]
    relative [expr {[ramp_settle $tau $size] * 1e6}] 0.02
}

test step-1.1 {slow falling edge: large steps} -body {
    figure step standin_follower.sp settle_us -params $slow_fall
} -match within -result [step_expected $slow_fall [expr {$vdd - 0.4}]]

test step-1.2 {slow falling edge: 0.3 V steps} -body {
    figure step standin_follower.sp settle_small_us -params $slow_fall
} -match within -result [step_expected $slow_fall 0.3]

test step-1.3 {slow rising edge: large steps} -body {
    figure step standin_follower.sp settle_us -params $slow_rise
} -match within -result [step_expected $slow_rise [expr {$vdd - 0.4}]]

test step-1.4 {slow rising edge: 0.3 V steps} -body {
    figure step standin_follower.sp settle_small_us -params $slow_rise
} -match within -result [step_expected $slow_rise 0.3]

# dn2 and dp2 track OUT, which spans 0.2 V to VDD - 0.2 V
dict with nodes {
    set dn2_min [expr {$dut_dn2_base + $dut_node_gain * 0.2}]
    set dp2_max [expr {$dut_dp2_base + $dut_node_gain * ($vdd - 0.2)}]
}

test step-2.1 {Miller nodes} -body {
    set figures [bench step standin_follower.sp -params $slow_fall]
    list [dict get $figures dn2_min_v] [dict get $figures dp2_max_v]
} -match within -result [list $dn2_min 1e-3 $dp2_max 1e-3]

test step-2.2 {rail figures} -body {
    set figures [bench step standin_follower.sp -params $slow_fall]
    list [dict get $figures vgs_max_v] [dict get $figures vds_max_v]
} -match within -result [rail_expected $nodes]

# Output swing

set clamp {dut_top 0.05 dut_bottom 0.08 dut_gate_p -0.1 dut_gate_n 3.35}

test swing-1.1 {distance from VDD} -body {
    figure swing standin_clamp.sp top_mv -params $clamp
} -match within -result [list [expr {[dict get $clamp dut_top] * 1e3}] 1.0]

test swing-1.2 {distance from VSS} -body {
    figure swing standin_clamp.sp bottom_mv -params $clamp
} -match within -result [list [expr {[dict get $clamp dut_bottom] * 1e3}] 1.0]

test swing-1.3 {rail figures} -body {
    set figures [bench swing standin_clamp.sp -params $clamp]
    list [dict get $figures vgs_max_v] [dict get $figures vds_max_v]
} -match within -result [rail_expected $clamp]

# Offset

# a follower of loop gain A shows A/(1 + A) of the built-in offset
proc offset_expected {params} {
    set gain [dict get $params dut_gain]
    list [expr {[dict get $params dut_offset] * $gain / (1.0 + $gain) * 1e3}] 0.05
}

set positive {dut_gain 1e4 dut_offset 2.5e-3}
set negative {dut_gain 1e4 dut_offset -1.5e-3}

test offset-1.1 {positive offset} -body {
    figure offset standin_amp.sp vos_mv -params $positive
} -match within -result [offset_expected $positive]

test offset-1.2 {negative offset} -body {
    figure offset standin_amp.sp vos_mv -params $negative
} -match within -result [offset_expected $negative]

# The follower's error at input v is (VDD/2 - v + A vos)/(1 + A), because the
# stand-in's output sits at mid-supply plus its open-loop drive.
proc error_mv {gain offset input} {
    expr {(0.5 * $::vdd - $input + $gain * $offset) / (1.0 + $gain) * 1e3}
}

proc offsets_expected {params} {
    dict with params {
        set middle [error_mv $dut_gain $dut_offset [expr {0.5 * $::vdd}]]
        set low [error_mv $dut_gain $dut_offset_low 0.3]
        set high [error_mv $dut_gain $dut_offset_high [expr {$::vdd - 0.3}]]
    }
    list $middle 0.005 $low 0.005 $high 0.005 [expr {$low - $high}] 0.005
}

proc offset_figures {params} {
    set figures [bench offset standin_amp.sp -params $params]
    lmap name {vos_mv vos_low_mv vos_high_mv step_mv} {dict get $figures $name}
}

set falling_offset {dut_gain 1e5 dut_offset 0.4e-3 dut_offset_low 1.3e-3 dut_offset_high -0.6e-3}
set rising_offset {dut_gain 1e5 dut_offset -0.2e-3 dut_offset_low -0.9e-3 dut_offset_high 1.7e-3}

test offset-2.1 {P pair and N pair offsets, low above high} -body {
    offset_figures $falling_offset
} -match within -result [offsets_expected $falling_offset]

test offset-2.2 {P pair and N pair offsets, high above low} -body {
    offset_figures $rising_offset
} -match within -result [offsets_expected $rising_offset]

# Supply current

set supply {dut_ipd 1e-6 dut_ibias_pd 0.3 dut_gate_p 0.5 dut_gate_n 0.5}

# each share at mid-supply, in the order bias, input, summing, class-AB, output
proc supply_shares {params} {
    set defaults {dut_bias 25e-6 dut_input 10e-6 dut_source 50e-6 dut_replica 10e-6
        dut_stack 10e-6 dut_mop_low 60e-6 dut_mop_high 100e-6}
    dict with defaults {}
    dict with params {}
    list $dut_bias $dut_input [expr {2.0 * $dut_source + $dut_replica}] [expr {2.0 * $dut_stack}] \
        [expr {0.5 * ($dut_mop_low + $dut_mop_high)}]
}

proc supply_expected {params} {
    set expected {}
    foreach share [supply_shares $params] {
        lappend expected {*}[relative [expr {$share * 1e6}] 0.001]
    }
    return $expected
}

test supply-1.1 {quiescent current} -body {
    figure supply standin_supply.sp idd_ua -params $supply
} -match within -result [relative [expr {[tcl::mathop::+ {*}[supply_shares $supply]] * 1e6}] 0.001]

test supply-1.2 {power-down current} -body {
    figure supply standin_supply.sp ipd_ua -params $supply
} -match within -result [relative [expr {[dict get $supply dut_ipd] * 1e6}] 0.02]

# 5 uA through the 1 Ohm hold adds 5 uV
test supply-1.3 {IBIAS in power-down} -body {
    figure supply standin_supply.sp ibias_pd_v -params $supply
} -match within -result [list [dict get $supply dut_ibias_pd] 1e-3]

test supply-1.4 {rail figures} -body {
    set figures [bench supply standin_supply.sp -params $supply]
    list [dict get $figures vgs_max_v] [dict get $figures vds_max_v]
} -match within -result [rail_expected $supply]

# Shares by block

set supply_names {idd_bias_ua idd_input_ua idd_summing_ua idd_class_ab_ua idd_output_ua}

# no two shares alike, so one read in the place of another is seen
set unequal [dict merge $supply {dut_bias 7e-6 dut_input 13e-6 dut_source 40e-6 dut_replica 6e-6
    dut_stack 11e-6 dut_mop_low 30e-6 dut_mop_high 120e-6}]

test supply-2.1 {shares} -body {
    set figures [bench supply standin_supply.sp -params $supply]
    lmap name $supply_names {dict get $figures $name}
} -match within -result [supply_expected $supply]

test supply-2.2 {unequal shares} -body {
    set figures [bench supply standin_supply.sp -params $unequal]
    lmap name $supply_names {dict get $figures $name}
} -match within -result [supply_expected $unequal]

test supply-2.3 {current in the summing stage that no probe reads} -body {
    bench supply standin_supply.sp -params [dict merge $supply {dut_stray 5e-6}]
} -returnCodes error -match glob -result {*exited with status*add up to 245.000 uA, idd is 250.000 uA}

# ngspice writes no table when a let names a device it lacks
test supply-2.4 {a probed device renamed} -body {
    bench supply standin_supply.sp -params [dict merge $supply {dut_renamed 1}]
} -returnCodes error -match glob -result {*exited with status*supply.txt: no such file}

test supply-2.5 {a share read twice} -body {
    bench supply standin_supply.sp -params $supply -tamper {copy_column supply.txt idd_bias idd_input}
} -returnCodes error -match glob -result {*exited with status*add up to 260.000 uA, idd is 245.000 uA}

test supply-2.6 {a share with a garbled field} -body {
    bench supply standin_supply.sp -params $supply -tamper {garble supply.txt 9 45e-6}
} -returnCodes error -match glob -result {*exited with status*is not a finite number}

test supply-2.7 {a share missing from the table} -body {
    bench supply standin_supply.sp -params $supply -tamper {drop_column supply.txt idd_class_ab}
} -returnCodes error -match glob -result {*exited with status*no column idd_class_ab}

# Output pair and input pairs over the common mode

# The PMOS is least at VSS and both devices at mid common mode in the first set,
# the NMOS at VDD and at mid in the second. DN1 and DP2 are farther from their
# tails in the first, DN2 and DP1 in the second.
set pmos_least [dict merge $supply {dut_mop_low 40e-6 dut_mop_high 100e-6 dut_mon_low 90e-6
    dut_mon_high 60e-6 dut_dn1 0.3 dut_dn2 0.4 dut_dp1 0.25 dut_dp2 0.2}]
set nmos_least [dict merge $supply {dut_mop_low 100e-6 dut_mop_high 70e-6 dut_mon_low 80e-6
    dut_mon_high 30e-6 dut_dn1 0.45 dut_dn2 0.35 dut_dp1 0.15 dut_dp2 0.3}]

# least current of either device, then the lesser at mid common mode, in uA
proc out_expected {params} {
    dict with params {
        set least [expr {min($dut_mop_low, $dut_mop_high, $dut_mon_low, $dut_mon_high) * 1e6}]
        set middle [expr {min($dut_mop_low + $dut_mop_high, $dut_mon_low + $dut_mon_high) * 0.5e6}]
    }
    list $least 0.01 $middle 0.01
}

# TN at VSS and TP at VDD at the far rail
proc vds_expected {params} {
    dict with params {
        list [expr {$::vdd - min($dut_dn1, $dut_dn2)}] 1e-3 [expr {$::vdd - min($dut_dp1, $dut_dp2)}] 1e-3
    }
}

test supply-3.1 {output PMOS least} -body {
    set figures [bench supply standin_supply.sp -params $pmos_least]
    list [dict get $figures out_min_ua] [dict get $figures out_mid_ua]
} -match within -result [out_expected $pmos_least]

test supply-3.2 {output NMOS least} -body {
    set figures [bench supply standin_supply.sp -params $nmos_least]
    list [dict get $figures out_min_ua] [dict get $figures out_mid_ua]
} -match within -result [out_expected $nmos_least]

test supply-3.3 {pair VDS, DN1 and DP2 farthest} -body {
    set figures [bench supply standin_supply.sp -params $pmos_least]
    list [dict get $figures pair_vds_n_v] [dict get $figures pair_vds_p_v]
} -match within -result [vds_expected $pmos_least]

test supply-3.4 {pair VDS, DN2 and DP1 farthest} -body {
    set figures [bench supply standin_supply.sp -params $nmos_least]
    list [dict get $figures pair_vds_n_v] [dict get $figures pair_vds_p_v]
} -match within -result [vds_expected $nmos_least]

test supply-3.5 {sweep table missing} -body {
    bench supply standin_supply.sp -params $pmos_least -tamper {remove_file supply_dc.txt}
} -returnCodes error -match glob -result {*exited with status*supply_dc.txt: no such file}

test supply-3.6 {sweep with a garbled output current} -body {
    bench supply standin_supply.sp -params $pmos_least -tamper {garble supply_dc.txt 1 1.0}
} -returnCodes error -match glob -result {*exited with status*is not a finite number}

test supply-3.7 {sweep short of VDD} -body {
    bench supply standin_supply.sp -params $pmos_least -tamper {drop_last supply_dc.txt}
} -returnCodes error -match glob -result {*exited with status*300 common modes, expected 301}

test supply-3.8 {OUT lost at the first point of the sweep} -body {
    bench supply standin_supply.sp -params $pmos_least -tamper {negate supply_dc.txt 9}
} -returnCodes error -match glob -result {*exited with status*operating point lost at VCM 0.00 V, OUT at -1.500 V}

test supply-3.9 {sweep without a tail voltage} -body {
    bench supply standin_supply.sp -params $pmos_least -tamper {drop_column supply_dc.txt v(xblocks.xinput.tp)}
} -returnCodes error -match glob -result {*exited with status*no column v(xblocks.xinput.tp)}

# Noise

# The stand-in's chain carries no current, so every resistor in it adds its
# thermal noise to OUT unchanged. The rest group holds three resistors of dut_rest.
set boltzmann 1.380649e-23
set kelvin [expr {27.0 + 273.15}]
set noise_groups {pairs dut_pair sources dut_source mirror dut_mirror degeneration dut_degeneration rest dut_rest}
set pair_heavy {dut_pair 40k dut_source 10k dut_degeneration 2.5k dut_mirror 20k dut_rest 5k}
set mirror_heavy {dut_pair 2.5k dut_source 20k dut_degeneration 5k dut_mirror 40k dut_rest 10k}

proc thermal_nv {ohms} {
    expr {sqrt(4.0 * $::boltzmann * $::kelvin * $ohms) * 1e9}
}

proc ohms {value} {
    expr {[string map {k e3} $value]}
}

# the five group figures, then the total
proc noise_expected {params} {
    set expected {}
    set sum 0.0
    foreach {group param} $::noise_groups {
        set resistance [ohms [dict get $params $param]]
        if {$group eq "rest"} {
            set resistance [expr {3.0 * $resistance}]
        }
        lappend expected {*}[relative [thermal_nv $resistance] 0.01]
        set sum [expr {$sum + $resistance}]
    }
    lappend expected {*}[relative [thermal_nv $sum] 0.01]
}

proc noise_figures {params args} {
    set figures [bench noise standin_noise.sp -kit 0 -params $params {*}$args]
    lmap name {pairs sources mirror degeneration rest 1k} {dict get $figures vn_${name}_nv}
}

test noise-1.1 {groups and total, pairs the largest} -body {
    noise_figures $pair_heavy
} -match within -result [noise_expected $pair_heavy]

test noise-1.2 {groups and total, the mirror the largest} -body {
    noise_figures $mirror_heavy
} -match within -result [noise_expected $mirror_heavy]

# A device's value in the summary, times factor
proc scale_noise {device factor folder} {
    set path [file join $folder noise_devices.txt]
    set lines {}
    set found 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && $name eq "onoise_$device"} {
            set line "$name = [expr {$value * $factor}]"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "noise_devices.txt has $found lines for $device"
    }
    write_text $path [join $lines \n]
}

# The cell netlist with one text replaced
proc edit_cells {old new folder} {
    set path [file join $folder cells.spice]
    set text [read_text $path]
    if {[string first $old $text] < 0} {
        error "cells.spice has no \"$old\""
    }
    write_text $path [string map [list $old $new] $text]
}

proc garble_line {file pattern folder} {
    set path [file join $folder $file]
    set lines [split [read_text $path] \n]
    set index [lsearch -glob $lines $pattern]
    if {$index < 0} {
        error "$file has no line $pattern"
    }
    lset lines $index [string map {" = " " : "} [lindex $lines $index]]
    write_text $path [join $lines \n]
}

test noise-2.1 {device summary missing} -body {
    noise_figures $pair_heavy -tamper {remove_file noise_devices.txt}
} -returnCodes error -match glob -result {*exited with status*noise_devices.txt: no such file}

test noise-2.2 {device summary with a garbled line} -body {
    noise_figures $pair_heavy -tamper {garble_line noise_devices.txt onoise_r.xdut.xsum.xrs1.rbody*}
} -returnCodes error -match glob -result {*exited with status*cannot read*}

test noise-2.3 {cell netlist missing} -body {
    noise_figures $pair_heavy -tamper {remove_file cells.spice}
} -returnCodes error -match glob -result {*exited with status*cells.spice: no such file}

test noise-2.4 {deck missing} -body {
    noise_figures $pair_heavy -tamper {remove_file run.sp}
} -returnCodes error -match glob -result {*exited with status*run.sp: no such file}

test noise-2.5 {mirror device on the cascode bias: no mirror group} -body {
    noise_figures $pair_heavy -tamper {edit_cells "XMB1 DP1 VBN" "XMB1 DP1 VCN"}
} -returnCodes error -match glob -result {*exited with status*no device found for the group mirror}

test noise-2.6 {a device's share doubled: the groups no longer add up} -body {
    noise_figures $pair_heavy -tamper {scale_noise r.xdut.xsum.xms1.rchannel 2.0}
} -returnCodes error -match glob -result {*exited with status*add up*}

test noise-2.7 {a device the netlist lacks} -body {
    noise_figures $pair_heavy -tamper {edit_cells "Rlink DN2" "Rjoin DN2"}
} -returnCodes error -match glob -result {*exited with status*no instance rlink in rrbuf_sum}

# Input-stage current

set source_peak {dut_idle 10e-6 dut_source 40e-6 dut_sink 30e-6}
set sink_peak {dut_idle 10e-6 dut_source 30e-6 dut_sink 40e-6}

proc istage_expected {params} {
    dict with params {
        relative [expr {($dut_idle + max($dut_source, $dut_sink)) * 1e6}] 0.01
    }
}

test istage-1.1 {VDDI peak at VSS} -body {
    figure istage standin_split.sp istage_max_ua -params $source_peak
} -match within -result [istage_expected $source_peak]

test istage-1.2 {VSSI peak at VDD} -body {
    figure istage standin_split.sp istage_max_ua -params $sink_peak
} -match within -result [istage_expected $sink_peak]

test istage-1.3 {DC sweep alone} -body {
    figure istage standin_split.sp istage_dc_max_ua -params $sink_peak
} -match within -result [istage_expected $sink_peak]

# Input-stage transconductance

# N pair only near VDD, P pair only near VSS, so a sign swapped between the two
# terms reads negative at one end
set n_strong {dut_gm_n 150e-6 dut_gm_p 100e-6}
set p_strong {dut_gm_n 60e-6 dut_gm_p 180e-6}

# gm_n x^2 + gm_p (1 - x)^2 is least at x = gm_p / (gm_n + gm_p), on the 10 mV grid
# for both sets, and largest at the rail of the stronger pair
proc gm_expected {params} {
    dict with params {
        set least [expr {$dut_gm_n * $dut_gm_p / ($dut_gm_n + $dut_gm_p) * 1e6}]
        set most [expr {max($dut_gm_n, $dut_gm_p) * 1e6}]
    }
    list $least $most [expr {$most / $least}]
}

test gm-1.1 {N pair stronger: least gm inside the range} -body {
    figure gm standin_gm.sp gm_min_us -params $n_strong
} -match within -result [relative [lindex [gm_expected $n_strong] 0] 0.005]

test gm-1.2 {N pair stronger: largest gm at VDD} -body {
    figure gm standin_gm.sp gm_max_us -params $n_strong
} -match within -result [relative [lindex [gm_expected $n_strong] 1] 0.005]

test gm-1.3 {N pair stronger: gm ratio} -body {
    figure gm standin_gm.sp gm_ratio -params $n_strong
} -match within -result [relative [lindex [gm_expected $n_strong] 2] 0.005]

test gm-2.1 {P pair stronger: least gm inside the range} -body {
    figure gm standin_gm.sp gm_min_us -params $p_strong
} -match within -result [relative [lindex [gm_expected $p_strong] 0] 0.005]

test gm-2.2 {P pair stronger: largest gm at VSS} -body {
    figure gm standin_gm.sp gm_max_us -params $p_strong
} -match within -result [relative [lindex [gm_expected $p_strong] 1] 0.005]

test gm-2.3 {P pair stronger: gm ratio} -body {
    figure gm standin_gm.sp gm_ratio -params $p_strong
} -match within -result [relative [lindex [gm_expected $p_strong] 2] 0.005]

# rows at VSS, at the least gm (VCM = 1.2 V) and at VDD
test gm-3.1 {table for the model} -body {
    bench gm standin_gm.sp -params $n_strong
    set table [measure::read_table [file join $::simulated([list gm standin_gm.sp $n_strong 1]) gm_vcm.txt]]
    set vcms [dict get $table vcm]
    set rows [list [llength $vcms]]
    foreach vcm {0.0 1.2 3.0} {
        lappend rows [expr {[lindex [dict get $table gm] [lsearch -exact -real $vcms $vcm]] * 1e6}]
    }
    set rows
} -match within -result {301 0 100.0 0.5 60.0 0.3 150.0 0.75}

test gm-4.1 {sweep table missing} -body {
    bench gm standin_gm.sp -params $n_strong -tamper {remove_file gm.txt}
} -returnCodes error -match glob -result {*exited with status*no such file}

test gm-4.2 {sweep table with a garbled gm} -body {
    bench gm standin_gm.sp -params $n_strong -tamper {garble gm.txt 3 1.5}
} -returnCodes error -match glob -result {*exited with status*is not a finite number}

test gm-4.3 {sweep short of VDD} -body {
    bench gm standin_gm.sp -params $n_strong -tamper {drop_last gm.txt}
} -returnCodes error -match glob -result {*exited with status*300 common modes, expected 301}

test gm-4.4 {gm read negative} -body {
    bench gm standin_gm.sp -params $n_strong -tamper {negate gm.txt 3}
} -returnCodes error -match glob -result {*exited with status*is not positive}

test gm-4.5 {OUT off mid-supply at one step} -body {
    bench gm standin_gm.sp -params $n_strong -tamper {set_field gm.txt 2 1.5 0.025}
} -returnCodes error -match glob -result {*exited with status*operating point lost at VCM 1.50 V, OUT at 1.525 V}

test gm-4.6 {a step missing inside the sweep} -body {
    bench gm standin_gm.sp -params $n_strong -tamper {drop_row gm.txt 1.5}
} -returnCodes error -match glob -result {*exited with status*300 common modes, expected 301}

test gm-4.7 {no gmn column} -body {
    bench gm standin_gm.sp -params $n_strong -tamper {rename_column gm.txt gmn gmx}
} -returnCodes error -match glob -result {*exited with status*no column gmn}

# Start-up

set wake {dut_tau 0.5e-6 dut_follow_pd 0 dut_source 0 dut_sink 30e-6 dut_leak 0.5e-6 dut_pulldown 10e6
    dut_gate_p -0.3 dut_gate_n 3.2}

# After the ramp (VDD at 99 % at 10.9 us, ramp end at 11 us) the state lags the
# input by slope * tau. After PD release, 5 ns into its edge, it starts from 0.
proc wake_expected {params} {
    set tau [dict get $params dut_tau]
    set input [expr {$::vdd - 0.2}]
    set lag [expr {$input / 10e-6 * $tau}]
    set after_ramp [expr {0.1e-6 + $tau * log($lag / 1e-3)}]
    set after_pd [expr {5e-9 + $tau * log($input / 1e-3)}]
    relative [expr {max($after_ramp, $after_pd) * 1e6}] 0.03
}

test startup-1.1 {wake-up time} -body {
    figure startup standin_wake.sp wake_us -params $wake
} -match within -result [wake_expected $wake]

# the 10 kOhm load to mid-supply against the stand-in's pull-down
test startup-1.2 {floating OUT in power-down} -body {
    figure startup standin_wake.sp pd_out_mv -params $wake
} -match within -result [list [expr {$vdd / 2.0 * 10e3 / ([dict get $wake dut_pulldown] + 10e3) * 1e3}] 0.05]

test startup-1.3 {rail figures led by vgp to vgn} -body {
    set figures [bench startup standin_wake.sp -params $wake]
    list [dict get $figures vgs_max_v] [dict get $figures vds_max_v]
} -match within -result [rail_expected $wake]

test startup-1.4 {power-down current} -body {
    figure startup standin_wake.sp pd_idd_ua -params $wake
} -match within -result [relative [expr {[dict get $wake dut_leak] * 1e6}] 0.02]

test startup-2.1 {OUT still following in power-down} -body {
    bench startup standin_wake.sp -params [dict merge $wake {dut_follow_pd 1 dut_sink 0}]
} -returnCodes error -match glob -result {*exited with status*off mid-supply*}

test startup-2.2 {VSSI current above 5.5 Iref} -body {
    bench startup standin_wake.sp -params [dict merge $wake {dut_sink 60e-6}]
} -returnCodes error -match glob -result {*exited with status*not settled*}

test startup-2.3 {VDDI current above 5.5 Iref} -body {
    bench startup standin_wake.sp -params [dict merge $wake {dut_source 60e-6 dut_sink 0}]
} -returnCodes error -match glob -result {*exited with status*not settled*}

test startup-2.4 {power-down current above 1 uA} -body {
    bench startup standin_wake.sp -params [dict merge $wake {dut_leak 5e-6}]
} -returnCodes error -match glob -result {*exited with status*drawn in power-down*}

# Mode change

set modes {dut_tau_full 0.3e-6 dut_tau_lp 0.8e-6 dut_tilt 0.5 dut_kick 0.1e-12 dut_offset 0
    dut_source 0 dut_sink 30e-6 dut_sink_lp 0 dut_surge_source 0 dut_surge_sink 0
    dut_gate_p -0.3 dut_gate_n 3.2}

# An LP edge kicks the state by VDD k/(1 pF + k), which then decays with the mode's
# time constant, tilted with the input, to the band: 1 mV for OUT, or where the
# surge of the stage current falls under 55 uA. Inputs 0.2 V, VDD/2 and VDD - 0.2 V.
proc change_expected {params mode {band 1e-3}} {
    dict with params {
        set kick [expr {$::vdd * $dut_kick / (1e-12 + $dut_kick)}]
        set tau [expr {$mode eq "lp" ? $dut_tau_lp : $dut_tau_full}]
        set tilts [lmap input [list 0.2 [expr {$::vdd / 2.0}] [expr {$::vdd - 0.2}]] {
            expr {1.0 + $dut_tilt * ($input / $::vdd - 0.5)}
        }]
    }
    set worst [tcl::mathfunc::max {*}$tilts]
    relative [expr {$tau * $worst * log($kick / $band) * 1e6}] 0.03
}

proc changes {params} {
    set figures [bench modes standin_modes.sp -params $params]
    list [dict get $figures change_us] [dict get $figures to_lp_us] [dict get $figures to_full_us]
}

test modes-1.1 {LP slower, worst at the highest input} -body {
    changes $modes
} -match within -result [concat [change_expected $modes lp] [change_expected $modes lp] \
    [change_expected $modes full]]

test modes-1.2 {full power slower, worst at the lowest input} -body {
    changes [dict merge $modes {dut_tau_full 0.8e-6 dut_tau_lp 0.3e-6 dut_tilt -0.5}]
} -match within -result [apply {{params} {
    concat [change_expected $params full] [change_expected $params lp] [change_expected $params full]
}} [dict merge $modes {dut_tau_full 0.8e-6 dut_tau_lp 0.3e-6 dut_tilt -0.5}]]

test modes-1.3 {rail figures led by vgp to vgn} -body {
    set figures [bench modes standin_modes.sp -params $modes]
    list [dict get $figures vgs_max_v] [dict get $figures vds_max_v]
} -match within -result [rail_expected $modes]

# a surge of 0.25 S on 30 uA crosses 55 uA at 0.1 mV, later than OUT
test modes-1.4 {VSSI current settling after OUT} -body {
    figure modes standin_modes.sp change_us -params [dict merge $modes {dut_surge_sink 0.25}]
} -match within -result [change_expected $modes lp [expr {25e-6 / 0.25}]]

test modes-1.5 {VDDI current settling after OUT} -body {
    figure modes standin_modes.sp change_us -params [dict merge $modes {dut_sink 0 dut_surge_source 0.25}]
} -match within -result [change_expected $modes lp [expr {55e-6 / 0.25}]]

test modes-2.1 {stage latched in LP} -body {
    bench modes standin_modes.sp -params [dict merge $modes {dut_sink_lp 60e-6}]
} -returnCodes error -match glob -result {*exited with status*input gain*not settled*}

test modes-2.2 {OUT off the input before LP rises} -body {
    bench modes standin_modes.sp -params [dict merge $modes {dut_offset 5e-3}]
} -returnCodes error -match glob -result {*exited with status*before LP rises}

test modes-2.3 {table missing} -body {
    bench modes standin_modes.sp -params $modes -tamper {remove_file modes_1.txt}
} -returnCodes error -match glob -result {*exited with status*no such file}

test modes-2.4 {index missing} -body {
    bench modes standin_modes.sp -params $modes -tamper {remove_file modes_index.txt}
} -returnCodes error -match glob -result {*exited with status*no such file}

test modes-2.5 {garbled OUT after LP rises} -body {
    bench modes standin_modes.sp -params $modes -tamper {garble modes_2.txt 3 6e-6}
} -returnCodes error -match glob -result {*exited with status*is not a finite number}

test modes-2.6 {LP never rising} -body {
    bench modes standin_modes.sp -params $modes -tamper {copy_column modes_0.txt v(out) v(lp)}
} -returnCodes error -match glob -result {*exited with status*input gain*no sample at or above*}

test modes-2.7 {table cut short after LP falls} -body {
    bench modes standin_modes.sp -params $modes -tamper {cut_after modes_2.txt 35e-6}
} -returnCodes error -match glob -result {*exited with status*the table ends*after LP falls}

test modes-2.8 {no stage current column} -body {
    bench modes standin_modes.sp -params $modes -tamper {drop_column modes_1.txt ivss}
} -returnCodes error -match glob -result {*exited with status*no column ivss}

# Missing and damaged data

test damage-1.1 {offset table missing} -body {
    bench offset standin_amp.sp -params $positive -tamper {remove_file offset.txt}
} -returnCodes error -match glob -result {*exited with status*no such file}

test damage-1.2 {offset table with a garbled error field} -body {
    bench offset standin_amp.sp -params $positive -tamper {garble offset.txt 1 19e-6}
} -returnCodes error -match glob -result {*exited with status*is not a finite number}

test damage-1.6 {offset table with a garbled error field at the low input} -body {
    bench offset standin_amp.sp -params $falling_offset -tamper {garble offset.txt 1 29e-6}
} -returnCodes error -match glob -result {*exited with status*is not a finite number}

test damage-1.7 {offset table with a garbled error field at the high input} -body {
    bench offset standin_amp.sp -params $falling_offset -tamper {garble offset.txt 1 39e-6}
} -returnCodes error -match glob -result {*exited with status*is not a finite number}

test damage-1.8 {offset table cut short inside the high input's window} -body {
    bench offset standin_amp.sp -params $falling_offset -tamper {cut_after offset.txt 39e-6}
} -returnCodes error -match glob -result {*exited with status*before 40 us}

test damage-1.9 {offset table cut short before the high input} -body {
    bench offset standin_amp.sp -params $falling_offset -tamper {cut_after offset.txt 30e-6}
} -returnCodes error -match glob -result {*exited with status*before 40 us}

test damage-1.3 {openloop step table missing} -body {
    bench openloop standin_amp.sp -params $flat -tamper {remove_file openloop_12.txt}
} -returnCodes error -match glob -result {*exited with status*no such file}

test damage-1.4 {openloop step table with a garbled imaginary part} -body {
    bench openloop standin_amp.sp -params $flat -tamper {garble openloop_12.txt 2 1e4}
} -returnCodes error -match glob -result {*exited with status*is not a finite number}

test damage-1.5 {openloop index missing} -body {
    bench openloop standin_amp.sp -params $flat -tamper {remove_file openloop_index.txt}
} -returnCodes error -match glob -result {*exited with status*no such file}

file delete -force $scratch
cleanupTests
