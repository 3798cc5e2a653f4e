# Block decks of the command benches, prepared and run as signoff runs a bench deck

source [file join [file dirname [info script]] measure.tcl]

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bench ""
    variable folder ""
    variable header ""
    variable netlist ""
}

# The bench's name for messages. Folder, header and netlist come from signoff,
# and the netlist can be swapped for a rewritten copy afterwards.
proc deck::setup {name} {
    variable bench $name
    variable folder
    variable header
    variable netlist
    global env
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            error "$bench: $variable is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
}

# A deck as signoff would run it: the corner's header and cells, the leaf
# includes that the netlist already holds dropped, other includes from the
# project root, and the edits (whole lines) applied.
proc deck::prepare {name source {edits {}}} {
    variable root
    variable bench
    variable folder
    variable header
    variable netlist
    set cells [measure::read_text $netlist]
    set lines [split [measure::read_text [file join $root $source]] \n]
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            if {[regexp {^spice/(rrbuf_\w+)\.spice$} $path -> cell]} {
                if {![regexp -line "^\\.subckt\\s+$cell\\s" $cells]} {
                    error "$bench: $source includes $path, which the netlist does not hold"
                }
                continue
            }
            set line ".include [file join $root $path]"
        }
        if {[dict exists $edits $line]} {
            set original $line
            set line [dict get $edits $original]
            dict unset edits $original
        }
        lappend deck $line
    }
    if {[dict size $edits]} {
        error "$bench: $source has no line \"[lindex [dict keys $edits] 0]\""
    }
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# One ngspice run in the bench folder; its exit status and its log must be clean.
proc deck::simulate {name source {edits {}}} {
    variable bench
    variable folder
    set deck [prepare $name $source $edits]
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr ngspice -b $deck -o $log >& [file join $folder $name.out]} message]
    if {$status} {
        error "$bench: ngspice on $source failed: $message"
    }
    foreach line [split [measure::read_text $log] \n] {
        if {[regexp -nocase {\m(error|aborted|too small|singular)\M} $line]} {
            error "$bench: $source: $line"
        }
    }
}
