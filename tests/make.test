# Make targets that simulate build the drawn core first

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]

# The recipe lines that `make -n TARGET` prints, in order
proc recipe {target} {
    set lines [split [exec make --no-print-directory -C $::root -n $target] \n]
    if {![llength $lines]} {
        error "make -n $target printed nothing"
    }
    return $lines
}

# Index of the first line matching a pattern, or -1
proc first {lines pattern} {
    lsearch -regexp $lines $pattern
}

foreach target {all crossings lp-corners compare-tt nqs mismatch model-parameters plots} {
    test order-$target "make $target draws the core before its first simulation" -body {
        set lines [recipe $target]
        set drawn [first $lines {magic .*layout/rrbuf_input\.tcl}]
        set simulated [first $lines {signoff sim}]
        list [expr {$drawn >= 0}] [expr {$simulated > $drawn}]
    } -result {1 1}
}

test order-plots-gnuplot {make plots asks for gnuplot before it draws anything} -body {
    set lines [recipe plots]
    expr {[first $lines {command -v gnuplot}] < [first $lines {tclsh doc/}]}
} -result 1

test order-unknown {a target that does not exist fails} -body {
    recipe no_such_target
} -returnCodes error -match glob -result {*No rule to make target*}

cleanupTests
