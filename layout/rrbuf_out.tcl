# rrbuf_out layout from the PDK's sg13_hv and cap_cmim generators (run by make layout)

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_cell rrbuf_out

# Units of this block

# A 1 um finger is too short for two tracks on its via columns, and below the 1 um
# that unit_geometry takes for a column, so each column's Metal2 is carried further
# down and the geometry is read here with that drop. The columns cover 70 % of the
# finger, because at 90 % their Metal2 comes 0.19 um from the gate pad (M2.b).
proc short_unit {name type w l drop} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf 1 guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 70 viadrn 70 viagate 100]]
    sg13g2::${type}_draw $params
    save $name
    lassign [mag_rects $name] rects
    set bbox [unit_bbox $rects]
    set columns {}
    set gate {}
    foreach rect [dict get $rects via1] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 > 0.5} {
            # the generator writes a column as abutting pieces
            set last [lindex $columns end]
            if {[llength $last] && abs($x1 - [lindex $last 2]) < 1e-6 && $y1 == [lindex $last 1]} {
                lset columns end 2 $x2
            } else {
                lappend columns $rect
            }
        } elseif {$y2 - $y1 > 0.1} {
            set gate [union $gate $rect]
        }
    }
    if {[llength $columns] != 2 || ![llength $gate]} {
        error "short_unit: $name has [llength $columns] via columns"
    }
    set top [lindex $columns 0 3]
    set bottom [expr {[lindex $columns 0 1] - $drop}]
    foreach rect $columns {
        lassign $rect x1 y1 x2 y2
        paint_box metal2 [expr {$x1 - 0.04}] $bottom [expr {$x2 + 0.04}] $y1
    }
    save $name
    set bbox [union $bbox [list [lindex $bbox 0] $bottom [lindex $bbox 2] $top]]
    set ::units($name) [dict create bbox $bbox \
        columns [lmap rect [lsort -real -index 0 $columns] {expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}}] \
        column_bottom $bottom column_top $top gate $gate \
        gate_x [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]]
}

# One square MIM unit, centred on its origin, plates left bare for the landings
proc mim_unit {name side} {
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side guard 0 doports 0]]
    save $name
}

# Landings

# Every landing sits north of a plate whose Metal5 edge is at y = edge and ends in
# a Via4 at (x, edge + 1.1) on the net's trunk. Via4 keeps 0.81 um from the MIM
# (MIM.i), the top plate's TopVia1 1.17 um from the MIM contact, and the top plate's
# Metal5 island 0.6 um from the bottom plate.
set landing_rise 1.1

proc reach {net x y} {
    lappend ::stacks [list $net $x $y]
}

proc bottom_landing {net x edge half} {
    set y [expr {$edge + $::landing_rise}]
    paint_box metal5 [expr {$x - $half}] [expr {$edge - 0.3}] [expr {$x + $half}] [expr {$y + 0.4}]
    paint_square via4 $x $y 0.6
    paint_square metal4 $x $y 0.8
    reach $net $x $y
}

# side is +1 or -1: the TopVia1 lies 1.3 um that way from the Via4
proc top_landing {net x edge side} {
    set y [expr {$edge + $::landing_rise}]
    set via_x [expr {$x + $side * 1.3}]
    paint_box metal5 [expr {min($x, $via_x) - 0.41}] [expr {$y - 0.5}] [expr {max($x, $via_x) + 0.41}] [expr {$y + 0.5}]
    paint_square via5 $via_x $y 0.62
    paint_box metal6 [expr {$via_x - 0.85}] [expr {$edge - 1.3}] [expr {$via_x + 0.85}] [expr {$y + 0.63}]
    paint_square via4 $x $y 0.2
    paint_square metal4 $x $y 0.4
    reach $net $x $y
}

# Wide lines

# The output pair carries the load current, so its OUT, VDD and VSS tracks are
# widened with Via2 bars on every column and a Via3 block on the trunk.
proc widen_tracks {first last nets width trunk_x} {
    foreach track [lrange $::tracks $first $last] {
        lassign $track net y xs
        if {$net ni $nets} continue
        set x [dict get $trunk_x $net]
        set half [expr {$width / 2.0}]
        set low [expr {min($x - 0.75, [tcl::mathfunc::min {*}$xs] - 0.3)}]
        set high [expr {max($x + 0.75, [tcl::mathfunc::max {*}$xs] + 0.3)}]
        paint_box metal3 $low [expr {$y - $half}] $high [expr {$y + $half}]
        foreach column $xs {
            paint_box via2 [expr {$column - 0.1}] [expr {$y - $half + 0.2}] [expr {$column + 0.1}] [expr {$y + $half - 0.2}]
        }
        paint_box via3 [expr {$x - 0.55}] [expr {$y - $half + 0.2}] [expr {$x + 0.55}] [expr {$y + $half - 0.2}]
    }
}

proc widen_trunks {nets width trunk_x reach} {
    foreach net $nets {
        set x [dict get $trunk_x $net]
        lassign [dict get $reach $net] low high
        paint_box metal4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
    }
}

# Units

unit rrbuf_out_mop sg13_hv_pmos 5 0.5 8
unit rrbuf_out_mon sg13_hv_nmos 4.5 0.6 8
unit rrbuf_out_offp sg13_hv_pmos 2 0.5 1
short_unit rrbuf_out_offn sg13_hv_nmos 1 0.6 0.45

# 1.73 pF as two units: 2 x 24.03^2 um2 of area plus perimeter is within 0.1 % of the
# single 34 x 34 um plate, and the generator draws at most 30 um a side.
set miller_side 24.03
set miller_units 2
set gate_side 18
mim_unit rrbuf_out_miller $miller_side
mim_unit rrbuf_out_gate $gate_side

load rrbuf_out

# Trunks, P side to the left and N side to the right. The capacitor landings sit on
# the trunks, and OUT, VDD and VSS are wide.
set trunk_x [dict create VDD -34 VGP -29 CMP -6 PDB -3 OUT 0 PD 3 CMN 6 VSS 29 VGN 34]
set wide_nets {OUT VDD VSS}
set wide_track 1.4
set wide_trunk 1.5

# Capacitors, below y = 0

# XCM1 to the left and XCM2 to the right, drawn alike as mirror images. Units of each
# are stacked downwards, their bottom plates bridged in Metal5 and their top plates
# in TopMetal1, and both bottom plates land on one OUT tab between the two.
set plate [expr {$miller_side / 2.0 + 0.6}]
set gap 1.0
set bridge 1.5
foreach {net side} {CMP -1 CMN 1} {
    set x [expr {$side * ($gap / 2.0 + $plate)}]
    for {set index 0} {$index < $miller_units} {incr index} {
        set y [expr {-$plate - $index * (2 * $plate + $gap)}]
        getcell rrbuf_out_miller child 0 0 parent [snap $x] [snap $y]
        if {$index > 0} {
            set upper [expr {$y + 2 * $plate + $gap}]
            paint_box metal5 [expr {$x - $bridge}] [expr {$y + $plate - 0.2}] [expr {$x + $bridge}] [expr {$upper - $plate + 0.2}]
            paint_box metal6 [expr {$x - $bridge}] [expr {$y + $plate - 0.8 - 0.2}] [expr {$x + $bridge}] [expr {$upper - $plate + 0.8 + 0.2}]
        }
    }
    top_landing $net [dict get $trunk_x $net] 0 $side
}
bottom_landing OUT 0 0 [expr {$gap / 2.0 + 2.0}]
set miller_bottom [expr {-$miller_units * (2 * $plate + $gap) + $gap}]

# gate capacitors outside the Miller pair, top plates on VDD and VGN
set gate_plate [expr {$gate_side / 2.0 + 0.6}]
foreach {top bottom side} {VDD VGP -1 VGN VSS 1} {
    set x [expr {$side * ($gap / 2.0 + 2 * $plate + $gap + $gate_plate)}]
    getcell rrbuf_out_gate child 0 0 parent [snap $x] [snap -$gate_plate]
    top_landing $top [dict get $trunk_x $top] 0 $side
    bottom_landing $bottom [dict get $trunk_x $bottom] 0 0.5
}
set cap_left [expr {-($gap / 2.0 + 2 * $plate + $gap + 2 * $gate_plate)}]

# Rings span every trunk, so each ring is tied where its trunk crosses it
set ring_left -36.5
set ring_right 36.5

# NMOS block: MON, then the VGN pull-off

set mon rrbuf_out_mon
set offn rrbuf_out_offn
set y 4.7
set extent {}
set first [llength $::tracks]
set saved_pitch $::track_pitch
set ::track_pitch 2.0
set box [row $y [list [list $mon {VSS OUT VSS OUT VSS OUT VSS OUT VSS} VGN]] {OUT VSS} {VGN}]
set ::track_pitch $saved_pitch
set wide_first $first
set wide_last [expr {[llength $::tracks] - 1}]
set extent [union $extent $box]
set y [expr {[lindex $box 3] + 0.8}]
set box [row $y [list [list $offn {VGN VSS} PD]] {VGN VSS} {PD}]
set extent [union $extent $box]
lassign $extent x1 y1 x2 y2
set nring [list $ring_left [expr {$y1 - 1.2}] $ring_right [expr {$y2 + 1.0}]]
tap_ring $nring sg13g2::hvsubconn_guard_draw hvpsd

# PMOS block in the VDD well: MOP, then the VGP pull-off

set mop rrbuf_out_mop
set offp rrbuf_out_offp
set y [expr {[lindex $nring 3] + 3.0 + 1.2}]
set extent {}
set first [llength $::tracks]
set ::track_pitch 2.0
set box [row $y [list [list $mop {VDD OUT VDD OUT VDD OUT VDD OUT VDD} VGP]] {OUT VDD} {VGP}]
set ::track_pitch $saved_pitch
set wide_tracks [list $wide_first $wide_last $first [expr {[llength $::tracks] - 1}]]
set extent [union $extent $box]
set y [expr {[lindex $box 3] + 0.8}]
set box [row $y [list [list $offp {VGP VDD} PDB]] {VGP VDD} {PDB}]
set extent [union $extent $box]
lassign $extent x1 y1 x2 y2
set vddwell [list $ring_left [expr {$y1 - 1.2}] $ring_right [expr {$y2 + 1.0}]]
tap_ring $vddwell sg13g2::hvnwell_draw hvnsd

# Trunks and ports

foreach {net ring} [list VSS $nring VDD $vddwell] {
    set x [dict get $trunk_x $net]
    stack $net $x [lindex $ring 1]
    stack $net $x [lindex $ring 3]
}

# every trunk runs up to the well ring's top line, where its port is labelled, so
# the top cell finds all nine ports on one line above the transistors
set port_y [lindex $vddwell 3]
dict for {net x} $trunk_x {
    reach $net $x $port_y
}
set reach [draw_trunks $trunk_x]
foreach {first last} $wide_tracks {
    widen_tracks $first $last $wide_nets $wide_track $trunk_x
}
widen_trunks $wide_nets $wide_trunk $trunk_x $reach

trunk_ports {VGP VGN OUT CMP CMN PD PDB VDD VSS} $trunk_x $reach

# The capacitors use Metal5 and TopMetal1, which the top cell's straps must avoid.
# Their extent goes beside the cell as CELL.keepout (layer x1 y1 x2 y2).
set channel [open $::cell.keepout w]
foreach layer {metal5 metal6} {
    puts $channel [format "%s %.3f %.3f %.3f %.3f" $layer $cap_left [snap $miller_bottom] [expr {-$cap_left}] 3.0]
}
close $channel

finish_cell
