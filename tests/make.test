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

# Cells drawn and extracted by a configuration: each [[cell]] block that names a layout
proc drawn_cells {path} {
    set channel [open [file join $::root $path] r]
    set text [read $channel]
    close $channel
    set cells {}
    foreach block [lrange [regexp -all -inline -indices {\[\[cell\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set next [string first "\n\[" $rest]
        if {$next >= 0} {
            set rest [string range $rest 0 $next]
        }
        if {[regexp {name\s*=\s*"([^"]+)"} $rest -> name] && [regexp {\nlayout\s*=} $rest]} {
            lappend cells $name
        }
    }
    lsort $cells
}

foreach config {benches/crossings.toml benches/nqs.toml} {
    test drawn-[file rootname [file tail $config]] "$config simulates every block that signoff/rrbuf.toml takes from its layout" -body {
        expr {[drawn_cells $config] eq [drawn_cells signoff/rrbuf.toml]}
    } -result 1
}

test drawn-reader {the reader finds the four drawn blocks of signoff/rrbuf.toml} -body {
    drawn_cells signoff/rrbuf.toml
} -result {rrbuf_bias rrbuf_input rrbuf_out rrbuf_sum}

cleanupTests
