# Known-answer tests for layout/extblock.py on small GDS files written here

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout extblock.py]
source [file join $root tests gds_writer.tcl]

# The Makefile runs the script with $PYTHON_EXE; without it these tests fail.
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
} else {
    set python ""
}

if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) rrbuf_extblock_[pid]]
} else {
    set scratch [file join /tmp rrbuf_extblock_[pid]]
}
file delete -force $scratch
file mkdir $scratch

array set layer {
    gatpoly {5 0} nsd {7 0} psd {14 0} salblock {28 0} extblock {111 0} polyres {128 0}
}

# An rppd as the PCell draws it, 0.5 um wide and length long, its body from (x, y):
# SalBlock 0.2 um past the body's sides, contact heads of 0.43 um GatPoly, pSD
# 0.18 um around them
proc rppd {x y length} {
    set top [expr {$y + $length}]
    return [join [list \
        [gds::rect $::layer(polyres) $x $y [expr {$x + 0.5}] $top] \
        [gds::rect $::layer(salblock) [expr {$x - 0.2}] $y [expr {$x + 0.7}] $top] \
        [gds::rect $::layer(psd) [expr {$x - 0.18}] [expr {$y - 0.61}] [expr {$x + 0.68}] [expr {$top + 0.61}]] \
        [gds::rect $::layer(gatpoly) $x [expr {$y - 0.43}] [expr {$x + 0.5}] $y] \
        [gds::rect $::layer(gatpoly) $x $top [expr {$x + 0.5}] [expr {$top + 0.43}]]] ""]
}

# EXTBlock the PCell draws over that rppd: bbox and area (um2)
proc expected {x y length} {
    set top [expr {$y + $length}]
    list [format "%.3f %.3f %.3f %.3f" [expr {$x - 0.2}] [expr {$y - 0.61}] [expr {$x + 0.7}] [expr {$top + 0.61}]] \
        [format %.4f [expr {0.9 * $length + 2 * 0.86 * 0.61}]]
}

proc write {name structures} {
    gds::write [file join $::scratch $name.gds] [gds::library $structures]
}

# Runs the script on a copy of the file; returns its exit status and output
proc run {name} {
    set path [file join $::scratch $name.gds]
    set status [catch {exec $::python $::script $path 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "extblock.py did not run: $output"
    }
    list $status $output
}

# EXTBlock polygons of the flattened top cell, each as its bbox and area
proc extblocks {name} {
    set path [file join $::scratch $name.gds]
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]
region = db.Region(top.begin_shapes_rec(layout.layer(111, 0))).merged()
for polygon in region.each():
    box = polygon.bbox().to_dtype(layout.dbu)
    print("%.3f %.3f %.3f %.3f|%.4f" % (box.left, box.bottom, box.right, box.top, polygon.area() * layout.dbu ** 2))
    }
    set result {}
    foreach line [split [string trim [exec $::python -c $code $path]] \n] {
        if {$line ne ""} {
            lappend result [split $line |]
        }
    }
    lsort $result
}

test extblock-1.1 {one rppd in a subcell: SalBlock and both heads, in the top cell's frame} -body {
    write one [list [gds::structure RES [list [rppd 0 0 10]]] \
        [gds::structure TOP [list [gds::sref RES 10 20]]]]
    lassign [run one] status
    list $status [extblocks one]
} -result [list 0 [list [expected 10 20 10]]]

test extblock-1.2 {two rppd of different lengths, one of them mirrored} -body {
    write two [list [gds::structure RES [list [rppd 0 0 10]]] \
        [gds::structure TOP [list [gds::sref RES 0 0] [rppd 5 0 35] \
            [gds::sref RES 20 10 -angle 180]]]]
    lassign [run two] status
    list $status [extblocks two]
} -result [list 0 [lsort [list [expected 0 0 10] [expected 5 0 35] [expected 19.5 0 10]]]]

proc bytes {name} {
    set channel [open [file join $::scratch $name.gds] rb]
    set data [read $channel]
    close $channel
    return $data
}

test extblock-1.3 {nothing without an rppd: an rhigh (nSD), a bare SalBlock, a gate; file left as it was} -body {
    write none [list [gds::structure TOP [list \
        [rppd 0 0 10] [gds::rect $::layer(nsd) -0.2 -0.7 0.7 10.7] \
        [gds::rect $::layer(salblock) 5 0 8 4] \
        [gds::rect $::layer(gatpoly) 10 0 10.5 6] [gds::rect $::layer(psd) 9 -1 12 7]]]]
    set before [bytes none]
    list [run none] [extblocks none] [expr {[bytes none] eq $before}]
} -match glob -result {{0 {*0 rppd, 0 EXTBlock polygons added}} {} 1}

test extblock-1.4 {a second run adds nothing} -body {
    write twice [list [gds::structure TOP [list [rppd 0 0 10]]]]
    run twice
    list [run twice] [extblocks twice]
} -match glob -result [list {0 {*1 rppd, 0 EXTBlock polygons added}} [list [expected 0 0 10]]]

test extblock-2.1 {missing file} -body {
    lindex [run absent] 0
} -result 1

test extblock-2.2 {unreadable file} -body {
    set channel [open [file join $scratch garbled.gds] w]
    puts $channel "not a stream file"
    close $channel
    run garbled
} -match glob -result {1 *extblock:*}

file delete -force $scratch
cleanupTests
