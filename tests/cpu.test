# The CPU table's reading of signoff output folders

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc cpu.tcl]

if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) rrbuf_cpu_[pid]]
} else {
    set scratch [file join /tmp rrbuf_cpu_[pid]]
}
file delete -force $scratch

# A run folder whose first file is written at start and its last seconds later
proc run {folder start seconds {kind run}} {
    file mkdir $folder
    foreach {name time} [list run.sp $start $kind.log.cmd $start post.log [expr {$start + $seconds}]] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path $time
    }
}

proc report {folder text} {
    file mkdir $folder
    set channel [open [file join $folder report.json] w]
    puts $channel $text
    close $channel
}

# openloop at two corners (60 s and 90 s), the model command bench (120 s), one fault
# run of openloop (30 s) and a DRC of 45 s
set start 1700000000
set good [file join $scratch good]
run [file join $good spec openloop tt] $start 60
run [file join $good spec openloop ss_hot] $start 90
run [file join $good spec model tt] $start 120 command
run [file join $good faults miller_size run spec openloop tt] $start 30
report $good {{"checks": {"drc": {"seconds": 45.0}, "spec": {"seconds": 500.0}, "faults": {"seconds": 80.0}}}}

# a second configuration with one mismatch sample run of 6 s below its corner
set second [file join $scratch second]
run [file join $second spec offset tt sample_1] $start 6
report $second {{"checks": {"spec": {"seconds": 6.0}}}}

test cpu-1.1 {runs and seconds per group} -body {
    lsort -index 0 [cpu::configuration $good]
} -result {{{check drc} 1 45.0} {{fault miller_size (openloop)} 1 30.0} {model 1 120.0} {openloop 2 150.0}}

test cpu-1.2 {a run below its corner folder} -body {
    cpu::configuration $second
} -result {{offset 1 6.0}}

test cpu-1.3 {table rows and totals in minutes} -body {
    set lines [split [cpu::table [list $good $second]] \n]
    lmap line [lrange $lines 3 end-1] {regexp -all -inline {\S+} $line}
} -result {{good check drc 1 0.8} {good fault miller_size (openloop) 1 0.5} {good model 1 2.0} {good openloop 2 2.5} {good all 5.8} {second offset 1 0.1} {second all 0.1} {every one all 5.8}}

test cpu-2.1 {no report} -body {
    file mkdir [file join $scratch bare spec]
    cpu::configuration [file join $scratch bare]
} -returnCodes error -match glob -result {*has no report.json}

test cpu-2.2 {garbled report} -body {
    set folder [file join $scratch garbled]
    run [file join $folder spec openloop tt] $start 60
    report $folder {{"checks": {"drc": [45.0}}}
    cpu::configuration $folder
} -returnCodes error -match glob -result {*is not a signoff report}

test cpu-2.3 {no runs} -body {
    set folder [file join $scratch empty]
    file mkdir [file join $folder spec openloop tt]
    report $folder {{"checks": {}}}
    cpu::configuration $folder
} -returnCodes error -match glob -result {*has no bench runs}

test cpu-2.4 {missing folder} -body {
    cpu::configuration [file join $scratch nowhere]
} -returnCodes error -match glob -result {*has no report.json}

file delete -force $scratch
cleanupTests
