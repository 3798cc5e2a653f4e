# The benches' copies of the top cell keep its wiring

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

# The supply bench's copy gives every block its own supply and ground pins

test blocks-1.1 {blocks copy wires the leaf cells as the top cell does} -body {
    set folded [lmap line [instances [file join $root benches blocks.inc]] {
        regsub -all {\m(VDD|VSS)[BISO]\M} $line {\1}
    }]
    expr {[lsort $folded] eq [instances [file join $root spice rrbuf.spice]]}
} -result 1

test blocks-1.2 {each block has a supply and a ground pin of its own} -body {
    lsort [lmap line [instances [file join $root benches blocks.inc]] {
        list [lindex $line 0] {*}[lsearch -all -inline -regexp [lrange $line 1 end] {^(VDD|VSS)}]
    }]
} -result {{Xbias VDDB VSSB} {Xinput VDDI VSSI} {Xout VDDO VSSO} {Xsum VDDS VSSS}}

# The gm bench's copy has a 0 V source between each input-stage drain and the
# blocks that load it

# 0 V source lines of a file as {name node node}
proc sources {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {[regexp {^\s*V} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4 || [lindex $fields 3] ne "0"} {
                error "$path: \"$line\" is not a 0 V source"
            }
            lappend found [lrange $fields 0 2]
        }
    }
    return $found
}

set sense [file join $root benches sense.inc]

# drain nets of Xinput (DN1 DN2 DP1 DP2)
proc input_drains {path} {
    foreach line [instances $path] {
        if {[lindex $line 0] eq "Xinput"} {
            return [lrange $line 3 6]
        }
    }
    error "no Xinput in $path"
}

test sense-1.1 {sense copy with its sources shorted wires the leaf cells as the top cell does} -body {
    set drains [input_drains $sense]
    set fold {}
    foreach source [sources $sense] {
        lassign $source name plus minus
        if {$plus in $drains} {
            lappend fold $minus $plus
        } else {
            lappend fold $plus $minus
        }
    }
    set folded [lmap line [instances $sense] {
        join [lmap field $line {expr {[dict exists $fold $field] ? [dict get $fold $field] : $field}}] " "
    }]
    expr {[lsort $folded] eq [instances [file join $root spice rrbuf.spice]]}
} -result 1

test sense-1.2 {each input-stage drain meets only its own source} -body {
    set drains [input_drains $sense]
    set reached {}
    foreach drain $drains {
        set count 0
        foreach source [sources $sense] {
            incr count [llength [lsearch -all [lrange $source 1 2] $drain]]
        }
        foreach line [instances $sense] {
            if {[lindex $line 0] ne "Xinput"} {
                incr count [llength [lsearch -all [lrange $line 1 end] $drain]]
            }
        }
        lappend reached $count
    }
    list [llength [sources $sense]] $reached
} -result {4 {1 1 1 1}}

# The model bench's Miller copy adds AC current sources to the top cell's wiring, one
# across each pair's drains and one from VSS into each side of the bottom mirror

test miller-1.1 {Miller copy wires the leaf cells as the top cell does} -body {
    expr {[instances [file join $root model miller.inc]] eq [instances [file join $root spice rrbuf.spice]]}
} -result 1

test miller-1.2 {its only other elements are the drain-to-drain and the mirror sources} -body {
    set channel [open [file join $root model miller.inc] r]
    set lines [split [read $channel] \n]
    close $channel
    set others {}
    foreach line $lines {
        if {[regexp {^\s*[*.X]} $line] || [string trim $line] eq ""} {
            continue
        }
        lappend others [lrange [regexp -all -inline {\S+} $line] 0 2]
    }
    set others
} -result {{IINJN DN2 DN1} {IINJP DP2 DP1} {IINJP1 VSS DP1} {IINJP2 VSS DP2}}

cleanupTests
