# Runs every tests/*.test and ends with one line of totals

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -file *.test {*}$argv

# Totals are read as runAllTests adds each file's report line. A file that dies before reporting counts as one failure.
array set totals {Passed 0 Failed 0 Files 0}
set reported 0
proc tally {name element operation} {
    if {$element eq "Total"} {
        incr ::reported
    }
}
proc snapshot {command operation} {
    if {[lindex $command 1] eq "1"} {
        set ::totals(Passed) $::tcltest::numTests(Passed)
        set ::totals(Failed) $::tcltest::numTests(Failed)
        set ::totals(Files) $::reported
    }
}
trace add variable ::tcltest::numTests write tally
trace add execution ::tcltest::cleanupTests enter snapshot

set status [::tcltest::runAllTests]

set files [llength [::tcltest::GetMatchingFiles]]
set failed [expr {$totals(Failed) + max(0, $files - $totals(Files))}]
puts "tests: $totals(Passed) passed, $failed failed"
exit [expr {$status || $failed > 0}]
