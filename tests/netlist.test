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

# The gm bench's copy holds the top cell's wiring and two more input stages, whose
# inputs and drains follow the stage's own through controlled sources

set gm [file join $root benches gm.inc]

proc input_ports {path name} {
    foreach line [instances $path] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 1 end-1]
        }
    }
    error "no $name in $path"
}

# element lines of a file whose names start with letter, as lists of fields
proc elements {path letter} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {[regexp "^\\s*$letter" $line]} {
            lappend found [regexp -all -inline {\S+} $line]
        }
    }
    return $found
}

test gm-1.1 {gm copy without its two extra stages wires the leaf cells as the top cell does} -body {
    set main [lmap line [instances $gm] {
        if {[lindex $line 0] in {Xup Xdown}} continue
        set line
    }]
    expr {$main eq [instances [file join $root spice rrbuf.spice]]}
} -result 1

test gm-1.2 {each extra stage shares only the bias lines and supplies with the circuit} -body {
    set others {}
    foreach line [instances $gm] {
        if {[lindex $line 0] ni {Xup Xdown}} {
            lappend others {*}[lrange $line 1 end-1]
        }
    }
    lmap copy {Xup Xdown} {
        lmap net [input_ports $gm $copy] {expr {$net in $others ? $net : [continue]}}
    }
} -result {{VBN VBP VSWN VSWP VDD VSS} {VBN VBP VSWN VSWP VDD VSS}}

test gm-1.3 {each extra stage's drains follow the stage's own drains through a 0 V source} -body {
    set followers [dict create]
    foreach fields [elements $gm E] {
        lassign $fields name plus minus control reference gain
        if {$minus ne "VSS" || $reference ne "VSS" || $gain ne "1"} {
            error "$name is not a unity follower to VSS"
        }
        dict set followers $plus $control
    }
    set links [dict create]
    foreach fields [elements $gm V] {
        lassign $fields name plus minus value
        if {$value ne "0"} {
            error "$name is not a 0 V source"
        }
        dict set links $plus $minus
        dict set links $minus $plus
    }
    lmap copy {Xup Xdown} {
        lmap net [lrange [input_ports $gm $copy] 2 5] {
            dict get $followers [dict get $links $net]
        }
    }
} -result {{DN1 DN2 DP1 DP2} {DN1 DN2 DP1 DP2}}

test gm-1.4 {the extra stages' inputs sit above and below the stage's own by half of delta} -body {
    set drives [dict create]
    foreach fields [elements $gm B] {
        dict set drives [lindex $fields 1] [join [lrange $fields 3 end] " "]
    }
    lmap copy {Xup Xdown} {
        lmap net [lrange [input_ports $gm $copy] 0 1] {dict get $drives $net}
    }
} -result {{{v = v(INP,VSS) + delta/2} {v = v(INN,VSS) - delta/2}} {{v = v(INP,VSS) - delta/2} {v = v(INN,VSS) + delta/2}}}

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
