# xschem/rrbuf.sym against the .subckt line of spice/rrbuf.spice, netlisted by xschem

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root xschem]
set symbol [file join $library rrbuf.sym]
set spice [file join $root spice rrbuf.spice]
source [file join $library netlist.tcl]

if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) rrbuf_symbol_[pid]]
} else {
    set scratch [file join /tmp rrbuf_symbol_[pid]]
}
file delete -force $scratch
file mkdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A fresh folder in the scratch area
proc folder {name} {
    set path [file join $::scratch [incr ::folders]_$name]
    file mkdir $path
    return $path
}

# Writes the one-instance schematic for a symbol folder, netlists it and checks it
proc run {library {spice ""}} {
    if {$spice eq ""} {
        set spice $::spice
    }
    set folder [folder run]
    set schematic [write_schematic [file join $library rrbuf.sym] [file join $folder rrbuf_instance.sch]]
    check [netlist $schematic $folder $library] $spice
}

# A copy of the symbol in its own folder, with each pair of strings in map replaced
proc symbol_copy {name map} {
    set text [read_file $::symbol]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "symbol_copy $name changed nothing"
    }
    set library [folder $name]
    write_file [file join $library rrbuf.sym] $changed
    return $library
}

# A copy of spice/rrbuf.spice with its .subckt line replaced
proc spice_copy {name line} {
    set text [read_file $::spice]
    if {![regsub -line {^\.subckt rrbuf .*$} $text $line changed]} {
        error "spice/rrbuf.spice has no .subckt rrbuf line"
    }
    write_file [file join [folder $name] rrbuf.spice] $changed
}

# Runs body with a PATH whose first folder holds a stand-in xschem (a shell
# script), or with a PATH that has no xschem at all when script is empty.
# auto_execok caches what it found, so the cache is cleared on the way in and out.
proc with_xschem {name script body} {
    set bin [folder $name]
    set saved $::env(PATH)
    if {$script eq ""} {
        set ::env(PATH) $bin
    } else {
        write_file [file join $bin xschem] "#!/bin/sh\n$script\n"
        file attributes [file join $bin xschem] -permissions 0755
        set ::env(PATH) $bin:$saved
    }
    array unset ::auto_execs
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
}

# The stand-ins find the netlist's path in the -o and -N arguments
set arguments {
previous=
for word in "$@"; do
    case $previous in
        -o) folder=$word ;;
        -N) name=$word ;;
    esac
    previous=$word
done
netlist="$folder/$name"
}

# Netlisting the one-instance schematic with a stand-in xschem
proc run_with {name script} {
    with_xschem $name $::arguments$script {
        run $::library
    }
}

# The symbol itself

test symbol-1.1 {pins in the order of the .subckt line, numbered from 1} -body {
    set numbers {}
    foreach line [split [read_file $symbol] \n] {
        if {[regexp {^B 5 .*name=(\S+).*sim_pinnumber=(\d+)} $line -> name number]} {
            lappend numbers $number $name
        }
    }
    set names [lmap pin [symbol_pins $symbol] {lindex $pin 0}]
    list [expr {$names eq [lindex [subckt_line $spice rrbuf] 1]}] $numbers
} -result {1 {1 INP 2 INN 3 OUT 4 PD 5 LP 6 IBIAS 7 VDD 8 VSS}}

test symbol-1.2 {pin directions} -body {
    lmap pin [symbol_pins $symbol] {lrange $pin 0 1}
} -result {{INP in} {INN in} {OUT out} {PD in} {LP in} {IBIAS in} {VDD inout} {VSS inout}}

test symbol-1.3 {pin boxes are 5 by 5 and centred on the 20 grid} -body {
    set off {}
    foreach line [split [read_file $symbol] \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> x1 y1 x2 y2 name]} continue
        set square [expr {$x2 - $x1 == 5 && $y2 - $y1 == 5}]
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {!$square || fmod($x, 20) != 0 || fmod($y, 20) != 0} {
            lappend off $name
        }
    }
    set off
} -result {}

test symbol-1.4 {subcircuit type, format and template as in the kit's symbols} -body {
    set text [read_file $symbol]
    regexp {\nK \{([^\}]*)\}} $text -> global
    list [string match "v {xschem version=* file_version=*}*" $text] \
        [regexp -line {^type=subcircuit$} $global] \
        [regexp -line {^format="@name @pinlist @symname"$} $global] \
        [regexp -line {^template="name=x1"$} $global]
} -result {1 1 1 1}

# Netlisting with xschem

test netlist-2.1 {the symbol's netlist line matches the .subckt line} -body {
    run $library
} -result {x1 chip_inp chip_inn chip_out chip_pd chip_lp chip_ibias chip_vdd chip_vss rrbuf}

# An empty .subckt rrbuf in the chip's netlist would stand in for the one of spice/rrbuf.spice
test netlist-2.2 {the netlist holds the instance only, no .subckt of its own} -body {
    set folder [folder subckt]
    set schematic [write_schematic $symbol [file join $folder rrbuf_instance.sch]]
    regexp -nocase -line {^\s*\.subckt} [read_file [netlist $schematic $folder $library]]
} -result 0

test netlist-2.3 {INP and INN swapped in a copy of the symbol fail} -body {
    run [symbol_copy names {name=INP name=INN name=INN name=INP}]
} -returnCodes error -match glob -result {*x1 chip_inn chip_inp chip_out*needs*}

test netlist-2.4 {PD and LP numbered the other way round in a copy of the symbol fail} -body {
    run [symbol_copy numbers {sim_pinnumber=4 sim_pinnumber=5 sim_pinnumber=5 sim_pinnumber=4}]
} -returnCodes error -match glob -result {*chip_out chip_lp chip_pd chip_ibias*needs*}

test netlist-2.5 {a symbol that names another subcircuit fails} -body {
    run [symbol_copy other {@symname rrbuf_core}]
} -returnCodes error -match glob -result {*chip_vss rrbuf_core" where*}

test netlist-2.6 {the make target runs the same script on build/xschem} -body {
    exec make --no-print-directory -C $root -n symbol
} -result {tclsh xschem/netlist.tcl build/xschem}

test netlist-2.7 {a schematic that does not exist gives an error} -body {
    set folder [folder nothing]
    netlist [file join $folder absent.sch] $folder $library
} -returnCodes error -match glob -result {xschem ended with status *}

test netlist-2.8 {xschem gets a HOME with a .xschem folder, the kit's name and undo in memory} -body {
    run_with setup {
        [ -d "$HOME/.xschem" ] || exit 3
        [ "$PDK" = ihp-sg13g2 ] || exit 4
        for word in "$@"; do
            case $word in "set undo_type memory;"*) memory=1 ;; esac
        done
        [ -n "$memory" ] || exit 5
        echo "x1 chip_inp chip_inn chip_out chip_pd chip_lp chip_ibias chip_vdd chip_vss rrbuf" > "$netlist"
    }
} -result {x1 chip_inp chip_inn chip_out chip_pd chip_lp chip_ibias chip_vdd chip_vss rrbuf}

# A check that cannot run fails

test netlist-3.1 {no xschem on the PATH} -body {
    with_xschem missing "" {
        run $library
    }
} -returnCodes error -result {xschem is not installed}

test netlist-3.2 {xschem crashes} -body {
    run_with crash {kill -SEGV $$}
} -returnCodes error -match glob -result {xschem was killed by SIGSEGV*}

test netlist-3.3 {xschem ends with status 1 and writes no netlist} -body {
    run_with status {exit 1}
} -returnCodes error -match glob -result {xschem ended with status 1*}

test netlist-3.4 {xschem ends with status 0 and writes no netlist} -body {
    run_with silent {exit 0}
} -returnCodes error -match glob -result {xschem wrote no netlist *}

test netlist-3.5 {xschem writes an empty netlist} -body {
    run_with empty {: > "$netlist"}
} -returnCodes error -match glob -result {xschem wrote an empty netlist *}

test netlist-3.6 {xschem writes a netlist without the instance} -body {
    run_with other {printf '** sch_path: rrbuf_instance.sch\nx2 a b rrbuf\n.end\n' > "$netlist"}
} -returnCodes error -match glob -result {*no line for x1}

test netlist-3.7 {the kit's xschemrc did not load} -body {
    run_with rcfile {
        echo "Tcl_AppInit() error: can not execute xschemrc" >&2
        echo "x1 chip_inp chip_inn chip_out chip_pd chip_lp chip_ibias chip_vdd chip_vss rrbuf" > "$netlist"
    }
} -returnCodes error -match glob -result {xschem could not load the kit's xschemrc*}

test netlist-3.8 {the stand-in passes when it writes the right line} -body {
    run_with right {
        echo "x1 chip_inp chip_inn chip_out chip_pd chip_lp chip_ibias chip_vdd chip_vss rrbuf" > "$netlist"
    }
} -result {x1 chip_inp chip_inn chip_out chip_pd chip_lp chip_ibias chip_vdd chip_vss rrbuf}

test netlist-3.9 {PDK_ROOT is not set} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        run $library
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is not set}

# The comparison on hand-written netlists

set right "x1 chip_inp chip_inn chip_out chip_pd chip_lp chip_ibias chip_vdd chip_vss rrbuf"

test check-4.1 {the right line passes} -body {
    check [write_file [file join [folder right] a.spice] "** top\n$right\n.end\n"] $spice
} -result $right

test check-4.2 {a line continued with + passes} -body {
    set text "x1 chip_inp chip_inn chip_out chip_pd\n+ chip_lp chip_ibias chip_vdd chip_vss rrbuf\n"
    check [write_file [file join [folder continued] a.spice] $text] $spice
} -result $right

test check-4.3 {a missing netlist fails} -body {
    check [file join [folder missing] a.spice] $spice
} -returnCodes error -match glob -result {couldn't open *}

test check-4.4 {an empty netlist fails} -body {
    check [write_file [file join [folder empty] a.spice] ""] $spice
} -returnCodes error -match glob -result {*no line for x1}

test check-4.5 {a netlist without the instance fails} -body {
    check [write_file [file join [folder without] a.spice] "** top\nx2 [lrange $right 1 end]\n.end\n"] $spice
} -returnCodes error -match glob -result {*no line for x1}

test check-4.6 {an instance with a net short fails} -body {
    check [write_file [file join [folder short] a.spice] "[lreplace $right end-1 end-1]\n"] $spice
} -returnCodes error -match glob -result {*needs*}

# Garbled .subckt lines

test subckt-5.1 {the .subckt line of spice/rrbuf.spice} -body {
    subckt_line $spice rrbuf
} -result {rrbuf {INP INN OUT PD LP IBIAS VDD VSS}}

test subckt-5.2 {a pin left off fails} -body {
    check [write_file [file join [folder dropped] a.spice] "$right\n"] \
        [spice_copy dropped ".subckt rrbuf INP INN OUT PD LP IBIAS VDD"]
} -returnCodes error -match glob -result {*needs*}

test subckt-5.3 {two pins the other way round fail} -body {
    check [write_file [file join [folder swapped] a.spice] "$right\n"] \
        [spice_copy swapped ".subckt rrbuf INN INP OUT PD LP IBIAS VDD VSS"]
} -returnCodes error -match glob -result {*needs*}

test subckt-5.4 {a misspelt keyword fails} -body {
    subckt_line [spice_copy keyword ".subckx rrbuf INP INN OUT PD LP IBIAS VDD VSS"] rrbuf
} -returnCodes error -match glob -result {*no .subckt rrbuf line}

test subckt-5.5 {a pin named twice fails} -body {
    subckt_line [spice_copy twice ".subckt rrbuf INP INN OUT PD LP IBIAS VDD VDD"] rrbuf
} -returnCodes error -match glob -result {*names a pin twice}

test subckt-5.6 {a pin list run together with commas fails} -body {
    subckt_line [spice_copy commas ".subckt rrbuf INP,INN,OUT,PD,LP,IBIAS,VDD,VSS"] rrbuf
} -returnCodes error -match glob -result {*has the pin "INP,INN,OUT,PD,LP,IBIAS,VDD,VSS"}

test subckt-5.7 {a .subckt line without pins fails} -body {
    subckt_line [spice_copy bare ".subckt rrbuf"] rrbuf
} -returnCodes error -match glob -result {*has no pins}

file delete -force $scratch
cleanupTests
