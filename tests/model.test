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

test miller-1.2 {a given pole leaves its own share of the phase to the delay} -body {
    set table [miller_table 3.6e-12 28e6 3e-9]
    set given [params::miller $table 1e5 5e6 28e6]
    set lower [params::miller $table 1e5 5e6 14e6]
    list [dict get $given pole_hz] [near [dict get $given delay_s] 3e-9 0.05e-9] \
        [expr {[dict get $lower delay_s] < 2e-9}]
} -result {28e6 1 1}

test miller-2.4 {a given pole of zero} -body {
    params::miller [miller_table 3.6e-12 28e6 3e-9] 1e5 5e6 0
} -returnCodes error -match glob -result {*output pole*}

test miller-2.2 {reference beyond the sweep} -body {
    params::miller [miller_table 3.6e-12 28e6 3e-9] 1e5 1e9
} -returnCodes error -match glob -result {*outside the sweep*}

# Output node: 1 / (G + j w C), on the Miller sweep's grid

proc output_table {conductance capacitance} {
    set freqs {}
    set re {}
    set im {}
    for {set point 0} {$point <= 200} {incr point} {
        set frequency [expr {1e4 * 10 ** ($point / 40.0)}]
        set susceptance [expr {2.0 * $::pi * $frequency * $capacitance}]
        set power [expr {$conductance * $conductance + $susceptance * $susceptance}]
        lappend freqs $frequency
        lappend re [expr {$conductance / $power}]
        lappend im [expr {-$susceptance / $power}]
    }
    dict create frequency $freqs z.re $re z.im $im
}

test output-1.1 {conductance and own capacitance, the load taken off} -body {
    set node [params::output_node [output_table 2.7e-3 11.25e-12] 10e-12 10e3 1e6 1e9]
    list [near [dict get $node output_s] 2.6e-3 1e-9] [near [dict get $node own_f] 1.25e-12 1e-16]
} -result {1 1}

test output-1.2 {twice the capacitance reads more than twice the own part} -body {
    set node [params::output_node [output_table 2.7e-3 22.5e-12] 10e-12 10e3 1e6 1e9]
    near [dict get $node own_f] 12.5e-12 1e-16
} -result 1

test output-2.1 {no point at the high frequency} -body {
    params::output_node [output_table 2.7e-3 11.25e-12] 10e-12 10e3 1e6 1.5e9
} -returnCodes error -match glob -result {*no point at*}

test output-2.2 {less capacitance than the load} -body {
    params::output_node [output_table 2.7e-3 9e-12] 10e-12 10e3 1e6 1e9
} -returnCodes error -match glob -result {*own capacitance*}

# Noise: a 30 nV/rtHz floor and 80 nV/rtHz of flicker at 1 kHz

proc noise_table {white flicker} {
    set freqs {}
    set densities {}
    for {set point 0} {$point <= 100} {incr point} {
        set frequency [expr {10.0 * 10 ** ($point / 20.0)}]
        lappend freqs $frequency
        lappend densities [expr {sqrt($white * $white + $flicker * $flicker * 1e3 / $frequency)}]
    }
    dict create frequency $freqs inoise_spectrum $densities
}

test noise-1.1 {white floor at 200 kHz and the flicker part at 1 kHz} -body {
    lassign [params::noise [noise_table 30e-9 80e-9] 2e5] white flicker
    list [near $white 30.53e-9 0.01e-9] [near $flicker 79.8e-9 0.1e-9]
} -result {1 1}

test noise-1.2 {a white spectrum has no flicker part} -body {
    lassign [params::noise [noise_table 30e-9 0.0] 2e5] white flicker
    list [near $white 30e-9 1e-12] $flicker
} -result {1 0.0}

test noise-2.1 {no density column} -body {
    params::noise [dict create frequency {1e3 1e4}] 2e5
} -returnCodes error -match glob -result {*no column inoise_spectrum*}

test noise-2.2 {a garbled density} -body {
    params::noise [dict create frequency {1e2 1e3 1e6} inoise_spectrum {1e-8 x 1e-8}] 2e5
} -returnCodes error -match glob -result {*not a finite number*}

# Sampling kick: 1 V, then back at 20 ns, which settles to 1 mV in 20 ns ln(1000)

proc kick_record {jump {tau 20e-9}} {
    set times {}
    set values {}
    for {set point 0} {$point <= 4000} {incr point} {
        set time [expr {$point * 1e-9}]
        lappend times $time
        if {$time < 1e-6} {
            lappend values 0.3
        } else {
            lappend values [expr {0.3 + $jump * exp(-($time - 1e-6) / $tau)}]
        }
    }
    list $times $values
}

test kick-1.1 {kick up settles in 20 ns ln(1000)} -body {
    lassign [kick_record 1.0] times values
    near [compare::kick_settle $times $values 1e-6 3e-6] [expr {20e-9 * log(1000.0)}] 1e-9
} -result 1

test kick-1.2 {kick down, twice the time constant} -body {
    lassign [kick_record -1.0 40e-9] times values
    near [compare::kick_settle $times $values 1e-6 3e-6] [expr {40e-9 * log(1000.0)}] 1e-9
} -result 1

test kick-2.1 {a 50 mV kick is no kick} -body {
    lassign [kick_record 0.05] times values
    compare::kick_settle $times $values 1e-6 3e-6
} -returnCodes error -match glob -result {*no kick*}

test kick-2.3 {a model record that stays in the band settles in 0 s} -body {
    lassign [kick_record 0.0005] times values
    compare::kick_settle $times $values 1e-6 3e-6 0
} -result 0.0

test kick-2.2 {not settled by the end} -body {
    lassign [kick_record 1.0 1e-6] times values
    compare::kick_settle $times $values 1e-6 3e-6
} -returnCodes error -match glob -result {*not settled*}

test kick-3.1 {largest error over two kicks, either order} -body {
    list [compare::kick_error {100e-9 200e-9} {110e-9 150e-9}] [compare::kick_error {200e-9 100e-9} {150e-9 110e-9}]
} -result {25.0 25.0}

test kick-3.2 {a model settling slower counts by its size} -body {
    near [compare::kick_error {100e-9} {130e-9}] 30.0 1e-9
} -result 1

test kick-3.3 {kicks missing on one side} -body {
    compare::kick_error {100e-9 200e-9} {110e-9}
} -returnCodes error -match glob -result {*model kicks*}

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

proc icarus_ugf {parameters supply {extra {}}} {
    set binary [file join $::scratch ugf_tb]
    set output [file join $::scratch model_ugf.txt]
    exec iverilog -g2012 -o $binary -P ugf_tb.PARAMETER_FILE="$parameters" -P ugf_tb.OUTPUT_FILE="$output" \
        -P ugf_tb.SUPPLY=$supply {*}$extra [file join $::root model rrbuf.sv] [file join $::root model ugf_tb.sv] 2>@1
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
        own_f 1e-12 top_v 0.01 bottom_v 0.01 supply_a 1e-4 gain_db 200 quiescent_a 1.0 white_v 0.0 \
        flicker_v 0.0] $rows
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

test icarus-1.3 {LP selects its own file: twice the Miller capacitance there halves the UGF} -body {
    set full [flat_parameters full.par 4e-12]
    set low [flat_parameters low.par 8e-12]
    set ugfs [icarus_ugf $full 3.0 [list -P ugf_tb.PARAMETER_FILE_LP="$low" -P ugf_tb.LP_MODE=1]]
    near [dict get $ugfs 1.5000] [expr {200e-6 / (2.0 * $pi * 8e-12)}] 2e4
} -result 1

test icarus-1.4 {the long window reads a UGF near 1 MHz} -body {
    set ugfs [icarus_ugf [flat_parameters slow.par 30e-12] 3.0 \
        [list -P ugf_tb.SETTLE_STEPS=4000 -P ugf_tb.WINDOW_STEPS=8000]]
    set expected [expr {200e-6 / (2.0 * $pi * 30e-12)}]
    near [dict get $ugfs 1.5000] $expected [expr {0.005 * $expected}]
} -result 1

test write-2.1 {a missing key} -body {
    params::write [file join $scratch short.par] "short" [dict create vdd 3.0] {}
} -returnCodes error -match glob -result {*needs exactly*}

test write-2.2 {a row of five} -body {
    params::write [file join $scratch row.par] "row" [dict create vdd 3 miller_f 1 pole_hz 1 delay_s 0 \
        own_f 1 top_v 0 bottom_v 0 supply_a 0 gain_db 1 quiescent_a 1 white_v 0 flicker_v 0] {{0 1 2 3 4}}
} -returnCodes error -match glob -result {*six numbers*}

test write-2.3 {a NaN scalar} -body {
    params::write [file join $scratch nan.par] "nan" [dict create vdd NaN miller_f 1 pole_hz 1 delay_s 0 \
        own_f 1 top_v 0 bottom_v 0 supply_a 0 gain_db 1 quiescent_a 1 white_v 0 flicker_v 0] {}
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
