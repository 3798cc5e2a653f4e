# Known-answer tests for benches/measure.tcl

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::customMatch ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

# Scratch folder

if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) rrbuf_measure_[pid]]
} else {
    set scratch [file join /tmp rrbuf_measure_[pid]]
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

# ngspice runs

# Every deck runs in its own folder because wrdata writes next to the working directory.
proc simulate {deck data} {
    set folder [file join $::scratch [file rootname $deck]]
    set path [file join $folder $data]
    if {![file exists $path]} {
        file mkdir $folder
        file copy -force [file join $::cases $deck] $folder
        set spiceinit [open [file join $folder .spiceinit] w]
        puts $spiceinit "set num_threads=1"
        close $spiceinit
        set here [pwd]
        cd $folder
        try {
            exec ngspice -b $deck >& ngspice.log
        } finally {
            cd $here
        }
    }
    return [measure::read_table $path]
}

proc sweep {deck data vector} {
    set table [simulate $deck $data]
    list [dict get $table frequency] [dict get $table $vector.re] [dict get $table $vector.im]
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

# Analytic answers

set degrees [expr {180.0 / acos(-1.0)}]

# two poles: A0 = 1000, 1 kHz, 1 MHz
set a0 1000.0
set pole1 1e3
set pole2 1e6
set a [expr {1.0 / ($pole1 * $pole1 * $pole2 * $pole2)}]
set b [expr {1.0 / ($pole1 * $pole1) + 1.0 / ($pole2 * $pole2)}]
set c [expr {1.0 - $a0 * $a0}]
set twopole_unity [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
set twopole_margin [expr {180.0 - $degrees * (atan($twopole_unity / $pole1) + atan($twopole_unity / $pole2))}]

# three poles: A0 = 1000, 1 kHz, 1 MHz, 10 MHz
set poles {1e3 1e6 1e7}
proc threepole_phase {frequency} {
    set phase 0.0
    foreach pole $::poles {
        set phase [expr {$phase - atan($frequency / $pole)}]
    }
    return $phase
}
set low 1e3
set high 1e9
for {set i 0} {$i < 200} {incr i} {
    set middle [expr {sqrt($low * $high)}]
    if {[threepole_phase $middle] > -acos(-1.0)} {
        set low $middle
    } else {
        set high $middle
    }
}
set threepole_180 [expr {sqrt($low * $high)}]
set threepole_magnitude $a0
foreach pole $poles {
    set threepole_magnitude [expr {$threepole_magnitude / hypot(1.0, $threepole_180 / $pole)}]
}
set threepole_margin [expr {-20.0 * log10($threepole_magnitude)}]
set threepole_last_phase [expr {$degrees * [threepole_phase 1e9]}]

# first-order steps: tau = 1 us, 1 V up, then 0.75 V down, settled to 1 mV
set tau 1e-6
set rising_settle [expr {$tau * log(1.0 / 1e-3)}]
set falling_settle [expr {$tau * log(0.75 / 1e-3)}]
set rising_mean [expr {1.0 - $tau / 14e-6 * (1.0 - exp(-14.0))}]

# Table reading

test read-1.1 {hand-written table keys, complex column split} -body {
    dict keys [measure::read_table [file join $cases tiny.dat]]
} -result {frequency h.re h.im v(out)}

test read-1.2 {hand-written table values, blank line skipped} -body {
    set table [measure::read_table [file join $cases tiny.dat]]
    lmap key {frequency h.re h.im v(out)} {
        lmap value [dict get $table $key] {expr {double($value)}}
    }
} -result {{1.0 10.0 100.0} {2.0 1.5 0.1} {-1.0 -2.5 -3.0} {0.5 0.25 -0.125}}

test read-1.3 {ngspice AC table} -body {
    set table [simulate onepole.sp onepole_ac.dat]
    list [dict keys $table] [llength [dict get $table h.im]]
} -result {{frequency h.re h.im} 161}

test read-1.4 {ngspice transient table} -body {
    set table [simulate step.sp step_tran.dat]
    list [dict keys $table] [expr {[lindex [dict get $table time] end] == 30e-6}]
} -result {{time v(out) v(in)} 1}

test read-2.1 {missing file} -body {
    measure::read_table [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no such file}

test read-2.2 {empty file} -body {
    measure::read_table [write_file empty.dat "\n  \n"]
} -returnCodes error -match glob -result {*empty file}

test read-2.3 {header only} -body {
    measure::read_table [write_file header.dat " time v(out)\n"]
} -returnCodes error -match glob -result {*header but no data}

test read-2.4 {non-numeric field} -body {
    measure::read_table [write_file garbled.dat " time v(out)\n 0 1.0\n 1e-9 1.0x\n"]
} -returnCodes error -match glob -result {*line 3: "1.0x" is not a finite number}

test read-2.5 {short row} -body {
    measure::read_table [write_file short.dat " time v(out)\n 0 1.0\n 1e-9\n"]
} -returnCodes error -match glob -result {*line 3: 1 fields where the header has 2}

test read-2.6 {long row} -body {
    measure::read_table [write_file long.dat " frequency h h\n 1 0.5 0.1 0.2\n"]
} -returnCodes error -match glob -result {*line 2: 4 fields where the header has 3}

test read-2.7 {NaN field} -body {
    measure::read_table [write_file nan.dat " time v(out)\n 0 1.0\n 1e-9 -nan\n"]
} -returnCodes error -match glob -result {*"-nan" is not a finite number}

test read-2.8 {infinite field} -body {
    measure::read_table [write_file inf.dat " time v(out)\n 0 inf\n"]
} -returnCodes error -match glob -result {*"inf" is not a finite number}

test read-2.9 {data without a header} -body {
    measure::read_table [write_file bare.dat " 0 1.0\n 1e-9 1.0\n"]
} -returnCodes error -match glob -result {*not a header*}

test read-2.10 {name repeated apart} -body {
    measure::read_table [write_file repeated.dat " time v(out) v(in) v(out)\n 0 1 2 3\n"]
} -returnCodes error -match glob -result {*repeated*}

# Unity crossing

test unity-1.1 {one-pole crossing at 1 MHz} -body {
    measure::crossing_unity {*}[sweep onepole.sp onepole_ac.dat h]
} -match within -result {1e6 1e4}

test unity-1.2 {two-pole crossing} -body {
    measure::crossing_unity {*}[sweep twopole.sp twopole_ac.dat t]
} -match within -result [list $twopole_unity [expr {0.01 * $twopole_unity}]]

test unity-1.3 {interpolation in log |H| against log f} -body {
    measure::crossing_unity {1 10 100} {100 10 0.1} {0 0 0}
} -match within -result [list [expr {sqrt(1000.0)}] 1e-9]

test unity-2.1 {|H| starting below 1} -body {
    measure::crossing_unity {1 10 100} {0.5 0.2 0.1} {0 0 0}
} -returnCodes error -match glob -result {*starts below 1*}

test unity-2.2 {|H| never falling below 1} -body {
    measure::crossing_unity {1 10 100} {10 5 2} {0 -1 -1}
} -returnCodes error -match glob -result {*never falls below 1*}

# Gain at a frequency

test gain-1.1 {one-pole DC gain} -body {
    measure::gain_db_at {*}[sweep onepole.sp onepole_ac.dat h] 1.0
} -match within -result {80.0 0.05}

test gain-1.2 {one-pole gain between sweep points} -body {
    measure::gain_db_at {*}[sweep onepole.sp onepole_ac.dat h] 300.0
} -match within -result {70.0 0.05}

test gain-1.3 {just past the sweep end is accepted} -body {
    measure::gain_db_at {*}[sweep onepole.sp onepole_ac.dat h] 1.005e8
} -match within -result {-40.0 0.05}

test gain-2.1 {far above the sweep} -body {
    measure::gain_db_at {*}[sweep onepole.sp onepole_ac.dat h] 2e8
} -returnCodes error -match glob -result {*outside the sweep*}

test gain-2.2 {far below the sweep} -body {
    measure::gain_db_at {*}[sweep onepole.sp onepole_ac.dat h] 0.5
} -returnCodes error -match glob -result {*outside the sweep*}

# Phase

test phase-1.1 {unwrapping through the negative real axis} -body {
    set angles {0.0 -120.0 -240.0 -360.0 -400.0}
    set radians [expr {acos(-1.0) / 180.0}]
    set re [lmap angle $angles {expr {cos($angle * $radians)}}]
    set im [lmap angle $angles {expr {sin($angle * $radians)}}]
    measure::phase_deg {1 2 3 4 5} $re $im
} -match within -result {0.0 1e-9 -120.0 1e-9 -240.0 1e-9 -360.0 1e-9 -400.0 1e-9}

test phase-1.2 {one-pole phase at the pole} -body {
    lassign [sweep onepole.sp onepole_ac.dat h] freqs re im
    lindex [measure::phase_deg $freqs $re $im] [lsearch -exact -real $freqs 100.0]
} -match within -result {-45.0 0.05}

test phase-1.3 {three-pole phase past -180 deg} -body {
    lindex [measure::phase_deg {*}[sweep threepole.sp threepole_ac.dat t]] end
} -match within -result [list $threepole_last_phase 0.1]

test phase-1.4 {three-pole phase has no jumps} -body {
    set phases [measure::phase_deg {*}[sweep threepole.sp threepole_ac.dat t]]
    set largest 0.0
    foreach previous [lrange $phases 0 end-1] phase [lrange $phases 1 end] {
        set largest [expr {max($largest, abs($phase - $previous))}]
    }
    expr {$largest < 10.0}
} -result 1

# Phase margin

test margin-1.1 {two-pole phase margin} -body {
    measure::phase_margin {*}[sweep twopole.sp twopole_ac.dat t]
} -match within -result [list $twopole_margin 0.5]

test margin-1.2 {one-pole phase margin} -body {
    measure::phase_margin {*}[sweep onepole.sp onepole_ac.dat h]
} -match within -result [list [expr {180.0 - $degrees * atan(1e4)}] 0.5]

test margin-2.1 {phase margin without a crossing} -body {
    measure::phase_margin {1 10 100} {10 5 2} {0 -1 -1}
} -returnCodes error -match glob -result {*never falls below 1*}

# Gain margin

test gainmargin-1.1 {three-pole gain margin} -body {
    measure::gain_margin {*}[sweep threepole.sp threepole_ac.dat t]
} -match within -result [list $threepole_margin 0.1 0 0]

test gainmargin-1.2 {one-pole phase never reaches -180 deg} -body {
    measure::gain_margin {*}[sweep onepole.sp onepole_ac.dat h]
} -match within -result {40.0 0.05 1 0}

test gainmargin-1.3 {two-pole phase only approaches -180 deg} -body {
    lindex [measure::gain_margin {*}[sweep twopole.sp twopole_ac.dat t]] 1
} -result 1

# Settling

test settle-1.1 {rising edge to 1 mV} -body {
    set table [simulate step.sp step_tran.dat]
    measure::settle_time [dict get $table time] [dict get $table v(out)] 1.0 1e-3 1e-6 15e-6
} -match within -result [list $rising_settle [expr {0.02 * $rising_settle}]]

test settle-1.2 {falling edge to 1 mV} -body {
    set table [simulate step.sp step_tran.dat]
    measure::settle_time [dict get $table time] [dict get $table v(out)] 0.25 1e-3 15e-6 30e-6
} -match within -result [list $falling_settle [expr {0.02 * $falling_settle}]]

test settle-1.3 {falling edge against the input waveform} -body {
    set table [simulate step.sp step_tran.dat]
    measure::settle_time [dict get $table time] [dict get $table v(out)] [dict get $table v(in)] 1e-3 15e-6 30e-6
} -match within -result [list $falling_settle [expr {0.02 * $falling_settle}]]

test settle-1.4 {inside the band from the start} -body {
    set table [simulate step.sp step_tran.dat]
    measure::settle_time [dict get $table time] [dict get $table v(out)] 1.0 1e-3 12e-6 15e-6
} -result 0.0

test settle-1.5 {last exit interpolated on the lower edge} -body {
    measure::settle_time {0 1 2 3 4} {0 2 0.5 1.05 1.0} 1.0 0.1 0 4
} -match within -result [list [expr {2.0 + 0.4 / 0.55}] 1e-9]

test settle-1.6 {last exit interpolated on the upper edge} -body {
    measure::settle_time {0 1 2 3 4} {2 0 1.5 0.95 1.0} 1.0 0.1 1 4
} -match within -result [list [expr {1.0 + 0.4 / 0.55}] 1e-9]

test settle-2.1 {never settled} -body {
    set table [simulate step.sp step_tran.dat]
    measure::settle_time [dict get $table time] [dict get $table v(out)] 1.0 1e-3 1e-6 4e-6
} -returnCodes error -match glob -result {*not settled*}

test settle-2.2 {no sample in the window} -body {
    set table [simulate step.sp step_tran.dat]
    measure::settle_time [dict get $table time] [dict get $table v(out)] 1.0 1e-3 40e-6 50e-6
} -returnCodes error -match glob -result {*no sample*}

test settle-2.3 {reference of the wrong length} -body {
    measure::settle_time {0 1 2} {0 1 1} {1 1} 0.1 0 2
} -returnCodes error -match glob -result {*reference*}

# Edges and recovery

test crossing-1.1 {first sample at or above a level} -body {
    measure::first_crossing {0 1 2 3 4 5} {0 1 3 3 1 0} 2.0 0 1
} -result 2

test crossing-1.2 {first sample at or below a level after a start} -body {
    measure::first_crossing {0 1 2 3 4 5} {0 1 3 3 1 0} 2.0 2 0
} -result 4

test crossing-1.3 {samples before the start are passed over} -body {
    measure::first_crossing {0 1 2 3 4 5} {3 3 0 0 3 3} 2.0 1.5 1
} -result 4

test crossing-2.1 {never reaching the level} -body {
    measure::first_crossing {0 1 2} {0 1 1.5} 2.0 0 1
} -returnCodes error -match glob -result {*no sample at or above 2.0*}

# OUT within 1 mV from 3 s, the larger pin current below 55 uA from 4.5 s
set recovery {
    time {0 1 2 3 4 5 6}
    v(out) {1.0 1.1 1.01 1.0 1.0 1.0 1.0}
    v(inp) {1.0 1.0 1.0 1.0 1.0 1.0 1.0}
    ivdd {0 0 0 0 0 0 0}
    ivss {10e-6 10e-6 10e-6 10e-6 100e-6 10e-6 10e-6}
}

test recovery-1.1 {the later of OUT and the stage current} -body {
    measure::recovery_time $recovery 0 6 55e-6
} -match within -result [list [expr {4.0 + 45.0 / 90.0}] 1e-9]

test recovery-1.2 {OUT alone once the current stays low} -body {
    measure::recovery_time [dict replace $recovery ivss {10e-6 10e-6 10e-6 10e-6 50e-6 10e-6 10e-6}] 0 6 55e-6
} -match within -result [list [expr {2.0 + 9.0 / 10.0}] 1e-9]

test recovery-1.3 {current on VDDI} -body {
    measure::recovery_time [dict merge $recovery {ivdd {0 0 0 0 100e-6 0 0} ivss {0 0 0 0 0 0 0}}] 0 6 55e-6
} -match within -result [list [expr {4.0 + 45.0 / 100.0}] 1e-9]

test recovery-2.1 {no VSSI current column} -body {
    measure::recovery_time [dict remove $recovery ivss] 0 6 55e-6
} -returnCodes error -match glob -result {*no column ivss}

test recovery-2.2 {stage latched to the end} -body {
    measure::recovery_time [dict replace $recovery ivss {10e-6 10e-6 10e-6 10e-6 10e-6 10e-6 60e-6}] 0 6 55e-6
} -returnCodes error -match glob -result {*not settled*}

# Mean

test mean-1.1 {whole trapezoid} -body {
    measure::mean_over {0 1 2 3 4} {0 2 2 0 0} 0 4
} -match within -result {1.0 1e-12}

test mean-1.2 {window ending inside segments} -body {
    measure::mean_over {0 1 2 3 4} {0 2 2 0 0} 0.5 2.5
} -match within -result {1.75 1e-12}

test mean-1.3 {first-order rise} -body {
    set table [simulate step.sp step_tran.dat]
    measure::mean_over [dict get $table time] [dict get $table v(out)] 1e-6 15e-6
} -match within -result [list $rising_mean 1e-3]

test mean-2.1 {no sample in the window} -body {
    measure::mean_over {0 1 2 3 4} {0 2 2 0 0} 0.2 0.8
} -returnCodes error -match glob -result {*fewer than two samples*}

test mean-2.2 {one sample in the window} -body {
    measure::mean_over {0 1 2 3 4} {0 2 2 0 0} 0.5 1.5
} -returnCodes error -match glob -result {*fewer than two samples*}

# Swing: 2.99 V for 20 us, then 20 mV, on a 3.0 V supply

test swing-1.1 {distances from each rail, not swapped} -body {
    set times {}
    set outputs {}
    for {set step 0} {$step <= 400} {incr step} {
        lappend times [expr {$step * 0.1e-6}]
        lappend outputs [expr {$step <= 200 ? 2.99 : 0.02}]
    }
    set table [dict create time $times v(out) $outputs v(vdd) [lrepeat 401 3.0]]
    lmap value [measure::swing_limits $table] {format %.4f $value}
} -result {0.0100 0.0200}

test swing-2.1 {no supply column} -body {
    measure::swing_limits [dict create time {0 1} v(out) {0 0}]
} -returnCodes error -match glob -result {*v(vdd)*}

# DC sweep grid and rail excursions

test grid-1.1 {0 to 0.3 V in 0.1 V steps} -body {
    measure::grid sweep.txt {0.0 0.1 0.2 0.3} 0.3 0.1 points
} -result {}

test grid-2.1 {a point missing inside} -body {
    measure::grid sweep.txt {0.0 0.1 0.3} 0.3 0.1 points
} -returnCodes error -match glob -result {*sweep.txt: 3 points, expected 4}

test grid-2.2 {sweep run the other way} -body {
    measure::grid sweep.txt {0.3 0.2 0.1 0.0} 0.3 0.1 points
} -returnCodes error -match glob -result {*0.3 V where the sweep should be at 0.0 V}

test grid-2.3 {garbled point} -body {
    measure::grid sweep.txt {0.0 0.1x 0.2 0.3} 0.3 0.1 points
} -returnCodes error -match glob -result {*"0.1x" is not a finite number}

test rails-1.1 {above VDD, then below VSS by more} -body {
    measure::beyond_rails {3.0 3.0 3.0 3.0} {1.5 3.05 -0.08 0.2}
} -match within -result {0.08 1e-12}

test rails-1.2 {below VSS, then above VDD by more} -body {
    measure::beyond_rails {3.0 3.0 3.0 3.0} {1.5 -0.05 3.12 0.2}
} -match within -result {0.12 1e-12}

test rails-1.3 {read against each sample's own supply} -body {
    measure::beyond_rails {2.5 3.6} {2.6 3.55}
} -match within -result {0.1 1e-12}

test rails-1.4 {inside the rails: zero, not the distance to the nearer one} -body {
    measure::beyond_rails {3.0 3.0} {0.3 2.7}
} -result 0.0

test rails-2.1 {lists of unequal length} -body {
    measure::beyond_rails {3.0 3.0} {1.0}
} -returnCodes error -match glob -result {*equally long*}

test rails-2.2 {garbled value} -body {
    measure::beyond_rails {3.0 3.0} {1.0 x}
} -returnCodes error -match glob -result {*"x" is not a finite number}

test rails-2.3 {no values} -body {
    measure::beyond_rails {} {}
} -returnCodes error -match glob -result {*empty list}

# Corner reduction

test worst-1.1 {maximum, either order} -body {
    list [measure::worst_max {3 -1.5 7.25 2}] [measure::worst_max {2 7.25 -1.5 3}]
} -result {7.25 7.25}

test worst-1.2 {minimum, either order} -body {
    list [measure::worst_min {3 -1.5 7.25 2}] [measure::worst_min {2 7.25 -1.5 3}]
} -result {-1.5 -1.5}

test worst-2.1 {empty list} -body {
    measure::worst_max {}
} -returnCodes error -match glob -result {*empty list}

test worst-2.2 {non-number} -body {
    measure::worst_min {1.0 fast 2.0}
} -returnCodes error -match glob -result {*"fast" is not a finite number}

test worst-2.3 {NaN} -body {
    measure::worst_max {1.0 nan}
} -returnCodes error -match glob -result {*"nan" is not a finite number}

# Figures

test figure-1.1 {default format} -body {
    measure::figure ugf 1234567.0
} -output "ugf = 1.235e+06\n"

test figure-1.2 {given format} -body {
    measure::figure phase_margin 52.3 %.2f
} -output "phase_margin = 52.30\n"

test figure-2.1 {NaN refused} -body {
    measure::figure ugf NaN
} -returnCodes error -match glob -result {*not a finite number}

test figure-2.2 {infinity refused} -body {
    measure::figure gain_margin -inf
} -returnCodes error -match glob -result {*not a finite number}

# Sweep index, spectra and joined tables

test index-1.1 {steps and values} -body {
    measure::read_index [write_file index_good.txt "0 0.0\n1 0.05\n2 0.1\n"]
} -result {{0 0.0} {1 0.05} {2 0.1}}

test index-2.1 {step out of order} -body {
    measure::read_index [write_file index_order.txt "0 0.0\n2 0.05\n"]
} -returnCodes error -match glob -result {*out of order}

test index-2.2 {garbled value} -body {
    measure::read_index [write_file index_garbled.txt "0 0.0\n1 0.0x5\n"]
} -returnCodes error -match glob -result {*not a finite number}

test index-2.3 {empty} -body {
    measure::read_index [write_file index_empty.txt ""]
} -returnCodes error -match glob -result {*no steps}

test index-2.4 {missing} -body {
    measure::read_index [file join $scratch no_index.txt]
} -returnCodes error -match glob -result {*no such file}

test sweep-1.1 {steps read in order} -body {
    write_file sweep_index.txt "0 0.0\n1 0.5\n"
    write_file sweep_0.txt " frequency h h\n 1.0 2.0 0.0\n"
    write_file sweep_1.txt " frequency h h\n 1.0 3.0 0.0\n"
    set steps [measure::sweep $scratch sweep 2]
    list [lindex $steps 0 0] [dict get [lindex $steps 1 1] h.re]
} -result {0.0 3.0}

test sweep-2.1 {fewer steps than expected} -body {
    measure::sweep $scratch sweep 3
} -returnCodes error -match glob -result {*2 steps, expected 3}

test sweep-2.2 {a step's table missing} -body {
    write_file gap_index.txt "0 0.0\n1 0.5\n"
    write_file gap_0.txt " frequency h h\n 1.0 2.0 0.0\n"
    measure::sweep $scratch gap 2
} -returnCodes error -match glob -result {*gap_1.txt: no such file}

test spectrum-1.1 {1/f density read between two decades} -body {
    format %.6f [measure::log_interpolate {100 10000} {10.0 0.1} 1000]
} -result 1.000000

test spectrum-1.2 {rising density, other order of the same points} -body {
    format %.6f [measure::log_interpolate {100 10000} {0.1 10.0} 1000]
} -result 1.000000

test spectrum-2.1 {outside the sweep} -body {
    measure::log_interpolate {100 10000} {10.0 0.1} 20000
} -returnCodes error -match glob -result {*outside the sweep}

test join-1.1 {appended in order} -body {
    dict get [measure::join_tables [list {a {1 2} b {3 4}} {a {5} b {6}}]] a
} -result {1 2 5}

test join-2.1 {different columns} -body {
    measure::join_tables [list {a {1} b {2}} {a {3}}]
} -returnCodes error -match glob -result {*different columns}

# Printed values and the noise summary

test values-1.1 {names with blanks and brackets, in file order} -body {
    measure::read_values [write_file values_good.txt \
        "@n.xdut.xinput.x8.nsg13_hv_nmos\[gm\] = 2.5e-05\nonoise_n.x.nr1_body 1/f noise = 1.1e-08\n"]
} -result {{{@n.xdut.xinput.x8.nsg13_hv_nmos[gm]} 2.5e-05} {{onoise_n.x.nr1_body 1/f noise} 1.1e-08}}

test values-2.1 {garbled line} -body {
    measure::read_values [write_file values_garbled.txt "gm = 2.5e-05\ncgg 7e-14\n"]
} -returnCodes error -match glob -result {*line 2: cannot read "cgg 7e-14"}

test values-2.2 {not a number} -body {
    measure::read_values [write_file values_nan.txt "gm = nan\n"]
} -returnCodes error -match glob -result {*line 1: "nan" is not a finite number}

test values-2.3 {empty} -body {
    measure::read_values [write_file values_empty.txt "\n"]
} -returnCodes error -match glob -result {*no values}

set summary_path [file join $cases noise_summary.txt]

test summary-1.1 {device totals only: components, and _flicker twice, dropped} -body {
    dict get [measure::read_noise_summary $summary_path] devices
} -result {{n.xdut.xinput.x43.nsg13_hv_pmos 3.0000000000e-08} {n.xdut.xsum.xrb1.nr1 4.0000000000e-08} {n.xmb1.nsg13_hv_pmos 1.2000000000e-08} {rl 9.0000000000e-09}}

test summary-1.2 {frequency and both densities} -body {
    set summary [measure::read_noise_summary $summary_path]
    lmap key {frequency inoise onoise} {dict get $summary $key}
} -result {1.0000000000e+03 1.6150023313e-07 1.6149680712e-07}

proc summary_with {old new} {
    set text [measure::read_text $::summary_path]
    if {[string first $old $text] < 0} {
        error "noise_summary.txt has no \"$old\""
    }
    write_file summary_edited.txt [string map [list $old $new] $text]
}

test summary-2.1 {no output density} -body {
    measure::read_noise_summary [summary_with "onoise_spectrum = 1.6149680712e-07\n" ""]
} -returnCodes error -match glob -result {*no onoise_spectrum}

test summary-2.2 {a device total twice} -body {
    measure::read_noise_summary [summary_with "onoise_rl = 9.0000000000e-09\n" \
        "onoise_rl = 9.0000000000e-09\nonoise_rl = 9.0000000000e-09\n"]
} -returnCodes error -match glob -result {*the device rl is repeated}

test summary-2.3 {the integrated noise plot instead} -body {
    measure::read_noise_summary [summary_with "inoise_spectrum" "inoise_total"]
} -returnCodes error -match glob -result {*inoise_total is no noise vector}

test summary-2.4 {a garbled component} -body {
    measure::read_noise_summary [summary_with "nr1_body thermal noise = " "nr1_body thermal noise "]
} -returnCodes error -match glob -result {*line 9: cannot read*}

test summary-2.5 {missing} -body {
    measure::read_noise_summary [file join $scratch no_summary.txt]
} -returnCodes error -match glob -result {*no such file}

# Pair fT: gm for a given fT with cgg = 100 fF

proc pair_values {args} {
    set values [dict create]
    foreach {name megahertz} $args {
        dict set values $name [list [expr {2.0 * acos(-1.0) * 100e-15 * $megahertz * 1e6}] 100e-15]
    }
    return $values
}

proc transit_mhz {devices values} {
    set least [measure::least_transit $devices $values]
    lmap type [lsort [dict keys $least]] {expr {[dict get $least $type] / 1e6}}
}

test transit-1.1 {fT from gm and cgg} -body {
    transit_mhz {{x8 n}} [pair_values x8 50.0]
} -match within -result {50.0 1e-9}

test transit-1.2 {least of each type, slower device first} -body {
    transit_mhz {{x8 n} {x10 n} {x43 p} {x51 p}} [pair_values x8 40.0 x10 80.0 x43 30.0 x51 60.0]
} -match within -result {40.0 1e-9 30.0 1e-9}

test transit-1.3 {least of each type, slower device last} -body {
    transit_mhz {{x8 n} {x10 n} {x43 p} {x51 p}} [pair_values x8 80.0 x10 40.0 x43 60.0 x51 30.0]
} -match within -result {40.0 1e-9 30.0 1e-9}

test transit-2.1 {cgg of the wrong sign} -body {
    measure::least_transit {{x8 n}} {x8 {2e-5 -7e-14}}
} -returnCodes error -match glob -result {*x8 has gm 2e-5 S and cgg -7e-14 F*}

test transit-2.2 {gm of the wrong sign} -body {
    measure::least_transit {{x8 n}} {x8 {-2e-5 7e-14}}
} -returnCodes error -match glob -result {*not both positive}

test transit-2.3 {a device not probed} -body {
    measure::least_transit {{x8 n} {x10 n}} [pair_values x8 50.0]
} -returnCodes error -match glob -result {*no gm and cgg for x10}

test transit-2.4 {no device} -body {
    measure::least_transit {} {}
} -returnCodes error -match glob -result {*no device}

# Mirror pole: the output transimpedance an integrator into 1 pF, the input one
# the same through -1 / (1 + jf/pole), 40 points a decade from 10 kHz to 1 GHz

proc mirror_sweep {pole {corner 0}} {
    set pi [expr {acos(-1.0)}]
    array set lists {f {} in_re {} in_im {} out_re {} out_im {}}
    for {set i 0} {$i <= 200} {incr i} {
        set frequency [expr {1e4 * 10.0 ** ($i / 40.0)}]
        # output: 1 / (j 2 pi f C), or with corner a one-pole stage 1e6 / (1 + jf/corner)
        if {$corner > 0} {
            set x [expr {$frequency / $corner}]
            set out_re [expr {1e6 / (1.0 + $x * $x)}]
            set out_im [expr {-1e6 * $x / (1.0 + $x * $x)}]
        } else {
            set out_re 0.0
            set out_im [expr {-1.0 / (2.0 * $pi * $frequency * 1e-12)}]
        }
        # input: output times -1 / (1 + jy)
        set y [expr {$frequency / $pole}]
        set h_re [expr {-1.0 / (1.0 + $y * $y)}]
        set h_im [expr {$y / (1.0 + $y * $y)}]
        lappend lists(f) $frequency
        lappend lists(in_re) [expr {$out_re * $h_re - $out_im * $h_im}]
        lappend lists(in_im) [expr {$out_re * $h_im + $out_im * $h_re}]
        lappend lists(out_re) $out_re
        lappend lists(out_im) $out_im
    }
    list $lists(f) $lists(in_re) $lists(in_im) $lists(out_re) $lists(out_im)
}

test mirror-1.1 {one pole at 10 MHz} -body {
    expr {[measure::mirror_pole {*}[mirror_sweep 10e6]] / 1e6}
} -match within -result {10.0 0.1}

test mirror-1.2 {one pole at 20 MHz reads twice as high} -body {
    expr {[measure::mirror_pole {*}[mirror_sweep 20e6]] / 1e6}
} -match within -result {20.0 0.2}

test mirror-1.3 {output transimpedance of another shape} -body {
    expr {[measure::mirror_pole {*}[mirror_sweep 10e6 1e3]] / 1e6}
} -match within -result {10.0 0.1}

test mirror-2.1 {input and output swapped: the ratio rises} -body {
    lassign [mirror_sweep 10e6] freqs in_re in_im out_re out_im
    measure::mirror_pole $freqs $out_re $out_im $in_re $in_im
} -returnCodes error -match glob -result {*never falls 3 dB*}

test mirror-2.2 {pole beyond the sweep} -body {
    measure::mirror_pole {*}[mirror_sweep 1e11]
} -returnCodes error -match glob -result {*never falls 3 dB*}

test mirror-2.3 {no output transimpedance} -body {
    lassign [mirror_sweep 10e6] freqs in_re in_im out_re out_im
    measure::mirror_pole $freqs $in_re $in_im [lrepeat 201 0.0] [lrepeat 201 0.0]
} -returnCodes error -match glob -result {*no output transimpedance}

test mirror-2.4 {frequencies out of order} -body {
    measure::mirror_pole {1 3 2} {1 1 1} {0 0 0} {1 1 1} {0 0 0}
} -returnCodes error -match glob -result {*positive and increasing*}


# Mode of a run and its stage limit

proc low_power_with {value} {
    set saved [array get ::env SIGNOFF_LP]
    array unset ::env SIGNOFF_LP
    if {$value ne "unset"} {
        set ::env(SIGNOFF_LP) $value
    }
    try {
        measure::low_power bench
    } finally {
        array unset ::env SIGNOFF_LP
        array set ::env $saved
    }
}

test lowpower-1.1 {no lp: full power} -body {
    low_power_with unset
} -result 0

test lowpower-1.2 {lp 0 and 1 as the sign-off tool writes them} -body {
    lmap value {0 0.0 1 1.0} {low_power_with $value}
} -result {0 0 1 1}

test lowpower-2.1 {lp 0.5} -body {
    low_power_with 0.5
} -returnCodes error -match glob -result {bench: lp is "0.5", not 0 or 1}

test lowpower-2.2 {lp garbled} -body {
    low_power_with 1.0x
} -returnCodes error -match glob -result {bench: lp is "1.0x", not 0 or 1}

test lowpower-2.3 {lp empty} -body {
    low_power_with ""
} -returnCodes error -match glob -result {bench: lp is "", not 0 or 1}

test stagelimit-1.1 {5.5 Iref at full power and in LP} -body {
    list [measure::stage_limit 0] [measure::stage_limit 1]
} -match within -result {55e-6 1e-12 13.75e-6 1e-12}

test stagelimit-2.1 {no such mode} -body {
    measure::stage_limit 2
} -returnCodes error -match glob -result {*mode "2" is not 0 or 1}


# Columns

test column-1.1 {a column by name} -body {
    measure::column [dict create time {0 1} v(out) {1.5 1.6}] v(out) run.txt
} -result {1.5 1.6}

test column-1.2 {a missing column names its file} -body {
    measure::column [dict create time {0 1}] v(out) run.txt
} -returnCodes error -result {measure: run.txt has no column v(out)}

file delete -force $scratch
cleanupTests
