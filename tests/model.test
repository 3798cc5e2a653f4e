# Known-answer tests for the model bench's Tcl (model/compare.tcl, model/params.tcl) and the model's tone response

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model compare.tcl]
source [file join $root model params.tcl]

if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) rrbuf_model_[pid]]
} else {
    set scratch [file join /tmp rrbuf_model_[pid]]
}
file delete -force $scratch
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set pi [expr {acos(-1.0)}]

# Tone records

# cycles whole periods of amplitude 1, plus harmonics {order amplitude}, plus an offset
proc tone {count cycles harmonics {offset 0.0}} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2.0 * $::pi * $cycles * $index / $count}]
        set value [expr {$offset + sin($phase)}]
        foreach {order amplitude} $harmonics {
            set value [expr {$value + $amplitude * sin($order * $phase + 0.3)}]
        }
        lappend values $value
    }
    return $values
}

test thd-1.1 {pure tone} -body {
    expr {[compare::thd_db [tone 4000 4 {}] 4] < -200.0}
} -result 1

test thd-1.2 {1 % second harmonic reads -40 dB} -body {
    near [compare::thd_db [tone 4000 4 {2 0.01}] 4] -40.0 0.01
} -result 1

test thd-1.3 {2 % second harmonic reads 6 dB higher} -body {
    near [compare::thd_db [tone 4000 4 {2 0.02}] 4] -33.98 0.01
} -result 1

test thd-1.4 {harmonics add as powers, DC ignored} -body {
    near [compare::thd_db [tone 4000 4 {3 0.01 5 0.01} 1.5] 4] [expr {10.0 * log10(2e-4)}] 0.01
} -result 1

test thd-1.5 {a tone off the harmonic bins is not counted} -body {
    expr {[compare::thd_db [tone 4000 4 {1.5 0.01}] 4] < -200.0}
} -result 1

test thd-1.6 {a wrong cycle count finds no fundamental} -body {
    compare::thd_db [tone 4000 4 {2 0.01}] 2
} -returnCodes error -match glob -result {*no fundamental*}

test thd-2.1 {too few samples} -body {
    compare::thd_db [tone 50 4 {}] 4
} -returnCodes error -match glob -result {*too few*}

test thd-2.2 {non-numeric sample} -body {
    compare::thd_db [lreplace [tone 4000 4 {}] 10 10 x] 4
} -returnCodes error -match glob -result {*not a finite number*}

test thd-2.3 {zero cycles} -body {
    compare::thd_db [tone 4000 4 {}] 0
} -returnCodes error -match glob -result {*0 cycles*}

test thd-2.4 {no fundamental} -body {
    compare::thd_db [lrepeat 4000 1.0] 4
} -returnCodes error -match glob -result {*no fundamental*}

test samples-1.1 {thd_tb record} -body {
    set lines {"time inp out"}
    foreach value [tone 4000 4 {2 0.01}] {
        lappend lines "0.0 0.0 $value"
    }
    set table [compare::read_samples [write_file samples.txt [join $lines \n]]]
    near [compare::thd_db [dict get $table out] 4] -40.0 0.01
} -result 1

test samples-2.1 {record without its out column} -body {
    compare::read_samples [write_file samples_short.txt "time inp\n0 1\n"]
} -returnCodes error -match glob -result {*no column out*}

test samples-2.2 {missing record} -body {
    compare::read_samples [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no such file*}

# Tone responses as ugf_tb writes them

set header "vcm frequency out_re out_im error_re error_im"

# One line per frequency: A = gain / (1 + j f / pole) applied to an input
# of phase 0.7 rad, at common mode vcm
proc response_lines {vcm gain pole freqs} {
    set lines {}
    foreach frequency $freqs {
        set error_re [expr {0.4 * cos(0.7)}]
        set error_im [expr {0.4 * sin(0.7)}]
        set x [expr {$frequency / $pole}]
        set a_re [expr {$gain / (1.0 + $x * $x)}]
        set a_im [expr {-$gain * $x / (1.0 + $x * $x)}]
        lappend lines [format "%.4f %.6e %.9e %.9e %.9e %.9e" $vcm $frequency \
            [expr {$a_re * $error_re - $a_im * $error_im}] [expr {$a_re * $error_im + $a_im * $error_re}] \
            $error_re $error_im]
    }
    return $lines
}

set grid {}
for {set tone 2} {$tone < 25} {incr tone} {
    lappend grid [expr {$tone * 0.5e6}]
}

test response-1.1 {one pole: UGF = pole * sqrt(gain^2 - 1)} -body {
    set path [write_file one.txt [join [list $header {*}[response_lines 1.0 1000.0 5e3 $grid]] \n]]
    set ugf [dict get [compare::ugf_by_vcm [compare::read_response $path]] 1.0000]
    near $ugf [expr {5e3 * sqrt(1000.0 * 1000.0 - 1.0)}] 5e3
} -result 1

test response-1.2 {two common modes, lines shuffled} -body {
    set lines [concat [response_lines 0.5 1000.0 4e3 $grid] [response_lines 2.5 1000.0 8e3 $grid]]
    set shuffled {}
    foreach first [lrange $lines 0 20] second [lreverse [lrange $lines 21 end]] {
        lappend shuffled $second $first
    }
    set ugfs [compare::ugf_by_vcm [compare::read_response [write_file two.txt [join [list $header {*}$shuffled] \n]]]]
    list [near [dict get $ugfs 0.5000] 4e6 5e3] [near [dict get $ugfs 2.5000] 8e6 5e3]
} -result {1 1}

test response-2.1 {five fields} -body {
    compare::read_response [write_file five.txt "$header\n1.0 2e6 1 0 1\n"]
} -returnCodes error -match glob -result {*5 fields*}

test response-2.2 {NaN field} -body {
    compare::read_response [write_file nan.txt "$header\n1.0 2e6 nan 0 1 0\n"]
} -returnCodes error -match glob -result {*not a finite number*}

test response-2.3 {no input signal} -body {
    compare::read_response [write_file silent.txt "$header\n1.0 2e6 1 0 0 0\n"]
} -returnCodes error -match glob -result {*no input signal*}

test response-2.4 {header only} -body {
    compare::read_response [write_file empty.txt "$header\n"]
} -returnCodes error -match glob -result {*no data*}

test response-2.6 {another column} -body {
    compare::read_response [write_file other.txt "vcm frequency out_re out_im error_re phase\n1.0 2e6 1 0 1 0\n"]
} -returnCodes error -match glob -result {*no column error_im*}

test response-2.5 {no crossing inside the tones} -body {
    set path [write_file low.txt [join [list $header {*}[response_lines 1.0 1000.0 500.0 $grid]] \n]]
    compare::ugf_by_vcm [compare::read_response $path]
} -returnCodes error -match glob -result {*no unity crossing at VCM 1.0000*}

# Largest error

test error-1.1 {largest error, either order} -body {
    set transistors [dict create 0.5 5e6 1.0 4e6]
    set model [dict create 0.5 5.5e6 1.0 4.1e6]
    set first [compare::largest_error $transistors $model]
    set second [compare::largest_error [dict create 1.0 4e6 0.5 5e6] [dict create 1.0 4.1e6 0.5 5.5e6]]
    list [near [lindex $first 0] 10.0 1e-9] [lindex $first 1] [near [lindex $second 0] 10.0 1e-9] [lindex $second 1]
} -result {1 0.5 1 0.5}

test error-1.2 {a model below the transistors counts by its size} -body {
    set result [compare::largest_error [dict create 0.5 5e6 1.0 4e6] [dict create 0.5 5.1e6 1.0 3.6e6]]
    list [near [lindex $result 0] 10.0 1e-9] [lindex $result 1]
} -result {1 1.0}

test error-2.1 {different common modes} -body {
    compare::largest_error [dict create 0.5 5e6] [dict create 1.0 5e6]
} -returnCodes error -match glob -result {*different common modes*}

test error-2.2 {no transistor figures} -body {
    compare::largest_error {} {}
} -returnCodes error -match glob -result {*no transistor UGF*}

# Miller transimpedance: 1 / (j w C) / (1 + j f / pole) * exp(-j w delay)

proc miller_table {capacitance pole delay} {
    set freqs {}
    set re {}
    set im {}
    for {set point 0} {$point <= 160} {incr point} {
        set frequency [expr {1e4 * 10 ** ($point / 40.0)}]
        set omega [expr {2.0 * $::pi * $frequency}]
        set x [expr {$frequency / $pole}]
        set magnitude [expr {1.0 / ($omega * $capacitance * sqrt(1.0 + $x * $x))}]
        set phase [expr {-$::pi / 2.0 - atan($x) - $omega * $delay}]
        lappend freqs $frequency
        lappend re [expr {$magnitude * cos($phase)}]
        lappend im [expr {$magnitude * sin($phase)}]
    }
    dict create frequency $freqs z.re $re z.im $im
}

test miller-1.1 {capacitance, pole and delay recovered} -body {
    set result [params::miller [miller_table 3.6e-12 28e6 3e-9] 1e5 5e6]
    list [near [dict get $result miller_f] 3.6e-12 0.02e-12] [near [dict get $result pole_hz] 28e6 0.5e6] \
        [near [dict get $result delay_s] 3e-9 0.1e-9]
} -result {1 1 1}

test miller-2.1 {no roll-off above the Miller capacitance: no pole, the phase in the delay} -body {
    set result [params::miller [miller_table 3.6e-12 1e15 3e-9] 1e5 5e6]
    list [dict get $result pole_hz] [near [dict get $result delay_s] 3e-9 0.1e-9]
} -result {1e12 1}

test miller-2.3 {magnitude 2 % above the Miller line at the reference: no pole} -body {
    set table [miller_table 3.6e-12 1e15 3e-9]
    dict set table z.re [lmap f [dict get $table frequency] value [dict get $table z.re] {
        expr {$f > 1e6 ? 1.02 * $value : $value}
    }]
    dict set table z.im [lmap f [dict get $table frequency] value [dict get $table z.im] {
        expr {$f > 1e6 ? 1.02 * $value : $value}
    }]
    dict get [params::miller $table 1e5 5e6] pole_hz
} -result 1e12

test miller-2.2 {reference beyond the sweep} -body {
    params::miller [miller_table 3.6e-12 28e6 3e-9] 1e5 1e9
} -returnCodes error -match glob -result {*outside the sweep*}

# Slew and offset tables

test slew-1.1 {rise and fall both positive, in grid order} -body {
    params::slew [dict create v-sweep {0 0.05} idiff {2e-5 3e-5}] [dict create v-sweep {0 0.05} idiff {-4e-5 -5e-5}] {0 0.05}
} -result {{2e-5 4e-5} {3e-5 5e-5}}

test slew-2.1 {falling current of the wrong sign} -body {
    params::slew [dict create v-sweep {0 0.05} idiff {2e-5 3e-5}] [dict create v-sweep {0 0.05} idiff {4e-5 5e-5}] {0 0.05}
} -returnCodes error -match glob -result {*wrong sign*}

test slew-2.2 {another grid} -body {
    params::slew [dict create v-sweep {0 0.1} idiff {2e-5 3e-5}] [dict create v-sweep {0 0.1} idiff {-4e-5 -5e-5}] {0 0.05}
} -returnCodes error -match glob -result {*common mode 0.1 V*}

test offset-1.1 {interpolated inside, ends held outside} -body {
    set values [params::offset [dict create v-sweep {0.15 0.2 0.25} vos {1e-5 3e-5 -1e-5}] {0 0.175 0.2 0.225 0.4}]
    lmap value $values {format %.1e $value}
} -result {1.0e-05 2.0e-05 3.0e-05 1.0e-05 -1.0e-05}

test offset-2.1 {one point} -body {
    params::offset [dict create v-sweep {0.15} vos {1e-5}] {0 0.05}
} -returnCodes error -match glob -result {*fewer than two*}

# The corner's MIM factor reaches the Miller fit: one 1000 um2 cap_cmim at the
# PDK's bcs, typical and wcs capacitor corners (0.9, 1.0 and 1.1 times 1.5 fF/um2)

proc mim_capacitance {corner} {
    set folder [file join $::scratch mim_$corner]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "* one MIM capacitor at cap_$corner"
    puts $channel ".lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerCAP.lib] cap_$corner"
    puts $channel ".include [file join $::root tests cases mim.sp]"
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp -o deck.log >& deck.out} message]
    cd $here
    if {$status} {
        error "mim: ngspice failed at cap_$corner: $message"
    }
    dict get [params::miller [measure::read_table [file join $folder mim.txt]] 1e5 5e6] miller_f
}

test mim-1.1 {Miller fit follows the capacitor corner} -body {
    lmap corner {bcs typ wcs} expected {1.35e-12 1.50e-12 1.65e-12} {
        near [mim_capacitance $corner] $expected 0.01e-12
    }
} -result {1 1 1}

# Parameter file and the model's own tone response in Icarus: flat gm, no
# second pole or delay, so the UGF is gm / (2 pi Cm)

proc icarus_ugf {parameters supply} {
    set binary [file join $::scratch ugf_tb]
    set output [file join $::scratch model_ugf.txt]
    exec iverilog -g2012 -o $binary -P ugf_tb.PARAMETER_FILE="$parameters" -P ugf_tb.OUTPUT_FILE="$output" \
        -P ugf_tb.SUPPLY=$supply [file join $::root model rrbuf.sv] [file join $::root model ugf_tb.sv] 2>@1
    exec vvp -n $binary 2>@1
    compare::ugf_by_vcm [compare::read_response $output]
}

proc flat_parameters {name miller} {
    set rows {}
    foreach vcm {0.0 1.5 3.0} {
        lappend rows [list $vcm 60e-6 140e-6 0.0 40e-6 40e-6]
    }
    set path [file join $::scratch $name]
    params::write $path "flat test model" [dict create vdd 3.0 miller_f $miller pole_hz 1e12 delay_s 0.0 \
        top_v 0.01 bottom_v 0.01 supply_a 1e-4] $rows
    return $path
}

test icarus-1.1 {model UGF from its tone response is gm / (2 pi Cm)} -body {
    set ugfs [icarus_ugf [flat_parameters flat.par 4e-12] 3.0]
    set expected [expr {200e-6 / (2.0 * $pi * 4e-12)}]
    list [dict size $ugfs] {*}[lmap {vcm ugf} $ugfs {near $ugf $expected [expr {0.005 * $expected}]}]
} -result [list 61 {*}[lrepeat 61 1]]

test icarus-1.2 {twice the Miller capacitance halves it} -body {
    set ugfs [icarus_ugf [flat_parameters double.par 8e-12] 3.0]
    near [dict get $ugfs 1.5000] [expr {200e-6 / (2.0 * $pi * 8e-12)}] 2e4
} -result 1

test write-2.1 {a missing key} -body {
    params::write [file join $scratch short.par] "short" [dict create vdd 3.0] {}
} -returnCodes error -match glob -result {*needs exactly*}

test write-2.2 {a row of five} -body {
    params::write [file join $scratch row.par] "row" [dict create vdd 3 miller_f 1 pole_hz 1 delay_s 0 \
        top_v 0 bottom_v 0 supply_a 0] {{0 1 2 3 4}}
} -returnCodes error -match glob -result {*six numbers*}

test write-2.3 {a NaN scalar} -body {
    params::write [file join $scratch nan.par] "nan" [dict create vdd NaN miller_f 1 pole_hz 1 delay_s 0 \
        top_v 0 bottom_v 0 supply_a 0] {}
} -returnCodes error -match glob -result {*not a finite number*}

test read-2.2 {the model stops on a point with no gm} -body {
    set path [flat_parameters nogm.par 4e-12]
    set channel [open $path a]
    puts $channel "point 3.5 0 0 0 4e-5 4e-5"
    close $channel
    catch {icarus_ugf $path 3.0} message
    string match {*gm sum and slew currents must be positive*} $message
} -result 1

test read-2.1 {the model stops on a garbled parameter file} -body {
    set path [write_file garbled.par "vdd 3.0\nmiller_f\n"]
    catch {icarus_ugf $path 3.0} message
    string match {*needs one number*} $message
} -result 1

file delete -force $scratch
cleanupTests
