# Netlist reading and the device groups of the rrbuf cells, found by connectivity

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval netlist {
    # kit cells that stand for one device each
    variable transistor_cells {sg13_hv_nmos n sg13_hv_pmos p sg13_lv_nmos n sg13_lv_pmos p}
    variable resistor_cells {rppd}
}

# Reading

# Fields of one card. Blanks around "=" are dropped, and a braced or quoted
# expression stays one field.
proc netlist::fields {text where} {
    regsub -all {\s*=\s*} [string trim $text] = text
    set fields [regexp -all -inline {(?:[^\s{}']|\{[^{}]*\}|'[^']*')+} $text]
    if {[regsub -all {\s+} [join $fields ""] ""] ne [regsub -all {\s+} $text ""]} {
        error "netlist: $where: unbalanced brace or quote in \"$text\""
    }
    return $fields
}

# Cards as {line text}, continuation lines joined, comments and control blocks dropped
proc netlist::cards {text source title} {
    set cards {}
    set number 0
    set control 0
    foreach line [split $text \n] {
        incr number
        if {$title && $number == 1} {
            continue
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "netlist: $source line $number: continuation with no card before it"
            }
            if {!$control} {
                lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            }
            continue
        }
        set keyword [string tolower [lindex [split $line] 0]]
        if {$keyword eq ".control"} {
            set control 1
        } elseif {$keyword eq ".endc"} {
            set control 0
        } elseif {!$control} {
            lappend cards [list $number $line]
        }
    }
    return $cards
}

# One instance card as a dict: kind (its first letter), line, and for a subcircuit
# instance its nodes, cell and params
proc netlist::instance {fields where} {
    set name [lindex $fields 0]
    set record [dict create kind [string index $name 0] line $where]
    if {[dict get $record kind] ne "x"} {
        return $record
    }
    set positional {}
    set params [dict create]
    foreach field [lrange $fields 1 end] {
        if {$field eq "params:"} {
            continue
        }
        if {[regexp {^([^=]+)=(.+)$} $field -> key value]} {
            dict set params $key $value
        } elseif {[dict size $params]} {
            error "netlist: $where: \"$field\" after the parameters of $name"
        } else {
            lappend positional $field
        }
    }
    if {[llength $positional] < 2} {
        error "netlist: $where: $name has no nodes or no cell"
    }
    dict set record nodes [lrange $positional 0 end-1]
    dict set record cell [lindex $positional end]
    dict set record params $params
    return $record
}

# A design: cells (name -> ports and instances) and top (the deck's own
# instances). Names are lower-cased, as ngspice has them. A deck's first line is
# its title. Includes are not followed.
proc netlist::parse {text source {title 0}} {
    set design [dict create cells {} top {}]
    set cell ""
    foreach card [cards [string tolower $text] $source $title] {
        lassign $card number line
        set where "$source line $number"
        set fields [fields $line $where]
        set keyword [lindex $fields 0]

        switch -regexp -- $keyword {
            {^\.subckt$} {
                if {$cell ne ""} {
                    error "netlist: $where: .subckt inside $cell"
                }
                set cell [lindex $fields 1]
                if {$cell eq ""} {
                    error "netlist: $where: .subckt with no name"
                }
                if {[dict exists $design cells $cell]} {
                    error "netlist: $where: $cell is defined twice"
                }
                set ports [lsearch -all -inline -not -regexp [lrange $fields 2 end] {=|^params:$}]
                dict set design cells $cell [dict create ports $ports instances {} line $where]
            }
            {^\.ends$} {
                if {$cell eq ""} {
                    error "netlist: $where: .ends with no .subckt"
                }
                set cell ""
            }
            {^\.end$} {
                break
            }
            {^\.} {
                # .param, .include, .lib, .option and the like carry no connectivity
            }
            {^[a-z]} {
                set record [instance $fields $where]
                if {$cell eq ""} {
                    set scope [list top]
                } else {
                    set scope [list cells $cell instances]
                }
                if {[dict exists $design {*}$scope $keyword]} {
                    error "netlist: $where: $keyword appears twice"
                }
                dict set design {*}$scope $keyword $record
            }
            default {
                error "netlist: $where: cannot read \"$line\""
            }
        }
    }
    if {$cell ne ""} {
        error "netlist: $source: $cell has no .ends"
    }
    return $design
}

proc netlist::read {path {title 0}} {
    parse [measure::read_text $path] $path $title
}

# Cells and top-level instances of several designs, none defined twice
proc netlist::merge {args} {
    set merged [dict create cells {} top {}]
    foreach design $args {
        foreach part {cells top} {
            dict for {name value} [dict get $design $part] {
                if {[dict exists $merged $part $name]} {
                    error "netlist: $name is defined twice"
                }
                dict set merged $part $name $value
            }
        }
    }
    return $merged
}

# Connectivity

proc netlist::require_cell {design cell} {
    if {![dict exists $design cells $cell]} {
        error "netlist: no cell $cell"
    }
    dict get $design cells $cell
}

proc netlist::require_ports {design cell args} {
    set ports [dict get [require_cell $design $cell] ports]
    foreach port $args {
        if {$port ni $ports} {
            error "netlist: $cell has no port [string toupper $port]"
        }
    }
}

# MOS instances of a cell as {name cell drain gate source}. Dummies, with
# drain, gate and source on one net, are left out.
proc netlist::transistors {design cell} {
    variable transistor_cells
    set found {}
    dict for {name record} [dict get [require_cell $design $cell] instances] {
        if {[dict get $record kind] ne "x" || ![dict exists $transistor_cells [dict get $record cell]]} {
            continue
        }
        set nodes [dict get $record nodes]
        if {[llength $nodes] != 4} {
            error "netlist: [dict get $record line]: $name has [llength $nodes] terminals, not 4"
        }
        lassign $nodes drain gate source
        if {$drain eq $gate && $gate eq $source} {
            continue
        }
        lappend found [list $name [dict get $record cell] $drain $gate $source]
    }
    return $found
}

# rppd instances of a cell as {name node1 node2}
proc netlist::resistors {design cell} {
    variable resistor_cells
    set found {}
    dict for {name record} [dict get [require_cell $design $cell] instances] {
        if {[dict get $record kind] ne "x" || [dict get $record cell] ni $resistor_cells} {
            continue
        }
        set nodes [dict get $record nodes]
        if {[llength $nodes] != 3} {
            error "netlist: [dict get $record line]: $name has [llength $nodes] terminals, not 3"
        }
        lappend found [list $name {*}[lrange $nodes 0 1]]
    }
    return $found
}

# Input pair devices of rrbuf_input as {name type cell}, type being n or p: MOS
# with the gate on INP or INN
proc netlist::pairs {design} {
    variable transistor_cells
    require_ports $design rrbuf_input inp inn
    set found {}
    foreach device [transistors $design rrbuf_input] {
        lassign $device name cell drain gate source
        if {$gate in {inp inn}} {
            lappend found [list $name [dict get $transistor_cells $cell] $cell]
        }
    }
    if {![llength $found]} {
        error "netlist: no pair device in rrbuf_input (no MOS with its gate on INP or INN)"
    }
    return $found
}

# Output devices of rrbuf_out as {name type cell}: MOS with the drain or source on OUT
# and the gate on VGP or VGN
proc netlist::output_devices {design} {
    variable transistor_cells
    require_ports $design rrbuf_out out vgp vgn
    set found {}
    foreach device [transistors $design rrbuf_out] {
        lassign $device name cell drain gate source
        if {$gate in {vgp vgn} && "out" in [list $drain $source]} {
            lappend found [list $name [dict get $transistor_cells $cell] $cell]
        }
    }
    foreach type {n p} {
        if {$type ni [lmap device $found {lindex $device 1}]} {
            error "netlist: no $type-type output device in rrbuf_out (no MOS from OUT with its gate on VGP or VGN)"
        }
    }
    return $found
}

# Devices of rrbuf_sum with a diffusion on one of the ports and the gate off
# the cascode bias: {names other_nodes}, other_nodes being their far diffusions
proc netlist::branch {design ports cascode} {
    set names {}
    set others {}
    foreach device [transistors $design rrbuf_sum] {
        lassign $device name cell drain gate source
        if {$gate eq $cascode || ($drain ni $ports && $source ni $ports)} {
            continue
        }
        lappend names $name
        foreach node [list $drain $source] {
            if {$node ni $ports} {
                lappend others $node
            }
        }
    }
    list $names $others
}

# Device groups for the noise breakdown: a dict from pairs, sources, mirror and
# degeneration to lists of {cell instance}. Every group must hold a device.
proc netlist::groups {design} {
    require_ports $design rrbuf_sum dn1 dn2 dp1 dp2 vcn vcp
    set groups [dict create]
    dict set groups pairs [lmap device [pairs $design] {list rrbuf_input [lindex $device 0]}]

    lassign [branch $design {dn1 dn2} vcp] sources source_others
    lassign [branch $design {dp1 dp2} vcn] mirror mirror_others
    dict set groups sources [lmap name $sources {list rrbuf_sum $name}]
    dict set groups mirror [lmap name $mirror {list rrbuf_sum $name}]

    # A port is shared by the whole cell, so a resistor that meets a source or
    # mirror device only on a port (a rail) is not its degeneration.
    set ports [dict get [require_cell $design rrbuf_sum] ports]
    set others {}
    foreach node [concat $source_others $mirror_others] {
        if {$node ni $ports} {
            lappend others $node
        }
    }
    set degeneration {}
    foreach resistor [resistors $design rrbuf_sum] {
        lassign $resistor name first second
        if {$first in $others || $second in $others} {
            lappend degeneration [list rrbuf_sum $name]
        }
    }
    dict set groups degeneration $degeneration

    set seen {}
    dict for {group devices} $groups {
        if {![llength $devices]} {
            error "netlist: no device found for the group $group"
        }
        foreach device $devices {
            if {[dict exists $seen $device]} {
                error "netlist: [join $device .] is in both [dict get $seen $device] and $group"
            }
            dict set seen $device $group
        }
    }
    return $groups
}

# Simulator names

# The device behind one of ngspice's flat device names ("n.xdut.xsum.xrb1.nr1",
# "rl") as {cell instance}, cell being "" for the deck's top level. The walk
# stops at the first instance of a kit device or of a cell the design lacks.
proc netlist::device {design name} {
    variable transistor_cells
    variable resistor_cells
    set path [split [string tolower $name] .]
    if {[llength $path] > 1} {
        set letter [lindex $path 0]
        set path [lrange $path 1 end]
        if {[string length $letter] != 1 || [string index [lindex $path end] 0] ne $letter} {
            error "netlist: cannot read the device name \"$name\""
        }
    }
    set cell ""
    set instances [dict get $design top]
    foreach element $path {
        if {![dict exists $instances $element]} {
            set where [expr {$cell eq "" ? "the deck" : $cell}]
            error "netlist: $name: no instance $element in $where"
        }
        set record [dict get $instances $element]
        if {[dict get $record kind] ne "x"} {
            return [list $cell $element]
        }
        set child [dict get $record cell]
        if {![dict exists $design cells $child] || [dict exists $transistor_cells $child]
                || $child in $resistor_cells} {
            return [list $cell $element]
        }
        set cell $child
        set instances [dict get $design cells $cell instances]
    }
    error "netlist: $name names the cell $cell, not a device in it"
}

# Root sum of squares of per-device values by group: values is a list of
# {flat_name value}, and a device in none of the groups counts to rest.
proc netlist::group_sums {design groups values} {
    set member [dict create]
    set squares [dict create]
    dict for {group devices} $groups {
        dict set squares $group 0.0
        foreach device $devices {
            dict set member $device $group
        }
    }
    dict set squares rest 0.0
    foreach pair $values {
        lassign $pair name value
        if {![measure::finite $value]} {
            error "netlist: $name: \"$value\" is not a finite number"
        }
        set device [device $design $name]
        set group [expr {[dict exists $member $device] ? [dict get $member $device] : "rest"}]
        dict set squares $group [expr {[dict get $squares $group] + $value * $value}]
    }
    dict map {group square} $squares {expr {sqrt($square)}}
}

# Rewriting

# The netlist text with param=value on the named instances of one cell, set
# where the parameter is already given and added at the end of the card
# otherwise. Every named instance must be found, and other lines are kept as they are.
proc netlist::set_param {text cell instances param value} {
    if {![llength $instances]} {
        error "netlist: no instance given for $param=$value"
    }
    set cell [string tolower $cell]
    set wanted [lmap name $instances {string tolower $name}]
    set lines [split $text \n]
    set count [llength $lines]
    set current ""
    set done {}
    for {set index 0} {$index < $count} {incr index} {
        set keyword [string tolower [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0]]
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 1]]
            continue
        }
        if {$keyword eq ".ends"} {
            set current ""
            continue
        }
        if {$current ne $cell || $keyword ni $wanted} {
            continue
        }

        # the card and its continuation lines, past comments
        set card [list $index]
        for {set next [expr {$index + 1}]} {$next < $count} {incr next} {
            set line [lindex $lines $next]
            if {[regexp {^\s*\+} $line]} {
                lappend card $next
            } elseif {![regexp {^\s*(\*|$)} $line]} {
                break
            }
        }
        set pattern "(?i)(^|\\s)$param\\s*=\\s*\\S+"
        set found 0
        foreach row $card {
            if {[regsub $pattern [lindex $lines $row] "\\1$param=$value" changed]} {
                lset lines $row $changed
                set found 1
            }
        }
        if {!$found} {
            set row [lindex $card end]
            lset lines $row "[string trimright [lindex $lines $row]] $param=$value"
        }
        lappend done $keyword
        set index [lindex $card end]
    }
    foreach name $wanted {
        if {$name ni $done} {
            error "netlist: no instance $name in $cell"
        }
    }
    join $lines \n
}
