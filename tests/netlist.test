# The istage and startup benches use a copy of the top cell with the input stage on its own supply pins

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]

# instance lines of the first subcircuit in a file, blanks folded
proc instances {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {[regexp {^\s*X} $line]} {
            lappend found [join [regexp -all -inline {\S+} $line] " "]
        }
    }
    if {![llength $found]} {
        error "no instances in $path"
    }
    return [lsort $found]
}

test split-1.1 {split copy wires the leaf cells as the top cell does} -body {
    set split [lmap line [instances [file join $root benches split.inc]] {
        regsub -all {\mVSSI\M} [regsub -all {\mVDDI\M} $line VDD] VSS
    }]
    expr {[lsort $split] eq [instances [file join $root spice rrbuf.spice]]}
} -result 1

test split-1.2 {only the input stage has its own supply pins} -body {
    lmap line [instances [file join $root benches split.inc]] {
        if {![regexp {VDDI|VSSI} $line]} continue
        lindex $line 0
    }
} -result Xinput

cleanupTests
