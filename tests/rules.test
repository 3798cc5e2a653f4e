# Known-answer tests for layout/rules.py on small GDS files written here

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::customMatch ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rules.py]
source [file join $root tests gds_writer.tcl]

# the Python with KLayout's module, as in .ci/run
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# Scratch folder

if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) rrbuf_rules_[pid]]
} else {
    set scratch [file join /tmp rrbuf_rules_[pid]]
}
file delete -force $scratch
file mkdir $scratch

# Layers and shapes

array set layer {
    activ {1 0} nsd_block {7 21} metal1 {8 0} metal2 {10 0} psd {14 0} metal3 {30 0}
    nwell {31 0} pwell_block {46 21} metal4 {50 0} metal5 {67 0} topmetal2 {134 0}
}

proc nplus {x0 y0 x1 y1} {
    gds::rect $::layer(activ) $x0 $y0 $x1 $y1
}

proc tie {x0 y0 x1 y1} {
    return [gds::rect $::layer(activ) $x0 $y0 $x1 $y1][gds::rect $::layer(psd) $x0 $y0 $x1 $y1]
}

proc metal {name x0 y0 x1 y1} {
    gds::rect $::layer($name) $x0 $y0 $x1 $y1
}

# Runs

# One top cell TOP holding the elements
proc layout {name elements} {
    gds::write [file join $::scratch $name.gds] [gds::library [list [gds::structure TOP $elements]]]
}

proc run {path args} {
    set streams {}
    foreach name {stdout stderr} {
        dict set streams $name [file join $::scratch $name.txt]
    }
    set status [catch {
        exec $::python $::script $path {*}$args > [dict get $streams stdout] 2> [dict get $streams stderr]
    } message options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "rules.py did not run: $message"
    }
    set result [dict create status $status]
    dict for {name file} $streams {
        set channel [open $file]
        dict set result $name [string trimright [read $channel] \n]
        close $channel
    }
    return $result
}

# Exactly two lines in name = number form, else an error
proc figures {path args} {
    set result [run $path {*}$args]
    if {[dict get $result status]} {
        error "rules.py failed: [dict get $result stderr]"
    }
    set lines [split [dict get $result stdout] \n]
    if {[llength $lines] != 2 ||
        ![regexp {^lu_b_max_um = ([0-9]+\.[0-9]{3})$} [lindex $lines 0] - distance] ||
        ![regexp {^wide_space_violations = ([0-9]+)$} [lindex $lines 1] - violations]} {
        error "unexpected output: [dict get $result stdout]"
    }
    return [list $distance $violations]
}

proc distance {elements} {
    lindex [figures [layout distance $elements]] 0
}

proc violations {elements} {
    lindex [figures [layout spacing $elements]] 1
}

# Rules named in the violation listing, sorted; the listing must match the count
proc listed {elements} {
    set path [layout listed $elements]
    set count [lindex [figures $path] 1]
    set result [run $path]
    set rules [lsort [regexp -all -inline -line {^(?:M[1-5]|TM2)\.[a-zA-Z]+} [dict get $result stderr]]]
    if {[llength $rules] != $count} {
        error "[llength $rules] violations listed, $count counted"
    }
    return $rules
}

proc failure {path args} {
    set result [run $path {*}$args]
    if {![dict get $result status]} {
        return "passed: [dict get $result stdout]"
    }
    if {[string length [dict get $result stdout]]} {
        return "failed with output: [dict get $result stdout]"
    }
    return [string trim [dict get $result stderr]]
}

# Flattened shapes of one layer in um as rules.py loads them, sorted: a box as x0 y0 x1 y1,
# any other polygon as its points
set flatten {
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, sys.argv[1])
import rules
try:
    layout, top = rules.load(sys.argv[2], sys.argv[4] if len(sys.argv) > 4 else "")
except rules.RuleError as error:
    sys.exit(f"rules: {error}")
unit = layout.dbu / 2
for polygon in rules.shapes(layout, top, sys.argv[3]).each():
    if polygon.is_box():
        box = polygon.bbox()
        points = [box.left, box.bottom, box.right, box.top]
    else:
        points = [value for point in polygon.each_point_hull() for value in (point.x, point.y)]
    print(" ".join(str(round(value * unit, 4)) for value in points))
}

proc flat {path layer args} {
    set output [exec $::python -c $::flatten [file join $::root layout] $path $layer {*}$args]
    lsort [split $output \n]
}

# Tolerance match

# The expected result is {low high}, the exact distance and that plus what the script may add
# (bisection step, grid margin and the printed 1 nm step), 4 nm at a 1 nm database unit.
proc bound {expected actual} {
    lassign $expected low high
    expr {[string is double -strict $actual] && $actual >= $low && $actual <= $high}
}
customMatch bound bound

proc exact {distance {room 0.004}} {
    list $distance [expr {$distance + $room}]
}

# Byte surgery

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Offset of the first record of a type, counted through the record lengths
proc find_record {data type} {
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length code
        if {$code == $type} {
            return $offset
        }
        incr offset $length
    }
    error "no record of type $type"
}


# LU.b distances

test lu-1.1 {N+ area 15 um from a tie} -body {
    distance [list [nplus 0 0 1 1] [tie 15 0 16 1]]
} -match bound -result [exact 15]

test lu-1.2 {N+ area 25 um from a tie} -body {
    distance [list [nplus 0 0 1 1] [tie 25 0 26 1]]
} -match bound -result [exact 25]

# The kit's LU.b deck flags an N+ area only if all of it lies beyond 20 um, so it passes this strip.
test lu-1.3 {far corner of a long N+ strip} -body {
    distance [list [nplus 0 0 30 1] [tie -3 0 -2 1]]
} -match bound -result [exact 32]

test lu-1.4 {worst point between two ties} -body {
    distance [list [nplus 0 0 30 1] [tie -2 0 -1 1] [tie 31.1 0 32 1]]
} -match bound -result [exact 16.05]

test lu-1.5 {tie diagonal from the N+ area} -body {
    distance [list [nplus 0 0 1 1] [tie 4 5 5 6]]
} -match bound -result [exact [expr {hypot(4, 5)}]]

test lu-1.6 {N+ area inside a ring of tie, whose hole is measured} -body {
    distance [list [nplus 0 0 1 1] [tie -10 -10 11 -9] [tie -10 10 11 11] [tie -10 -9 -9 10] [tie 10 -9 11 10]]
} -match bound -result [exact 9.5]

test lu-1.7 {worst point named on stderr} -body {
    set result [run [layout worst [list [nplus 0 0 1 1] [tie 4 5 5 6]]]]
    regexp {LU.b: worst point near \(([-0-9.]+), ([-0-9.]+)\)} [dict get $result stderr] - x y
    expr {hypot($x, $y) < 0.01}
} -result 1

test lu-2.1 {N+ area inside NWell ignored} -body {
    distance [list [nplus 0 0 1 1] [tie 15 0 16 1] [nplus 40 0 41 1] [gds::rect $layer(nwell) 39 -1 42 2]]
} -match bound -result [exact 15]

test lu-2.2 {tie inside NWell not counted} -body {
    distance [list [nplus 0 0 1 1] [tie 15 0 16 1] [gds::rect $layer(nwell) 14 -1 17 2] [tie 25 0 26 1]]
} -match bound -result [exact 25]

test lu-2.3 {N+ area and tie inside PWell block left out} -body {
    distance [list [nplus 0 0 1 1] [tie 15 0 16 1] [gds::rect $layer(pwell_block) 14 -1 17 2] \
        [tie 25 0 26 1] [nplus 60 0 61 1] [gds::rect $layer(pwell_block) 59 -1 62 2]]
} -match bound -result [exact 25]

test lu-2.4 {Activ under nSD block is not N+} -body {
    distance [list [nplus 0 0 1 1] [tie 15 0 16 1] [nplus 50 0 51 1] [gds::rect $layer(nsd_block) 49 -1 52 2]]
} -match bound -result [exact 15]

test lu-2.5 {N+ area partly inside NWell, measured from its outside part} -body {
    distance [list [nplus 0 0 20 1] [gds::rect $layer(nwell) -1 -1 10 2] [tie 25 0 26 1]]
} -match bound -result [exact 15]

test lu-3.1 {nearer N+ area first} -body {
    distance [list [tie 0 0 1 1] [nplus -11 0 -10 1] [nplus 18 0 19 1]]
} -match bound -result [exact 18]

test lu-3.2 {farther N+ area first} -body {
    distance [list [tie 0 0 1 1] [nplus 18 0 19 1] [nplus -11 0 -10 1]]
} -match bound -result [exact 18]

test lu-3.3 {two ties, nearer one second} -body {
    distance [list [nplus 0 0 1 1] [tie 30 0 31 1] [tie 12 0 13 1]]
} -match bound -result [exact 12]

test lu-3.4 {two ties, nearer one first} -body {
    distance [list [nplus 0 0 1 1] [tie 12 0 13 1] [tie 30 0 31 1]]
} -match bound -result [exact 12]

test lu-4.1 {no N+ area prints 0 and says so} -body {
    set result [run [layout notfet [list [tie 0 0 1 1] [nplus 5 0 6 1] [gds::rect $layer(nwell) 4 -1 7 2]]]]
    list [dict get $result status] [lindex [split [dict get $result stdout] \n] 0] \
        [string match "*no N+ area*" [dict get $result stderr]]
} -result {0 {lu_b_max_um = 0.000} 1}

test lu-4.2 {N+ area without any tie} -body {
    failure [layout notie [list [nplus 0 0 1 1]]]
} -match glob -result {*no substrate tie*}

test lu-4.3 {N+ area whose only tie is inside NWell} -body {
    failure [layout welltie [list [nplus 0 0 1 1] [tie 5 0 6 1] [gds::rect $layer(nwell) 4 -1 7 2]]]
} -match glob -result {*no substrate tie*}

# Wide-metal spacing on Metal1

# The kit's deck, run in KLayout 0.30.8 with its default shielding, passes the gaps of space-1.1,
# space-1.15, space-1.16 and space-3.1, which must stay flagged here.
test space-1.1 {0.5 um lines 0.20 um apart over 2 um} -body {
    listed [list [metal metal1 0 0 0.5 2] [metal metal1 0.7 0 1.2 2]]
} -result {M1.e}

test space-1.2 {0.5 um lines 0.25 um apart} -body {
    violations [list [metal metal1 0 0 0.5 2] [metal metal1 0.75 0 1.25 2]]
} -result 0

test space-1.3 {0.5 um lines exactly 0.22 um apart} -body {
    violations [list [metal metal1 0 0 0.5 2] [metal metal1 0.72 0 1.22 2]]
} -result 0

test space-1.4 {0.20 um apart over a 0.8 um run} -body {
    violations [list [metal metal1 0 0 0.5 2] [metal metal1 0.7 1.2 1.2 3.2]]
} -result 0

test space-1.5 {run of exactly 1 um, then 1.01 um} -body {
    list [violations [list [metal metal1 0 0 0.5 2] [metal metal1 0.7 1 1.2 3]]] \
        [violations [list [metal metal1 0 0 0.5 2] [metal metal1 0.7 0.99 1.2 3]]]
} -result {0 1}

test space-1.6 {two 0.3 um lines 0.20 um apart} -body {
    violations [list [metal metal1 0 0 0.3 2] [metal metal1 0.5 0 0.8 2]]
} -result 0

test space-1.7 {0.31 um line beside a 0.3 um line} -body {
    violations [list [metal metal1 0 0 0.31 2] [metal metal1 0.51 0 0.81 2]]
} -result 1

test space-1.8 {wide line drawn as two abutting rectangles} -body {
    violations [list [metal metal1 0 0 0.25 2] [metal metal1 0.25 0 0.5 2] [metal metal1 0.7 0 0.9 2]]
} -result 1

test space-1.9 {wide line drawn as two overlapping rectangles} -body {
    violations [list [metal metal1 0 0 0.3 2] [metal metal1 0.2 0 0.5 2] [metal metal1 0.7 0 0.9 2]]
} -result 1

test space-1.10 {narrow line first in the file} -body {
    violations [list [metal metal1 0.7 0 0.9 2] [metal metal1 0 0 0.5 2]]
} -result 1

test space-1.11 {wide line first in the file} -body {
    violations [list [metal metal1 0 0 0.5 2] [metal metal1 0.7 0 0.9 2]]
} -result 1

test space-1.12 {narrow line left of the wide line} -body {
    violations [list [metal metal1 0 0 0.2 2] [metal metal1 0.4 0 0.9 2]]
} -result 1

test space-1.13 {horizontal lines, narrow above and below} -body {
    list [violations [list [metal metal1 0 0 2 0.5] [metal metal1 0 0.7 2 0.9]]] \
        [violations [list [metal metal1 0 0.4 2 0.9] [metal metal1 0 0 2 0.2]]]
} -result {1 1}

test space-1.14 {wide line drawn as a path} -body {
    violations [list [gds::path $layer(metal1) 0.5 2 {0.25 0.25 0.25 1.75}] [metal metal1 0.7 0 0.9 2]]
} -result 1

test space-1.15 {gap seen from both wide lines counts once} -body {
    violations [list [metal metal1 0 0 0.5 2] [metal metal1 0.7 0 1.2 2] [metal metal1 1.4 0 1.9 2]]
} -result 2

test space-1.16 {notch between the wide arms of one polygon} -body {
    violations [list [gds::polygon $layer(metal1) {0 0 1.2 0 1.2 2.5 0.7 2.5 0.7 0.5 0.5 0.5 0.5 2.5 0 2.5}]]
} -result 1

test space-1.17 {wide line beside a line that widens halfway} -body {
    violations [list [metal metal1 0 0 0.5 3] [metal metal1 0.7 0 0.9 1.5] [metal metal1 0.7 1.5 1.2 3]]
} -result 1

test space-1.18 {violation listed with its space, run and place} -body {
    set result [run [layout detail [list [metal metal1 0 0 0.5 2] [metal metal1 0.7 0.5 1.2 3]]]]
    lsearch -inline -all [split [dict get $result stderr] \n] M1*
} -result {{M1.e metal1: space 0.200 um, run 1.500 um at (0.600, 1.250)}}

test space-1.19 {horizontal gap listed with x and y in order} -body {
    set result [run [layout across [list [metal metal1 0 0 2 0.5] [metal metal1 0.5 0.7 3 1.2]]]]
    lsearch -inline -all [split [dict get $result stderr] \n] M1*
} -result {{M1.e metal1: space 0.200 um, run 1.500 um at (1.250, 0.600)}}

# Metal2 to Metal5

test space-2.1 {Metal2 0.5 um lines 0.22 um apart over 2 um} -body {
    listed [list [metal metal2 0 0 0.5 2] [metal metal2 0.72 0 1.22 2]]
} -result {M2.e}

test space-2.2 {the same pair on Metal1} -body {
    violations [list [metal metal1 0 0 0.5 2] [metal metal1 0.72 0 1.22 2]]
} -result 0

test space-2.3 {Metal2 lines 0.35 um wide, then 0.4 um wide} -body {
    list [violations [list [metal metal2 0 0 0.35 2] [metal metal2 0.57 0 0.92 2]]] \
        [violations [list [metal metal2 0 0 0.4 2] [metal metal2 0.62 0 0.97 2]]]
} -result {0 1}

test space-2.4 {Metal3, Metal4 and Metal5} -body {
    listed [list [metal metal3 0 0 0.5 2] [metal metal3 0.72 0 1.22 2] \
        [metal metal4 0 0 0.5 2] [metal metal4 0.72 0 1.22 2] \
        [metal metal5 0 0 0.5 2] [metal metal5 0.72 0 1.22 2]]
} -result {M3.e M4.e M5.e}

# Lines above 10 um

test space-3.1 {Metal1 12 um lines 0.5 um apart over 12 um} -body {
    listed [list [metal metal1 0 0 12 12] [metal metal1 12.5 0 24.5 12]]
} -result {M1.f}

test space-3.2 {Metal1 12 um lines 0.5 um apart over 9 um} -body {
    violations [list [metal metal1 0 0 12 12] [metal metal1 12.5 3 24.5 15]]
} -result 0

test space-3.3 {Metal1 12 um lines 0.2 um apart break both rules} -body {
    listed [list [metal metal1 0 0 12 12] [metal metal1 12.2 0 24.2 12]]
} -result {M1.e M1.f}

test space-3.4 {narrow strip inside the gap cuts the 12 um run} -body {
    listed [list [metal metal1 0 0 12 12] [metal metal1 12.2 3 12.36 9] [metal metal1 12.55 0 24.55 12]]
} -result {M1.e M1.e}

test space-3.5 {Metal3 12 um lines 0.5 um apart over 12 um} -body {
    listed [list [metal metal3 0 0 12 12] [metal metal3 12.5 0 24.5 12]]
} -result {M3.f}

# TopMetal2

test space-4.1 {TopMetal2 6 um lines 4 um apart over 60 um} -body {
    listed [list [metal topmetal2 0 0 6 60] [metal topmetal2 10 0 16 60]]
} -result {TM2.bR}

test space-4.2 {TopMetal2 6 um lines 4 um apart over 40 um} -body {
    violations [list [metal topmetal2 0 0 6 40] [metal topmetal2 10 0 16 40]]
} -result 0

test space-4.3 {TopMetal2 lines exactly 5 um wide} -body {
    violations [list [metal topmetal2 0 0 5 60] [metal topmetal2 9 0 14 60]]
} -result 0

# Counting

test space-5.1 {violations on two layers counted together} -body {
    violations [list [metal metal1 0 0 0.5 2] [metal metal1 0.7 0 1.2 2] \
        [metal metal2 0 0 0.5 2] [metal metal2 0.72 0 1.22 2]]
} -result 2

test space-5.2 {spacing and LU.b in one file} -body {
    lassign [figures [layout both [list [nplus 0 0 1 1] [tie 15 0 16 1] [metal metal1 0 0 0.5 2] [metal metal1 0.7 0 1.2 2]]]] \
        distance count
    list [bound [exact 15] $distance] $count
} -result {1 1}

# Hierarchy

set leaf [gds::structure LEAF [list [metal metal1 1 0 3 1]]]

test hierarchy-1.1 {SREF rotated by 90 degrees} -body {
    flat [gds::write [file join $scratch rotated.gds] [gds::library [list $leaf \
        [gds::structure TOP [list [gds::sref LEAF 10 20 -angle 90]]]]]] metal1
} -result {{9.0 21.0 10.0 23.0}}

test hierarchy-1.2 {SREF reflected, then rotated by 90 degrees} -body {
    flat [gds::write [file join $scratch reflected.gds] [gds::library [list $leaf \
        [gds::structure TOP [list [gds::sref LEAF 0 0 -angle 90 -reflect 1]]]]]] metal1
} -result {{0.0 1.0 1.0 3.0}}

test hierarchy-1.3 {reflected AREF, 2 columns and 2 rows} -body {
    flat [gds::write [file join $scratch array.gds] [gds::library [list $leaf \
        [gds::structure TOP [list [gds::aref LEAF 2 2 {0 0} {20 0} {0 10} -reflect 1]]]]]] metal1
} -result {{1.0 -1.0 3.0 0.0} {1.0 4.0 3.0 5.0} {11.0 -1.0 13.0 0.0} {11.0 4.0 13.0 5.0}}

test hierarchy-1.4 {two levels, 90 then 180 degrees} -body {
    flat [gds::write [file join $scratch levels.gds] [gds::library [list $leaf \
        [gds::structure MID [list [gds::sref LEAF 10 0 -angle 90]]] \
        [gds::structure TOP [list [gds::sref MID 100 0 -angle 180]]]]]] metal1
} -result {{90.0 -3.0 91.0 -1.0}}

test hierarchy-1.5 {rotated AREF with a slanted lattice} -body {
    flat [gds::write [file join $scratch lattice.gds] [gds::library [list $leaf \
        [gds::structure TOP [list [gds::aref LEAF 3 1 {0 0} {30 6} {0 5} -angle 270]]]]]] metal1
} -result {{0.0 -3.0 1.0 -1.0} {10.0 -1.0 11.0 1.0} {20.0 1.0 21.0 3.0}}

test hierarchy-1.6 {LU.b across the hierarchy} -body {
    set child [gds::structure FET [list [nplus 10 0 11 1]]]
    lindex [figures [gds::write [file join $scratch fet.gds] [gds::library [list $child \
        [gds::structure TOP [list [gds::sref FET 100 0 -angle 90] [tie 99 -5 100 -4]]]]]]] 0
} -match bound -result [exact 15]

test hierarchy-2.1 {two top cells without a name} -body {
    failure [gds::write [file join $scratch tops.gds] [gds::library [list $leaf \
        [gds::structure OTHER [list [metal metal1 0 0 1 1]]]]]]
} -match glob -result {*2 top cells*}

test hierarchy-2.2 {two top cells, one named} -body {
    figures [file join $scratch tops.gds] OTHER
} -result {0.000 0}

test hierarchy-2.3 {named cell missing} -body {
    failure [file join $scratch tops.gds] NOKIT
} -match glob -result {*no cell NOKIT*}

test hierarchy-2.4 {reference to a missing cell} -body {
    failure [layout missing [list [gds::sref GHOST 0 0]]]
} -match glob -result {*missing cell GHOST*}

test hierarchy-2.5 {cell containing itself} -body {
    failure [gds::write [file join $scratch loop.gds] [gds::library [list \
        [gds::structure TOP [list [gds::sref LOOP 0 0]]] \
        [gds::structure LOOP [list [gds::sref LOOP 5 0]]]]]]
} -match glob -result {rules: *loop.gds: *}

test hierarchy-2.6 {magnification of 2} -body {
    flat [gds::write [file join $scratch magnified.gds] [gds::library [list $leaf \
        [gds::structure TOP [list [gds::sref LEAF 0 0 -magnification 2]]]]]] metal1
} -result {{2.0 0.0 6.0 2.0}}

test hierarchy-2.7 {Metal1 turned by 45 degrees} -body {
    failure [gds::write [file join $scratch slanted.gds] [gds::library [list $leaf \
        [gds::structure TOP [list [gds::sref LEAF 0 0 -angle 45]]]]]]
} -match glob -result {*metal1 is not Manhattan*}

# The far corner of the square lies at (-0.7071, 0.7071), level with the tie.
test hierarchy-2.8 {LU.b on an N+ area turned by 45 degrees} -body {
    set child [gds::structure FET [list [nplus 0 0 1 1]]]
    lindex [figures [gds::write [file join $scratch turned.gds] [gds::library [list $child \
        [gds::structure TOP [list [gds::sref FET 0 0 -angle 45] [tie 15 0 16 1]]]]]]] 0
} -match bound -result [exact [expr {15 + sqrt(0.5)}]]

# Shapes

test shapes-1.1 {flush path, type 0} -body {
    flat [layout flush [list [gds::path $layer(metal1) 0.2 0 {0 0 2 0 2 1}]]] metal1
} -result {{0.0 -0.1 0.0 0.1 1.9 0.1 1.9 1.0 2.1 1.0 2.1 -0.1}}

test shapes-1.2 {square-ended path, type 2} -body {
    flat [layout square [list [gds::path $layer(metal1) 0.2 2 {0 0 2 0 2 1}]]] metal1
} -result {{-0.1 -0.1 -0.1 0.1 1.9 0.1 1.9 1.1 2.1 1.1 2.1 -0.1}}

test shapes-1.3 {L-shaped polygon in both orientations} -body {
    set points {0 0 3 0 3 1 1 1 1 3 0 3}
    set reversed [concat {*}[lreverse [lmap {x y} $points {list $x $y}]]]
    lmap points [list $points $reversed] {
        flat [layout ell [list [gds::polygon $layer(metal1) $points]]] metal1
    }
} -result {{{0.0 0.0 0.0 3.0 1.0 3.0 1.0 1.0 3.0 1.0 3.0 0.0}} {{0.0 0.0 0.0 3.0 1.0 3.0 1.0 1.0 3.0 1.0 3.0 0.0}}}

test shapes-1.4 {BOX element read, text with a magnification ignored} -body {
    flat [layout box [list [gds::box $layer(metal1) 0 0 2 1] [gds::text $layer(metal1) 1 0.5 out]]] metal1
} -result {{0.0 0.0 2.0 1.0}}

test shapes-1.5 {database unit of 5 nm} -body {
    set gds::dbu 0.005
    try {
        lassign [figures [layout coarse [list [nplus 0 0 1 1] [tie 15 0 16 1] [metal metal1 0 0 0.5 2] \
            [metal metal1 0.7 0 1.2 2]]]] distance count
    } finally {
        set gds::dbu 0.001
    }
    list [bound [exact 15 0.015] $distance] $count
} -result {1 1}

test shapes-1.6 {non-Manhattan shape on a layer that is not checked} -body {
    figures [layout slanted [list [gds::polygon {5 0} {0 0 2 0 1 1}] [metal metal1 0 0 1 1]]]
} -result {0.000 0}

test shapes-2.1 {non-Manhattan polygon on Metal1} -body {
    failure [layout triangle [list [gds::polygon $layer(metal1) {0 0 2 0 1 1}]]]
} -match glob -result {*not Manhattan*}

test shapes-2.2 {non-Manhattan path on Metal2} -body {
    failure [layout bent [list [gds::path $layer(metal2) 0.2 0 {0 0 1 1}]]]
} -match glob -result {*not Manhattan*}

test shapes-2.3 {round-ended path} -body {
    failure [layout round [list [gds::path $layer(metal1) 0.2 1 {0 0 2 0}]]]
} -match glob -result {*metal1 is not Manhattan*}

# Damaged files

set good [layout good [list [metal metal1 0 0 0.5 2] [metal metal1 0.7 0 1.2 2]]]
set data [bytes $good]
set xy [find_record $data 0x10]

test damage-1.1 {missing file} -body {
    failure [file join $scratch absent.gds]
} -match glob -result {*no such file}

test damage-1.2 {empty file} -body {
    failure [gds::write [file join $scratch empty.gds] ""]
} -match glob -result {rules: *empty.gds: Stream has unknown format*}

test damage-1.3 {file cut inside a record} -body {
    failure [gds::write [file join $scratch cut.gds] [string range $data 0 $xy+9]]
} -match glob -result {rules: *Unexpected end-of-file*}

test damage-1.4 {file cut before ENDLIB} -body {
    failure [gds::write [file join $scratch short.gds] [string range $data 0 end-4]]
} -match glob -result {rules: *Unexpected end-of-file*}

test damage-1.5 {odd record length} -body {
    failure [gds::write [file join $scratch odd.gds] [string replace $data $xy $xy+1 [binary format S 43]]]
} -match glob -result {rules: *Odd record length*}

test damage-1.6 {record length below the header} -body {
    failure [gds::write [file join $scratch tiny.gds] [string replace $data $xy $xy+1 [binary format S 2]]]
} -match glob -result {rules: *Invalid record length*}

test damage-1.7 {record length past the end of the file} -body {
    failure [gds::write [file join $scratch long.gds] [string replace $data $xy $xy+1 [binary format S 30000]]]
} -match glob -result {rules: *Unexpected end-of-file*}

test damage-1.8 {record length two bytes too long} -body {
    binary scan $data @${xy}Su length
    failure [gds::write [file join $scratch shifted.gds] [string replace $data $xy $xy+1 [binary format S [incr length 2]]]]
} -match glob -result {rules: *shifted.gds: *Unexpected end-of-file*}

test damage-1.9 {unknown record type} -body {
    failure [gds::write [file join $scratch unknown.gds] [string replace $data $xy+2 $xy+2 [binary format c 0x60]]]
} -match glob -result {rules: *unknown.gds: *XY record expected*}

test damage-1.10 {record that does not belong inside an element} -body {
    set spacing [binary format Sucucu 6 0x18 2][binary format S 1]
    failure [gds::write [file join $scratch spacing.gds] [string range $data 0 $xy-1]$spacing[string range $data $xy end]]
} -match glob -result {rules: *spacing.gds: *XY record expected*}

test damage-1.11 {XY record with the wrong data type} -body {
    failure [gds::write [file join $scratch datatype.gds] [string replace $data $xy+3 $xy+3 [binary format c 2]]]
} -match glob -result {rules: *datatype.gds: *XY record expected*}

test damage-1.12 {no UNITS record} -body {
    set units [find_record $data 0x03]
    failure [gds::write [file join $scratch nounits.gds] [string replace $data $units $units+19 ""]]
} -match glob -result {*no UNITS record}

test damage-1.13 {not a GDS stream} -body {
    failure [gds::write [file join $scratch text.gds] "lu_b_max_um = 0\n"]
} -match glob -result {rules: *text.gds: Stream has unknown format*}

# The reader drops the shape with a warning, which must not pass as a clean layout.
test damage-1.14 {boundary of two points} -body {
    set element [gds::record BOUNDARY][gds::record LAYER 8][gds::record DATATYPE 0][gds::record XY 0 0 1000 1000 0 0][gds::record ENDEL]
    failure [layout twopoints [list $element [metal metal1 0 0 0.5 2]]]
} -match glob -result {rules: *BOUNDARY with less than 3 points*}

# Layout against its netlist

set labelled [layout labelled [list [metal metal1 0 0 0.5 2] [gds::text $layer(metal1) 0.2 1 A] \
    [metal metal1 0.8 0 1.3 2] [gds::text $layer(metal1) 1.0 1 B]]]

proc netlist {name text} {
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test netlist-1.1 {every port labelled in the top cell} -body {
    figures $labelled TOP [netlist both "* extracted \"unclosed \{brace\n.subckt TOP A\n+ B\nX0 A B A A nmos\n.ends"]
} -result {0.000 0}

test netlist-1.2 {a port without a label} -body {
    failure $labelled TOP [netlist third ".subckt TOP A B C\n.ends"]
} -match glob -result {*port C of TOP * has no label*}

test netlist-1.3 {a netlist of another cell} -body {
    failure $labelled TOP [netlist other ".subckt OTHER A B\n.ends"]
} -match glob -result {*defines no subcircuit TOP*}

test netlist-1.4 {missing netlist} -body {
    failure $labelled TOP [file join $scratch absent.spice]
} -match glob -result {*no such netlist}

# The kit's own library

set stdcell [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
    ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]

test kit-1.1 {standard-cell library, one cell named} -body {
    lindex [figures $stdcell sg13g2_dfrbp_1] 1
} -result 0

test kit-1.2 {standard-cell library without a cell name} -body {
    failure $stdcell
} -match glob -result {*84 top cells*}

file delete -force $scratch
cleanupTests
