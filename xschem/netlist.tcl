# rrbuf.sym in a one-instance schematic, netlisted by xschem and checked against spice/rrbuf.spice

# Pin name, direction and centre of every pin box of a symbol, in file order
proc symbol_pins {symbol} {
    set channel [open $symbol r]
    set text [read $channel]
    close $channel
    set pins {}
    foreach line [split $text \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 properties]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $properties -> name]} {
            error "$symbol: pin box without a name: $line"
        }
        set direction inout
        regexp {(?:^|\s)dir=(\S+)} $properties -> direction
        set x [format %g [expr {($x1 + $x2) / 2.0}]]
        set y [format %g [expr {($y1 + $y2) / 2.0}]]
        lappend pins [list $name $direction $x $y]
    }
    if {![llength $pins]} {
        error "$symbol: no pins"
    }
    return $pins
}

# Net of each pin in the schematic, distinct from the pin names so that a swap shows
proc pin_net {pin} {
    return chip_[string tolower $pin]
}

# One instance x1 of rrbuf.sym with a port label on every pin. Each pin gets the
# label that drives it (ipin on an input, opin on the output, iopin on a supply),
# because xschem ends with status 10 when an input net has no driver.
proc write_schematic {symbol path} {
    set lines {
        {v {xschem version=3.4.7 file_version=1.2}}
        {G {}} {K {}} {V {}} {S {}} {E {}}
        {C {rrbuf.sym} 0 0 0 0 {name=x1}}
    }
    set labels [dict create in ipin.sym out opin.sym inout iopin.sym]
    set number 1
    foreach pin [symbol_pins $symbol] {
        lassign $pin name direction x y
        if {![dict exists $labels $direction]} {
            error "$symbol: pin $name has direction \"$direction\""
        }
        set label [dict get $labels $direction]
        lappend lines "C {$label} $x $y 0 0 {name=p$number lab=[pin_net $name]}"
        incr number
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# xschem command that netlists a schematic into a folder, with the symbols of library
# PDK is set because the kit's xschemrc sources files under $PDK_ROOT/$PDK and the
# environment may name another kit. xschem gets a HOME with a .xschem folder, because
# batch runs without one can end with status 1 and no netlist, and undo in memory,
# because runs that start in the same second can cut each other's netlists short.
proc netlist_command {schematic folder library} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        error "the kit's xschemrc is missing: $rcfile"
    }
    set xschem [auto_execok xschem]
    if {$xschem eq ""} {
        error "xschem is not installed"
    }
    set home [file join $folder home]
    set setup [list set undo_type memory]\;[list append XSCHEM_LIBRARY_PATH :$library]
    list timeout 120 env HOME=$home PDK=ihp-sg13g2 {*}$xschem -n -s -q -x --rcfile $rcfile --tcl $setup \
        -o $folder -N [file rootname [file tail $schematic]].spice $schematic
}

# A command as a shell would take it, to be printed
proc shell_words {command} {
    join [lmap word $command {
        if {[regexp {^[A-Za-z0-9_./:=+-]+$} $word]} {
            set word
        } else {
            string cat ' [string map [list ' {'\''}] $word] '
        }
    }] " "
}

# Runs the netlist command and returns the netlist's path. xschem's status and a
# missing or empty netlist are errors. xschem goes on and ends with status 0 when
# the xschemrc fails halfway, so its output is read for that error too.
proc netlist {schematic folder library} {
    set folder [file normalize $folder]
    set schematic [file normalize $schematic]
    set command [netlist_command $schematic $folder $library]
    file mkdir [file join $folder home .xschem]
    set path [file join $folder [file rootname [file tail $schematic]].spice]
    file delete $path

    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                error "xschem ended with status [lindex $code 2]: $output"
            }
            CHILDKILLED {
                error "xschem was killed by [lindex $code 2]: $output"
            }
        }
        error "xschem did not run: $output"
    }
    if {[string match "*Tcl_AppInit() error*" $output]} {
        error "xschem could not load the kit's xschemrc: $output"
    }
    if {![file isfile $path]} {
        error "xschem wrote no netlist $path"
    }
    if {[file size $path] == 0} {
        error "xschem wrote an empty netlist $path"
    }
    return $path
}

# Fields of every line of a SPICE file, continuation lines joined
proc spice_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    lmap line [split $text \n] {regexp -all -inline {\S+} $line}
}

# Name and pins of the .subckt line of a subcircuit in a SPICE file
proc subckt_line {spice name} {
    foreach fields [spice_lines $spice] {
        if {[string tolower [lindex $fields 0]] ne ".subckt" || [lindex $fields 1] ne $name} {
            continue
        }
        set pins [lrange $fields 2 end]
        if {![llength $pins]} {
            error "$spice: .subckt $name has no pins"
        }
        foreach pin $pins {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
                error "$spice: .subckt $name has the pin \"$pin\""
            }
        }
        if {[llength [lsort -unique $pins]] != [llength $pins]} {
            error "$spice: .subckt $name names a pin twice"
        }
        return [list $name $pins]
    }
    error "$spice: no .subckt $name line"
}

# Fields of the netlist line of an instance
proc instance_line {netlist instance} {
    foreach fields [spice_lines $netlist] {
        if {[lindex $fields 0] eq $instance} {
            return $fields
        }
    }
    error "$netlist: no line for $instance"
}

# Checks that the instance line connects every net to the pin of the same place
# in the .subckt line and names that subcircuit. Returns the instance line.
proc check {netlist spice} {
    lassign [subckt_line $spice rrbuf] name pins
    set fields [instance_line $netlist x1]
    set expected [list x1 {*}[lmap pin $pins {pin_net $pin}] $name]
    if {$fields ne $expected} {
        error "$netlist: \"$fields\" where .subckt $name $pins needs \"$expected\""
    }
    return [join $fields " "]
}

# tclsh xschem/netlist.tcl FOLDER writes FOLDER/rrbuf_instance.sch, netlists it and checks it
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh xschem/netlist.tcl FOLDER"
        exit 2
    }
    set library [file dirname [file normalize [info script]]]
    set root [file dirname $library]
    set folder [file normalize [lindex $argv 0]]
    file mkdir $folder
    set schematic [write_schematic [file join $library rrbuf.sym] [file join $folder rrbuf_instance.sch]]
    if {[catch {
        puts [shell_words [netlist_command $schematic $folder $library]]
        set path [netlist $schematic $folder $library]
        set line [check $path [file join $root spice rrbuf.spice]]
    } message]} {
        puts stderr "symbol: $message"
        exit 1
    }
    puts "$path: $line"
}
