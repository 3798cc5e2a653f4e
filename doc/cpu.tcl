# CPU table of doc/design_review.rst: minutes per configuration and bench, read from the
# output folders of `signoff run` (tclsh doc/cpu.tcl build/signoff/rrbuf build/signoff/rrbuf_input)
package require Tcl 8.6
package require json

namespace eval cpu {}

# A run is a folder that holds run.log.cmd (a deck) or command.log.cmd (a command
# bench). Its time runs from its first file written to its last, so it is the run's
# wall time, which is its processor time only while it has a core to itself.
proc cpu::seconds {folder} {
    set times [exec find $folder -maxdepth 1 -type f -printf "%T@\n"]
    set times [lsort -real [split [string trim $times] \n]]
    expr {[lindex $times end] - [lindex $times 0]}
}

proc cpu::is_run {folder} {
    expr {[file exists [file join $folder run.log.cmd]] || [file exists [file join $folder command.log.cmd]]}
}

# every run folder below folder, at any depth
proc cpu::runs {folder} {
    set found {}
    foreach path [glob -nocomplain -type d -directory $folder *] {
        if {[is_run $path]} {
            lappend found $path
        } else {
            lappend found {*}[runs $path]
        }
    }
    return $found
}

# bench runs under spec/ as {bench seconds}
proc cpu::bench_runs {spec} {
    set rows {}
    foreach bench [lsort [glob -nocomplain -type d -tails -directory $spec *]] {
        foreach run [runs [file join $spec $bench]] {
            lappend rows [list $bench [seconds $run]]
        }
    }
    return $rows
}

# one more run of seconds in a group's {runs seconds}
proc cpu::tally {name group seconds} {
    upvar 1 $name totals
    lassign [expr {[dict exists $totals $group] ? [dict get $totals $group] : {0 0.0}}] count sum
    dict set totals $group [list [incr count] [expr {$sum + $seconds}]]
}

# One configuration's folder: {group runs seconds} rows, where a group is a bench, a
# fault with its bench, or a tool check from report.json that has no run folders.
proc cpu::configuration {folder} {
    set report [file join $folder report.json]
    if {![file isfile $report]} {
        error "cpu: $folder has no report.json"
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} parsed] || ![dict exists $parsed checks]} {
        error "cpu: $report is not a signoff report"
    }

    set totals [dict create]
    foreach row [bench_runs [file join $folder spec]] {
        lassign $row bench seconds
        tally totals $bench $seconds
    }
    foreach fault [lsort [glob -nocomplain -type d -tails -directory [file join $folder faults] *]] {
        foreach row [bench_runs [file join $folder faults $fault run spec]] {
            lassign $row bench seconds
            tally totals "fault $fault ($bench)" $seconds
        }
    }
    if {![dict size $totals]} {
        error "cpu: $folder has no bench runs"
    }

    # tool checks run once each; spec and faults are counted by their runs above
    dict for {check result} [dict get $parsed checks] {
        if {$check in {spec faults} || ![dict exists $result seconds]} {
            continue
        }
        set seconds [dict get $result seconds]
        if {$seconds > 0} {
            dict set totals "check $check" [list 1 $seconds]
        }
    }

    set rows {}
    dict for {group entry} $totals {
        lappend rows [list $group {*}$entry]
    }
    return $rows
}

# reStructuredText table, groups by name within each configuration, with its total
proc cpu::table {folders} {
    set lines {}
    set rule "==================  ==========================================  ======  ========"
    lappend lines $rule [format "%-18s  %-42s  %6s  %8s" Configuration Group Runs Minutes] $rule
    set all 0.0
    foreach folder $folders {
        set name [file tail [file normalize $folder]]
        set sum 0.0
        foreach row [lsort -index 0 [configuration $folder]] {
            lassign $row group count seconds
            lappend lines [format "%-18s  %-42s  %6d  %8.1f" $name $group $count [expr {$seconds / 60.0}]]
            set sum [expr {$sum + $seconds}]
        }
        lappend lines [format "%-18s  %-42s  %6s  %8.1f" $name "all" "" [expr {$sum / 60.0}]]
        set all [expr {$all + $sum}]
    }
    lappend lines [format "%-18s  %-42s  %6s  %8.1f" "every one" "all" "" [expr {$all / 60.0}]] $rule
    join $lines \n
}

if {[info script] eq $::argv0} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh doc/cpu.tcl SIGNOFF_FOLDER..."
        exit 2
    }
    puts [cpu::table $argv]
}
