# rrbuf_bias layout from the PDK's sg13_hv and rppd generators (run by make layout)

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_cell rrbuf_bias

# Block procedures

# The geometry that unit_geometry gives, for devices whose via columns are
# shorter than 1 um: Via1 pieces that start at the lowest Via1 edge are the
# columns, the rest is the gate strip.
proc small_geometry {name} {
    lassign [mag_rects $name] rects
    set bbox [unit_bbox $rects]
    set vias [lsort -real -index 0 [dict get $rects via1]]
    set bottom [tcl::mathfunc::min {*}[lmap rect $vias {lindex $rect 1}]]
    set columns {}
    set gate {}
    foreach rect $vias {
        lassign $rect x1 y1 x2 y2
        if {abs($y1 - $bottom) > 1e-6} {
            set gate [union $gate $rect]
            continue
        }
        set last [lindex $columns end]
        if {[llength $last] && $x1 <= [lindex $last 2] + 1e-6 && $y1 == [lindex $last 1]} {
            lset columns end 2 [expr {max($x2, [lindex $last 2])}]
        } else {
            lappend columns $rect
        }
    }
    lassign $gate gx1 gy1 gx2 gy2
    return [dict create bbox $bbox \
        columns [lmap column $columns {expr {([lindex $column 0] + [lindex $column 2]) / 2.0}}] \
        column_bottom [tcl::mathfunc::max {*}[lmap column $columns {lindex $column 1}]] \
        column_top [tcl::mathfunc::min {*}[lmap column $columns {lindex $column 3}]] \
        gate $gate gate_x [expr {($gx1 + $gx2) / 2.0}]]
}

# A unit in its own guard ring. The fingers are 40 um to 80 um tall, and their
# middles would lie more than 20 um from a row's tap lines (LU.a, LU.b). The
# gate is contacted at both ends, because with the bottom end bare the ring's
# implant comes within 0.22 um of the gate (pSD.j).
proc guarded_unit {name type w l nf} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $nf guard 1 \
        topc 1 botc 1 conn_gates 1 viasrc 90 viadrn 90 viagate 100]]
    sg13g2::${type}_draw $params
    save $name
    set ::units($name) [unit_geometry $name]
}

# Via columns stop 0.6 um short of the finger, so that their Metal2 ends keep
# 0.21 um from the gate strip on fingers of 1 um and 2 um (M2.b).
proc small_unit {name type w l} {
    load $name
    box values 0 0 0 0
    set cover [expr {min(90, int(100 * (1.0 - 0.6 / $w)))}]
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf 1 guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc $cover viadrn $cover viagate 100]]
    sg13g2::${type}_draw $params
    save $name
    set ::units($name) [small_geometry $name]
}

# Snake rppd from the PDK generator, bar contacts off (CntB.h1). The generator
# pops one box more than it pushes, hence the spare pushbox. It also leaves the
# poly between the last finger and its end contact out, 0.13 um of it, which
# opens the resistor; the bridge is painted here as the first end has it.
proc resistor {name w l segments} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sg13g2::rppd_defaults] [list w $w l $l nx $segments snake 1 \
        guard 0 bar 0]]
    pushbox
    pushbox
    sg13g2::rppd_draw $params
    save $name

    lassign [mag_rects $name] rects labels
    foreach terminal {R1 R2} {
        lassign [dict get $labels $terminal] x y
        set head {}
        foreach rect [dict get $rects poly] {
            lassign $rect x1 y1 x2 y2
            if {$x1 <= $x && $x <= $x2} {set head [union $head $rect]}
        }
        lassign $head hx1 hy1 hx2 hy2
        foreach rect [dict get $rects ppolyres] {
            lassign $rect x1 y1 x2 y2
            if {abs($x1 - $hx1) > 1e-6 || abs($x2 - $hx2) > 1e-6} continue
            if {$y2 < $hy1 && $hy1 - $y2 < 0.5} {
                paint_box poly $x1 $y2 $x2 $hy1
            } elseif {$y1 > $hy2 && $y1 - $hy2 < 0.5} {
                paint_box poly $x1 $hy2 $x2 $y1
            }
        }
    }
    save $name

    lassign [mag_rects $name] rects labels
    set bbox {}
    dict for {layer list} $rects {
        foreach rect $list {set bbox [union $bbox $rect]}
    }
    set ::units($name) [dict create bbox $bbox terminals [list [dict get $labels R1] [dict get $labels R2]]]
}

# Width of items placed side by side, gap apart
proc items_width {items {gap ""}} {
    if {$gap eq ""} {set gap $::unit_gap}
    set width [expr {-$gap}]
    foreach item $items {
        lassign [dict get $::units([lindex $item 0]) bbox] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap}]
    }
    return $width
}

# Row placement as in row: items side by side, centred on x = 0 unless the left
# edge is given, bottoms at y, gap apart (unit_gap unless given)
proc place_items {y items {gap ""} {left ""}} {
    if {$gap eq ""} {set gap $::unit_gap}
    set width [expr {-$gap}]
    foreach item $items {
        lassign [dict get $::units([lindex $item 0]) bbox] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap}]
    }
    if {$left eq ""} {
        set left [expr {-$width / 2.0}]
    }
    set x [snap $left]
    set xmin $x
    set placed {}
    foreach item $items {
        lassign [dict get $::units([lindex $item 0]) bbox] x1 y1 x2 y2
        set dx [snap [expr {$x - $x1}]]
        set dy [snap [expr {$y - $y1}]]
        getcell [lindex $item 0] child 0 0 parent $dx $dy
        lappend placed [list $dx $dy]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    return [list $placed $xmin [expr {$x - $gap}]]
}

# Metal2 strap down or up a column to a Metal3 track
proc strap {x from to} {
    paint_box metal2 [expr {$x - 0.1}] [expr {min($from, $to) - 0.15}] [expr {$x + 0.1}] [expr {max($from, $to) + 0.15}]
}

# A row of small devices whose columns are too short for tracks over them:
# Metal2 straps take every column down to its net's track below the row. Gates
# go up to tracks above, as in row. Returns the row's extent.
proc low_row {y items sd_nets gate_nets {left ""}} {
    set track_ys [dict create]
    set index 0
    foreach net $sd_nets {
        dict set track_ys $net [snap [expr {$y + 0.15 + $index * $::track_pitch}]]
        incr index
    }
    set device_y [expr {$y + [llength $sd_nets] * $::track_pitch + 0.4}]
    lassign [place_items $device_y $items "" $left] placed xmin xmax

    set sd_vias [dict create]
    set gate_vias [dict create]
    set stubs {}
    set gate_top ""
    foreach item $items offset $placed {
        lassign $item cell nets gate_net
        lassign $offset dx dy
        set geometry $::units($cell)
        if {[llength $nets] != [llength [dict get $geometry columns]]} {
            error "low_row: $cell has [llength [dict get $geometry columns]] columns, [llength $nets] nets given"
        }
        foreach column [dict get $geometry columns] net $nets {
            if {![dict exists $track_ys $net]} {
                error "low_row: no track for $net"
            }
            set x [expr {$column + $dx}]
            strap $x [dict get $track_ys $net] [expr {[dict get $geometry column_bottom] + $dy}]
            dict lappend sd_vias $net $x
        }
        lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
        set stub_x [snap [expr {[dict get $geometry gate_x] + $dx}]]
        lappend stubs [list $gate_net $stub_x [expr {($gy1 + $gy2) / 2.0 + $dy}]]
        dict lappend gate_vias $gate_net $stub_x
        set gate_top [expr {$gate_top eq "" ? $gy2 + $dy : max($gate_top, $gy2 + $dy)}]
    }
    dict for {net y_track} $track_ys {
        if {![dict exists $sd_vias $net]} {
            error "low_row: no column on $net"
        }
        add_track $net $y_track [dict get $sd_vias $net]
    }

    set index 0
    set gate_ys [dict create]
    foreach net $gate_nets {
        set y_track [snap [expr {$gate_top + 0.55 + $index * $::track_pitch}]]
        dict set gate_ys $net $y_track
        add_track $net $y_track [dict get $gate_vias $net]
        incr index
    }
    foreach stub $stubs {
        lassign $stub net stub_x stub_bottom
        paint_box metal2 [expr {$stub_x - 0.15}] $stub_bottom [expr {$stub_x + 0.15}] [expr {[dict get $gate_ys $net] + 0.15}]
    }
    return [list $xmin $y $xmax [expr {$gate_top + 0.55 + ($index - 1) * $::track_pitch + 0.15}]]
}

# One unit with its left edge at left and its bottom at y, a Metal3 track over
# each column at the given heights and its gate track above the gate strip.
# Returns its extent.
proc side_unit {cell nets gate_net left y track_ys} {
    lassign [place_items $y [list [list $cell]] "" $left] placed xmin xmax
    lassign [lindex $placed 0] dx dy
    set geometry $::units($cell)
    foreach column [dict get $geometry columns] net $nets y_track $track_ys {
        add_track $net [snap $y_track] [list [expr {$column + $dx}]]
    }
    lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
    set stub_x [snap [expr {[dict get $geometry gate_x] + $dx}]]
    set y_gate [snap [expr {$gy2 + $dy + 0.55}]]
    paint_box metal2 [expr {$stub_x - 0.15}] [expr {($gy1 + $gy2) / 2.0 + $dy}] \
        [expr {$stub_x + 0.15}] [expr {$y_gate + 0.15}]
    add_track $gate_net $y_gate [list $stub_x]
    return [list $xmin $y $xmax [expr {$y_gate + 0.15}]]
}

# Resistors side by side, 1.5 um apart so that their SalBlock and EXTBlock stay
# apart: terminals in the lower half go to tracks below the row, the others to
# tracks above it
proc resistor_row {y items low_nets high_nets {left ""}} {
    set track_ys [dict create]
    set index 0
    foreach net $low_nets {
        dict set track_ys $net [snap [expr {$y + 0.15 + $index * $::track_pitch}]]
        incr index
    }
    set body_y [expr {$y + [llength $low_nets] * $::track_pitch + 0.4}]
    lassign [place_items $body_y $items 1.5 $left] placed xmin xmax
    set top [expr {$body_y + [tcl::mathfunc::max {*}[lmap item $items {
        lassign [dict get $::units([lindex $item 0]) bbox] x1 y1 x2 y2
        expr {$y2 - $y1}
    }]]}]
    set index 0
    foreach net $high_nets {
        dict set high_ys $net [snap [expr {$top + 0.55 + $index * $::track_pitch}]]
        incr index
    }

    set vias [dict create]
    foreach item $items offset $placed {
        lassign $item cell nets
        lassign $offset dx dy
        lassign [dict get $::units($cell) bbox] x1 y1 x2 y2
        foreach terminal [dict get $::units($cell) terminals] net $nets {
            lassign $terminal x y_terminal
            set x [snap [expr {$x + $dx}]]
            set y_terminal [expr {$y_terminal + $dy}]
            if {$y_terminal < ($y1 + $y2) / 2.0 + $dy} {
                set y_track [dict get $track_ys $net]
            } else {
                set y_track [dict get $high_ys $net]
            }
            strap $x $y_track $y_terminal
            dict lappend vias [list $net $y_track] $x
        }
    }
    dict for {key xs} $vias {
        lassign $key net y_track
        add_track $net $y_track $xs
    }
    return [list $xmin $y $xmax [expr {$top + 0.55 + (max($index, 1) - 1) * $::track_pitch + 0.15}]]
}

# Units

guarded_unit rrbuf_bias_nunit sg13_hv_nmos 40 4 1
guarded_unit rrbuf_bias_ncascode sg13_hv_nmos 50 2 1
small_unit rrbuf_bias_nswitch sg13_hv_nmos 6.5 16
guarded_unit rrbuf_bias_punit sg13_hv_pmos 40 4 2
guarded_unit rrbuf_bias_pdummy sg13_hv_pmos 40 4 1
guarded_unit rrbuf_bias_pcascode sg13_hv_pmos 80 2 1
unit rrbuf_bias_pswitch sg13_hv_pmos 5.5 8 2
small_unit rrbuf_bias_n1l06 sg13_hv_nmos 1 0.6
small_unit rrbuf_bias_n2l06 sg13_hv_nmos 2 0.6
small_unit rrbuf_bias_n4l06 sg13_hv_nmos 4 0.6
small_unit rrbuf_bias_n1l30 sg13_hv_nmos 1 30
small_unit rrbuf_bias_ntriode sg13_hv_nmos 1 3.45
small_unit rrbuf_bias_nswleg sg13_hv_nmos 2 3
small_unit rrbuf_bias_p2l05 sg13_hv_pmos 2 0.5
small_unit rrbuf_bias_p4l05 sg13_hv_pmos 4 0.5
small_unit rrbuf_bias_p8l05 sg13_hv_pmos 8 0.5
small_unit rrbuf_bias_p2l30 sg13_hv_pmos 2 30
small_unit rrbuf_bias_ptriode sg13_hv_pmos 1.8 2.75
small_unit rrbuf_bias_pswleg sg13_hv_pmos 6 3

# The rppd of 70 um, 210 um, 105 um and 315 um are snakes of 4, 6, 3 and 9
# fingers. Magic extracts each bend and end as a little more length (0.53 um to
# 0.88 um a bend), so the fingers are that much shorter than the schematic's
# length over the count. Two fingers of 35 um would put the end contacts 0.98 um
# apart, too close for their EXTBlock (EXTB.b).
resistor rrbuf_bias_rcn 0.5 17.04 4
resistor rrbuf_bias_rcn_lp 0.5 34.53 6
resistor rrbuf_bias_rcp 0.5 34.55 3
resistor rrbuf_bias_rcp_lp 0.5 34.53 9

load rrbuf_bias

# NMOS block, bottom up

# Bias units: the reference diode in the middle, its three LP units and the
# sinks around it, a dummy at each end, then the VCN replica
set nunit rrbuf_bias_nunit
set members [dict create \
    ref [list $nunit {VSS IBIAS} IBIAS] lp [list $nunit {VSS XREF} IBIAS] \
    bp [list $nunit {VSS VBP} VBN] bpl [list $nunit {VSS XNBP} VBN] \
    swp [list $nunit {VSS VSWP} VBN] cp [list $nunit {VSS VCP} VBN]]
set items [pattern_items {cp bpl lp bpl ref bp lp bpl lp swp} $members [list $nunit {VSS VSS} VSS]]
lappend items [list rrbuf_bias_ncascode {XCN1 VCN} VCN]
set box [row 0 $items {VSS IBIAS XREF VBP XNBP VSWP VCP VCN XCN1} {IBIAS VBN VSS VCN}]
set extent $box
set y [expr {[lindex $box 3] + 0.8}]
set ntaps [list [expr {$y + 0.2}]]
set y [expr {$y + 1.3}]

# VSWN replica and the slow pull-offs
set items [list \
    [list rrbuf_bias_nswitch {XSWN VSWN} VSWN] \
    [list rrbuf_bias_n1l30 {VBN VSS} PD] \
    [list rrbuf_bias_n1l30 {VSWN VSS} PD]]
set box [low_row $y $items {VSWN XSWN VBN VSS} {VSWN PD}]
set extent [union $extent $box]
set y [expr {[lindex $box 3] + 0.8}]
lappend ntaps [expr {$y + 0.2}]
set y [expr {$y + 1.3}]

# inverters, switches, pull-offs and the triode legs, at the right
set items [list \
    [list rrbuf_bias_n1l06 {PDB VSS} PD] \
    [list rrbuf_bias_n1l06 {LPB VSS} LP] \
    [list rrbuf_bias_n2l06 {IBIAS VSS} PD] \
    [list rrbuf_bias_n1l06 {VCN VSS} PD] \
    [list rrbuf_bias_n2l06 {IBIAS VBN} PDB] \
    [list rrbuf_bias_n4l06 {IBIAS XREF} LP] \
    [list rrbuf_bias_n4l06 {VBP XNBP} LP] \
    [list rrbuf_bias_n2l06 {XCN3 XCN4} LPB] \
    [list rrbuf_bias_ntriode {XCN2 XCN4} VCN] \
    [list rrbuf_bias_ntriode {XCN4 VSS} VCN] \
    [list rrbuf_bias_nswleg {XSWN VSS} VSWN]]
set right [expr {[lindex $extent 2] - [items_width $items]}]
set box [low_row $y $items {PDB LPB IBIAS VCN VBN XREF VBP XNBP XCN3 XCN4 XCN2 XSWN VSS} \
    {PD LP PDB LPB VCN VSWN} $right]
set extent [union $extent $box]

# Replica degeneration rppd, bulk on the substrate, beside the small devices. Their
# tracks start above those of the small devices, whose gate tracks start above the
# rppd's lower tracks; the two sets share the trunks' x range.
set items [list \
    [list rrbuf_bias_rcn {XCN1 XCN3}] \
    [list rrbuf_bias_rcn_lp {XCN3 XCN2}] \
    [list rrbuf_bias_rcp {XCP3 XCP1}] \
    [list rrbuf_bias_rcp_lp {XCP2 XCP3}]]
set box [resistor_row [expr {$y + 13 * $track_pitch + 0.3}] $items {XCN1 XCN3 XCN2 XCP3 XCP2} {XCP1 XCP3} \
    [lindex $extent 0]]
set extent [union $extent $box]
set nblock $extent

# substrate ring and tap lines, tied to VSS
lassign $nblock x1 y1 x2 y2
set nring [list [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.0}]]
tap_ring $nring sg13g2::hvsubconn_guard_draw hvpsd
foreach tap_y $ntaps {
    tap_line [lindex $nring 0] [lindex $nring 2] $tap_y hvpsc hvpsd
}

# XSWP well: the VSWP replica, bulk on its source

set y [expr {[lindex $nring 3] + 3.0 + 1.2}]
set box [row $y [list [list rrbuf_bias_pswitch {XSWP VSWP XSWP} VSWP]] {VSWP XSWP} {VSWP}]
lassign $box x1 y1 x2 y2
set swpwell [list [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.0}]]
tap_ring $swpwell sg13g2::hvnwell_draw hvnsd

# VDD well, bottom up

# Bias units: the VBP diode with its three LP units, the VSWN and VCN sources,
# a dummy at each end
set y [expr {[lindex $swpwell 3] + 4.5 + 1.2}]
set punit rrbuf_bias_punit
set members [dict create \
    bp [list $punit {VDD VBP VDD} VBP] bpl [list $punit {VDD XPBP VDD} VBP] \
    swn [list $punit {VDD VSWN VDD} VBP] cn [list $punit {VDD VCN VDD} VBP]]
set items [pattern_items {swn bpl bp bpl bpl cn} $members [list rrbuf_bias_pdummy {VDD VDD} VDD]]
set box [row $y $items {VDD VBP XPBP VSWN VCN} {VBP VDD}]
set extent $box
set units_top [lindex $box 3]

# The VCP replica's 80 um finger stands at the row's right end, and the small
# rows fill the space beside it. Its tracks cross the units' fingers low down,
# clear of the row's own tracks. The tap lines stop short of it.
set box [side_unit rrbuf_bias_pcascode {XCP1 VCP} VCP [expr {[lindex $extent 2] + 1.2}] $y \
    [list [expr {$y + 5.0}] [expr {$y + 5.6}]]]
set tap_end [expr {[lindex $box 0] - 1.0}]
set extent [union $extent $box]
set y [expr {$units_top + 0.8}]
set ptaps [list [expr {$y + 0.2}]]
set y [expr {$y + 1.3}]

# slow pull-offs
set items [list \
    [list rrbuf_bias_p2l30 {VBP VDD} PDB] \
    [list rrbuf_bias_p2l30 {VSWP VDD} PDB]]
set box [low_row $y $items {VBP VSWP VDD} {PDB}]
set extent [union $extent $box]
set y [expr {[lindex $box 3] + 0.8}]
lappend ptaps [expr {$y + 0.2}]
set y [expr {$y + 1.3}]

# inverters, switches, the VCP triode leg and the VSWP leg
set items [list \
    [list rrbuf_bias_p2l05 {PDB VDD} PD] \
    [list rrbuf_bias_p2l05 {LPB VDD} LP] \
    [list rrbuf_bias_p8l05 {VBP XPBP} LPB] \
    [list rrbuf_bias_p4l05 {XCP3 XCP4} LP] \
    [list rrbuf_bias_ptriode {XCP2 XCP4} VCP] \
    [list rrbuf_bias_ptriode {XCP4 VDD} VCP] \
    [list rrbuf_bias_pswleg {XSWP VDD} VSWP] \
    [list rrbuf_bias_p2l30 {VCP VDD} PDB]]
set box [low_row $y $items {PDB LPB VBP XPBP XCP3 XCP4 XCP2 XSWP VCP VDD} \
    {PD LP LPB VCP VSWP PDB}]
set extent [union $extent $box]
lassign $extent x1 y1 x2 y2
set vddwell [list [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.0}]]
tap_ring $vddwell sg13g2::hvnwell_draw hvnsd
foreach tap_y $ptaps {
    tap_line [lindex $vddwell 0] $tap_end $tap_y hvnsc hvnsd
}

# Trunks

set trunk_nets {VSS PD PDB IBIAS XREF VBN XNBP VSWP XSWN VSWN XCN1 XCN3 XCN2 XCN4 VCN \
    LP LPB XCP4 XCP2 XCP3 XCP1 VCP XSWP XPBP VBP VDD}
set trunk_x [trunk_positions $trunk_nets 1.0]

# ring ties on each trunk's crossing of its own ring, top and bottom
foreach {net ring} [list VSS $nring XSWP $swpwell VDD $vddwell] {
    set x [dict get $trunk_x $net]
    stack $net $x [lindex $ring 1]
    stack $net $x [lindex $ring 3]
}
set reach [draw_trunks $trunk_x]

trunk_ports {IBIAS PD LP PDB LPB VBN VBP VCN VCP VSWN VSWP VDD VSS} $trunk_x $reach
finish_cell
