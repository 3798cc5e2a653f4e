# rrbuf_sum layout from the PDK's sg13_hv generators and the kit's rppd PCell (run by make layout)

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set script_folder [file dirname [file normalize [info script]]]
begin_cell rrbuf_sum

# Small units

# A device under about 2 um wide has source and drain columns too short for the
# tracks of a row of small devices, so its Metal2 columns are carried down to give
# every unit the same span. The gate strip stays on top.
proc small_unit {name type w l nf span} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $nf guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 50 viadrn 50 viagate 100]]
    sg13g2::${type}_draw $params
    save $name

    lassign [mag_rects $name] rects
    set columns {}
    set gate {}
    set first_gate {}
    foreach rect [dict get $rects via1] {
        lassign $rect x1 y1 x2 y2
        if {($y1 + $y2) / 2.0 < $w / 2.0} {
            lappend columns $rect
        } else {
            set gate [union $gate $rect]
            if {![llength $first_gate] || $x1 < [lindex $first_gate 0]} {set first_gate $rect}
        }
    }
    set bbox [unit_bbox $rects]

    # merge via pieces of one column, then extend each column's Metal2 down
    set merged {}
    foreach rect [lsort -real -index 0 $columns] {
        set last [lindex $merged end]
        if {[llength $last] && [lindex $rect 0] <= [lindex $last 2] + 1e-6} {
            lset merged end [union $last $rect]
        } else {
            lappend merged $rect
        }
    }
    set top [tcl::mathfunc::min {*}[lmap rect $merged {lindex $rect 3}]]
    set bottom [expr {min($top - $span, [lindex $bbox 1])}]
    set xs {}
    foreach rect $merged {
        set x [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
        lappend xs $x
        paint_box metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [lindex $rect 3]
    }
    save $name
    lset bbox 1 $bottom

    set ::units($name) [dict create bbox $bbox columns $xs column_bottom $bottom column_top $top \
        gate $gate gate_x [expr {([lindex $first_gate 0] + [lindex $first_gate 2]) / 2.0}]]
}

# Well or substrate tie as a row unit: a vertical tap strip with its Metal1 and
# one Via1 column, tied by the row's own supply track and a pad above it for the
# gate track. At 64 um and more a PMOS finger's middle lies over 20 um from the
# tap lines above and below (LU.a), so the widest PMOS rows get one of these,
# and so does the middle of the class-AB NMOS row (LU.b).
proc tap_unit {name height {diffusion hvnsd} {contact hvnsc}} {
    load $name
    box values 0 0 0 0
    set half [expr {$height / 2.0}]
    paint_box $diffusion -0.4 -$half 0.4 $half
    paint_box $contact -0.12 [expr {-$half + 0.3}] 0.12 [expr {$half - 0.3}]
    paint_box metal1 -0.2 [expr {-$half + 0.2}] 0.2 [expr {$half + 1.0}]
    paint_box via1 -0.1 [expr {-$half + 0.6}] 0.1 [expr {0.9 * $half}]
    paint_box metal2 -0.15 [expr {-$half + 0.5}] 0.15 [expr {0.9 * $half + 0.1}]
    paint_square via1 0 [expr {$half + 0.7}] 0.2
    paint_square metal2 0 [expr {$half + 0.7}] 0.4
    save $name
    set ::units($name) [unit_geometry $name]
}

# Resistors

# Bent rppd come from the kit's KLayout PCell, because Magic's own snake generator
# stops with an unbalanced box stack. The cells are read back with gds readonly,
# which keeps the PCell's layers (EXTBlock included); rppd.py lists each cell's
# two Metal1 terminals in a side file. The PCell library writes each module it
# preprocesses under a fixed name in the temporary folder and deletes it after the
# import, so two drawings at once (fault copies build side by side) would delete each
# other's modules: rppd.py gets a temporary folder of its own in the cell's build folder.
proc resistor_cells {specs} {
    set gds [file join [pwd] rppd_cells.gds]
    set tmp [file join [pwd] tmp]
    file mkdir $tmp
    exec env TMPDIR=$tmp $::env(PYTHON_EXE) [file join $::script_folder rppd.py] $gds {*}$specs
    gds readonly true
    gds read $gds
    set channel [open $gds.pins r]
    foreach line [split [string trim [read $channel]] \n] {
        set ::resistors([lindex $line 0]) [lrange $line 1 end]
    }
    close $channel
}

# Places resistor cells left to right, centred on x = 0 with the bottom of their
# bodies at y, and runs each terminal on Metal2 to a track of its net below the
# row (bottom terminals) or above it (top terminals). items: {cell {net net}},
# the nets in the order of the side file's terminals. Returns the extent, tracks
# included.
proc resistor_row {y items} {
    set gap 1.2
    set width [expr {-$gap}]
    foreach item $items {
        lassign [lindex $::resistors([lindex $item 0]) 0] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap}]
    }
    set x [snap [expr {-$width / 2.0}]]
    set xmin $x
    set pins {}
    set ymax $y
    foreach item $items {
        lassign $item cell nets
        lassign $::resistors($cell) bbox first second
        lassign $bbox x1 y1 x2 y2
        set dx [snap [expr {$x - $x1}]]
        set dy [snap [expr {$y - $y1}]]
        getcell $cell child 0 0 parent $dx $dy
        foreach pin [list $first $second] net $nets {
            lassign $pin px1 py1 px2 py2
            set px [snap [expr {($px1 + $px2) / 2.0 + $dx}]]
            set py [snap [expr {($py1 + $py2) / 2.0 + $dy}]]
            lappend pins [list $net $px $py [expr {$py > $y + ($y2 - $y1) / 2.0}]]
        }
        set ymax [expr {max($ymax, $y2 - $y1 + $y)}]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    set xmax [expr {$x - $gap}]

    # one track a net on each side, in the order the terminals come
    set xs [dict create]
    foreach pin $pins {
        lassign $pin net px py top
        dict lappend xs $top,$net $px
    }
    set count(0) 0
    set count(1) 0
    dict for {key pin_xs} $xs {
        lassign [split $key ,] top net
        if {$top} {
            set ty [snap [expr {$ymax + 1.2 + $count(1) * $::track_pitch}]]
        } else {
            set ty [snap [expr {$y - 1.2 - $count(0) * $::track_pitch}]]
        }
        incr count($top)
        add_track $net $ty $pin_xs
        dict set track_y $key $ty
    }
    foreach pin $pins {
        lassign $pin net px py top
        set ty [dict get $track_y $top,$net]
        foreach layer {metal1 metal2} {paint_square $layer $px $py $::pad_size}
        paint_square via1 $px $py $::via_size
        paint_box metal2 [expr {$px - 0.15}] [expr {min($py, $ty) - 0.15}] [expr {$px + 0.15}] [expr {max($py, $ty) + 0.15}]
    }
    set low [expr {$y - 1.2 - max($count(0) - 1, 0) * $::track_pitch - 0.45}]
    set high [expr {$count(1) ? $ymax + 1.2 + ($count(1) - 1) * $::track_pitch + 0.45 : $ymax}]
    return [list $xmin $low $xmax $high]
}

# MIM capacitor with its centre at x y. The top plate runs on TopMetal1 to a
# Metal5 island at its left, and each plate drops to Metal3 there, from where a
# jumper at y_top or y_bottom reaches its net's trunk.
proc cap_unit {name size x y top_net bottom_net trunk_x} {
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
    save $name
    load $::cell
    getcell $name child 0 0 parent $x $y

    set half [expr {$size / 2.0 + 0.6}]
    set island_x [expr {$x - $half - 2.2}]
    paint_square metal5 $island_x $y 2.0
    paint_box metal6 [expr {$island_x - 1.0}] [expr {$y - 1.0}] [expr {$x - $size / 2.0 + 1.5}] [expr {$y + 1.0}]
    paint_square via5 $island_x $y 0.62
    set tab_y [expr {$y - $half - 1.5}]
    paint_box metal5 [expr {$x - 1.0}] [expr {$tab_y - 1.0}] [expr {$x + 1.0}] [expr {$y - $half + 0.1}]

    foreach {net px py} [list $top_net [expr {$island_x + 0.6}] [expr {$y + 0.6}] $bottom_net $x $tab_y] {
        foreach layer {metal3 metal4} {paint_square $layer $px $py $::pad_size}
        paint_square via3 $px $py $::via_size
        paint_square via4 $px $py $::via_size
        set trunk [dict get $trunk_x $net]
        paint_box metal3 [expr {$px - 0.2}] [expr {$py - 0.15}] [expr {$trunk + 0.2}] [expr {$py + 0.15}]
        paint_square via3 $trunk $py $::via_size
        lappend ::stacks [list $net $trunk $py]
    }
    return [list [expr {$island_x - 1.0}] [expr {$tab_y - 1.0}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Rings

# Substrate ring around one group of rows, so that the ring's sides stay close
# to tall NMOS fingers (LU.b)
proc substrate_ring {extent} {
    lassign $extent x1 y1 x2 y2
    set ring [list [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.0}]]
    tap_ring $ring sg13g2::hvsubconn_guard_draw hvpsd
    lappend ::substrate_rings $ring
    return $ring
}
set substrate_rings {}

set substrate_rings {}

# Columns

# The block is folded into three columns side by side: the NMOS rings, the
# PMOS well, and the resistors with the top sources above them. Each column is
# a cell of its own, drawn centred on x = 0 as rows are, and placed with its top
# level with the others'. Its tracks, ring stacks and rings are kept in the
# column's coordinates and move with it. The trunks are drawn in rrbuf_sum, one
# set over each column.
proc begin_column {name} {
    load $name
    set ::tracks {}
    set ::stacks {}
    set ::substrate_rings {}
    set ::well_rings {}
}

proc end_column {name extent} {
    save $name
    set ::columns($name) [dict create extent $extent tracks $::tracks stacks $::stacks \
        substrate_rings $::substrate_rings well_rings $::well_rings]
}

proc shifted {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Places a column with the left and top of its extent at x and top, and moves
# its records with it. Returns the placed extent.
proc place_column {name x top} {
    set column $::columns($name)
    lassign [dict get $column extent] x1 y1 x2 y2
    set dx [snap [expr {$x - $x1}]]
    set dy [snap [expr {$top - $y2}]]
    load $::cell
    getcell $name child 0 0 parent $dx $dy
    set tracks {}
    foreach track [dict get $column tracks] {
        lassign $track net y xs
        lappend tracks [list $net [expr {$y + $dy}] [lmap value $xs {expr {$value + $dx}}]]
    }
    set stacks {}
    foreach stack [dict get $column stacks] {
        lassign $stack net sx sy
        lappend stacks [list $net [expr {$sx + $dx}] [expr {$sy + $dy}]]
    }
    dict set column tracks $tracks
    dict set column stacks $stacks
    foreach key {substrate_rings well_rings} {
        dict set column $key [lmap ring [dict get $column $key] {shifted $ring $dx $dy}]
    }
    dict set column extent [shifted [dict get $column extent] $dx $dy]
    dict set column x $dx
    set ::columns($name) $column
    return [dict get $column extent]
}

# Units

unit rrbuf_sum_source sg13_hv_pmos 64 4 1
unit rrbuf_sum_pcascode sg13_hv_pmos 80 2 1
unit rrbuf_sum_ncascode sg13_hv_nmos 50 2 1
unit rrbuf_sum_mirror sg13_hv_nmos 27.5 3.2 1
unit rrbuf_sum_nunit sg13_hv_nmos 40 4 1
unit rrbuf_sum_punit sg13_hv_pmos 40 4 2
unit rrbuf_sum_pfloat sg13_hv_pmos 60 1 1
unit rrbuf_sum_nfloat sg13_hv_nmos 18 1 1
unit rrbuf_sum_preplica sg13_hv_pmos 36 1 1
unit rrbuf_sum_pswitch sg13_hv_pmos 40 0.5 1
unit rrbuf_sum_nswitch sg13_hv_nmos 20 0.6 1
tap_unit rrbuf_sum_tap64 64
tap_unit rrbuf_sum_tap80 80
tap_unit rrbuf_sum_tap60 60
tap_unit rrbuf_sum_subtap18 18 hvpsd hvpsc

set nspan 5.8
small_unit rrbuf_sum_nreplica sg13_hv_nmos 10 1 1 $nspan
small_unit rrbuf_sum_nout sg13_hv_nmos 4.5 0.6 1 $nspan
small_unit rrbuf_sum_nfoot sg13_hv_nmos 4 0.6 1 $nspan
small_unit rrbuf_sum_ndelay sg13_hv_nmos 10 4 1 $nspan
small_unit rrbuf_sum_noff sg13_hv_nmos 1 0.6 1 $nspan
set pspan 6.4
small_unit rrbuf_sum_plp sg13_hv_pmos 8 0.5 1 $pspan
small_unit rrbuf_sum_pout sg13_hv_pmos 5 0.5 1 $pspan
small_unit rrbuf_sum_poff sg13_hv_pmos 2 0.5 1 $pspan
small_unit rrbuf_sum_pslow sg13_hv_pmos 2 30 1 $pspan

# Resistors: name, w, l of one stripe, bends. A stripe's l gives the PCell's own
# total, (b + 1) l + b (2 w / 1.85 + 0.18 um), as the schematic's length.
resistor_cells {
    rrbuf_sum_rs:8:84:0
    rrbuf_sum_rslp:4:80.99:2
    rrbuf_sum_rb:8:112:0
    rrbuf_sum_rblp:4:81.74:1
    rrbuf_sum_rbs:1:105:0
    rrbuf_sum_rbslp:1:77.8:3
    rrbuf_sum_rdummy:1:84:0
}

# NMOS column, bottom up

begin_column rrbuf_sum_nmos

# bottom mirror, ABBA twice, with the small NMOS row under it in one ring
set mirror rrbuf_sum_mirror
set members [dict create a [list $mirror {DP1 SB1} FB] b [list $mirror {DP2 SB2} FB]]
set dummy [list $mirror {VSS VSS} VSS]
set items {}
foreach {unit_name nets gate} {
    rrbuf_sum_noff {VABN VSS} PD
    rrbuf_sum_noff {DP1 VSS} PDD
    rrbuf_sum_nout {XABN VSS} XABN
    rrbuf_sum_nreplica {VABN XABN} VABN
    rrbuf_sum_noff {PDDB VSS} PDD
    rrbuf_sum_noff {PDD XDL} PDB
    rrbuf_sum_ndelay {XDL VSS} VBN
    rrbuf_sum_nfoot {XABC3 VSS} PDB
    rrbuf_sum_noff {DP2 VSS} PDD
} {
    lappend items [list $unit_name $nets $gate]
}
set y 0
set box [row $y $items {VABN DP1 XABN VSS PDDB PDD XDL XABC3 DP2} {PD PDD XABN VABN PDB VBN}]
set extent $box
set tap_y [expr {[lindex $box 3] + 1.0}]
set y [expr {[lindex $box 3] + 2.1}]
set box [row $y [pattern_items {a b b a a b b a} $members $dummy] {DP1 SB1 VSS SB2 DP2} {FB VSS}]
set extent [union $extent $box]
set ring [substrate_ring $extent]
tap_line [lindex $ring 0] [lindex $ring 2] $tap_y hvpsc hvpsd
set column_extent $ring

# bottom cascodes in a ring of their own: at 50 um a finger's middle is 25 um
# from the ring's top and bottom, so its sides must stay within 20 um (LU.b)
set ncascode rrbuf_sum_ncascode
set y [expr {[lindex $ring 3] + 1.5 + 1.2}]
set members [dict create a [list $ncascode {FB DP1} VCN] b [list $ncascode {VGN DP2} VCN]]
set box [row $y [pattern_items {a b b a a b b a} $members [list $ncascode {VSS VSS} VSS]] {FB DP1 VSS DP2 VGN} {VCN VSS}]
set ring [substrate_ring $box]
set column_extent [union $column_extent $ring]

# class-AB NMOS, its cascode and bias diodes, bias units and LP switches;
# the 40 um units at the row's ends, near the ring's sides, and a substrate
# tie in the middle
set items {}
foreach {unit_name nets gate} {
    rrbuf_sum_nunit {VBS VSS} VBN
    rrbuf_sum_nunit {VABP VSS} VBN
    rrbuf_sum_nswitch {XB1 VSS} LPB
    rrbuf_sum_nfloat {XABC2 XABC3} XABC2
    rrbuf_sum_nfloat {XABC1 XABC2} XABC1
    rrbuf_sum_nfloat {VABC XABC1} VABC
    rrbuf_sum_subtap18 {VSS} VSS
    rrbuf_sum_nfloat {VGP XAB} VABC
    rrbuf_sum_nfloat {XAB VGN} VABN
    rrbuf_sum_nfloat {FA FB} VABN
    rrbuf_sum_nswitch {XB2 VSS} LPB
    rrbuf_sum_nunit {VABP VSS} VBN
    rrbuf_sum_nunit {VBS VSS} VBN
} {
    lappend items [list $unit_name $nets $gate]
}
set y [expr {[lindex $ring 3] + 1.5 + 1.2}]
set box [row $y $items {VBS VSS VABP XB1 XB2 XABC3 XABC2 XABC1 VABC VGP XAB VGN FA FB} \
    {VBN LPB XABC2 XABC1 VABC VABN VSS}]
set ring [substrate_ring $box]
set column_extent [union $column_extent $ring]
end_column rrbuf_sum_nmos $column_extent

# PMOS column, in one VDD well with the top sources' well apart

begin_column rrbuf_sum_pmos
set ptaps {}
set y 0
set items {}
foreach {unit_name nets gate} {
    rrbuf_sum_pslow {VBS VDD} PDB
    rrbuf_sum_poff {VABP VDD} PDB
    rrbuf_sum_poff {DN1 VDD} PDDB
    rrbuf_sum_plp {XBS VDD} LP
    rrbuf_sum_pout {XABP VDD} XABP
    rrbuf_sum_poff {PDD VDD} PDB
    rrbuf_sum_poff {PDDB VDD} PDD
    rrbuf_sum_poff {DN2 VDD} PDDB
    rrbuf_sum_poff {VABC VDD} PDB
} {
    lappend items [list $unit_name $nets $gate]
}
set box [row $y $items {VBS VABP DN1 XBS VDD XABP PDD PDDB DN2 VABC} {PDB PDDB LP XABP PDD}]
set extent $box
lappend ptaps [expr {[lindex $box 3] + 1.0}]
set y [expr {[lindex $box 3] + 2.1}]

# class-AB PMOS beside the floating source's PMOS, their replica, LP switches
# of the top degeneration and the PMOS bias units
set items {}
foreach {unit_name nets gate} {
    rrbuf_sum_punit {VABN VDD VABN} VBP
    rrbuf_sum_pswitch {XS1 VDD} LP
    rrbuf_sum_preplica {VABP XABP} VABP
    rrbuf_sum_tap60 {VDD} VDD
    rrbuf_sum_pfloat {FB FA} VABP
    rrbuf_sum_pfloat {VGN VGP} VABP
    rrbuf_sum_tap60 {VDD} VDD
    rrbuf_sum_punit {VABC VDD VABC} VBP
    rrbuf_sum_pswitch {XS2 VDD} LP
    rrbuf_sum_punit {VABN VDD VABN} VBP
} {
    lappend items [list $unit_name $nets $gate]
}
set box [row $y $items {VABN VDD XS1 VABP XABP FB FA VGN VGP VABC XS2} {VBP LP VABP VDD}]
set extent [union $extent $box]
lappend ptaps [expr {[lindex $box 3] + 1.0}]
set y [expr {[lindex $box 3] + 2.1}]

# top cascodes, ABBA twice
set pcascode rrbuf_sum_pcascode
set members [dict create a [list $pcascode {FA DN1} VCP] b [list $pcascode {VGP DN2} VCP] \
    t [list rrbuf_sum_tap80 VDD VDD]]
set box [row $y [pattern_items {a b b a t a b b a} $members [list $pcascode {VDD VDD} VDD]] {FA DN1 VDD DN2 VGP} {VCP VDD}]
set extent [union $extent $box]

lassign $extent x1 y1 x2 y2
set vddwell [list [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.0}]]
tap_ring $vddwell sg13g2::hvnwell_draw hvnsd
foreach tap_y $ptaps {
    tap_line [lindex $vddwell 0] [lindex $vddwell 2] $tap_y hvnsc hvnsd
}
lappend well_rings $vddwell
end_column rrbuf_sum_pmos $vddwell

# Resistor column, with the top sources above their resistors

# degeneration resistors in one row: top sources' mirrored about the middle of
# their half, bottom mirror's likewise, dummies at the ends
begin_column rrbuf_sum_resistors
set items {
    {rrbuf_sum_rdummy {VSS VSS}}
    {rrbuf_sum_rslp {VDD XS1}}
    {rrbuf_sum_rs {XS1 XS1M}}
    {rrbuf_sum_rs {XS1M SS1}}
    {rrbuf_sum_rs {SS2 XS2M}}
    {rrbuf_sum_rs {XS2M XS2}}
    {rrbuf_sum_rslp {XS2 VDD}}
    {rrbuf_sum_rblp {VSS XB1}}
    {rrbuf_sum_rb {XB1 SB1}}
    {rrbuf_sum_rb {SB2 XB2}}
    {rrbuf_sum_rblp {XB2 VSS}}
    {rrbuf_sum_rbs {XBS SBS}}
    {rrbuf_sum_rbslp {VDD XBS}}
    {rrbuf_sum_rdummy {VSS VSS}}
}
set box [resistor_row 0 $items]
set ring [substrate_ring $box]

# top sources, five fingers each, mirrored about their replica c
set y [expr {[lindex $ring 3] + 3.0 + 1.2}]
set source rrbuf_sum_source
set members [dict create a [list $source {DN1 SS1} VBS] b [list $source {DN2 SS2} VBS] \
    c [list $source {SBS VBS} VBS] t [list rrbuf_sum_tap64 VDD VDD]]
set box [row $y [pattern_items {a b a b a t c t b a b a b} $members [list $source {VDD VDD} VDD]] \
    {DN1 SS1 VDD SBS VBS SS2 DN2} {VBS VDD}]
lassign $box x1 y1 x2 y2
set vddwell [list [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.0}]]
tap_ring $vddwell sg13g2::hvnwell_draw hvnsd
lappend well_rings $vddwell
end_column rrbuf_sum_resistors [union $ring $vddwell]

# Placement, tops aligned, 3 um between the rings of neighbouring columns
load rrbuf_sum
set column_names {rrbuf_sum_nmos rrbuf_sum_pmos rrbuf_sum_resistors}
set gap 3.0
set x 0
foreach name $column_names {
    set extent [place_column $name $x 0]
    set x [expr {[lindex $extent 2] + $gap}]
}

# Trunks

# One trunk a net over each column that uses it, in this order from the left
set trunk_order {
    VSS PD PDB PDD PDDB XDL LPB XB1 SB1 DP1 VCN FB VGN VABN XABN XAB XABC3 XABC2
    XABC1 VABC VBN VBS SBS XBS XS1 XS1M SS1 DN1 FA VCP VGP DN2 SS2 XS2M XS2 VABP XABP
    DP2 SB2 XB2 VBP LP VDD
}
foreach name $column_names {
    set column $columns($name)
    set nets {}
    foreach track [dict get $column tracks] {lappend nets [lindex $track 0]}
    foreach ring [dict get $column substrate_rings] {lappend nets VSS}
    foreach ring [dict get $column well_rings] {lappend nets VDD}
    set nets [lsort -unique $nets]
    set ordered [lmap net $trunk_order {expr {$net in $nets ? $net : [continue]}}]
    if {[llength $ordered] != [llength $nets]} {
        error "trunks: [llength $nets] nets in $name, [llength $ordered] in the trunk order"
    }
    set positions [dict create]
    dict for {net position} [trunk_positions $ordered 1.0] {
        dict set positions $net [expr {$position + [dict get $column x]}]
    }
    dict set columns($name) trunk_x $positions
}

# ring ties on the trunks
foreach name $column_names {
    set ::stacks [dict get $columns($name) stacks]
    set trunk_x [dict get $columns($name) trunk_x]
    foreach ring [dict get $columns($name) substrate_rings] {
        stack VSS [dict get $trunk_x VSS] [lindex $ring 1]
        stack VSS [dict get $trunk_x VSS] [lindex $ring 3]
    }
    foreach ring [dict get $columns($name) well_rings] {
        stack VDD [dict get $trunk_x VDD] [lindex $ring 1]
        stack VDD [dict get $trunk_x VDD] [lindex $ring 3]
    }
    dict set columns($name) stacks $::stacks
}

# PDD delay capacitor in the block's lower left corner, under the NMOS column,
# because it is the only device on Metal5 and TopMetal1
set ::stacks [dict get $columns(rrbuf_sum_nmos) stacks]
set left [lindex [dict get $columns(rrbuf_sum_nmos) extent] 0]
set bottom [tcl::mathfunc::min {*}[lmap name $column_names {lindex [dict get $columns($name) extent] 1}]]
cap_unit rrbuf_sum_delay 12 [expr {$left + 10.0}] [expr {$bottom + 9.0}] PDD VSS \
    [dict get $columns(rrbuf_sum_nmos) trunk_x]
dict set columns(rrbuf_sum_nmos) stacks $::stacks

# Nets in more than one column are joined by Metal3 jumpers in a band above
# the columns, from trunk to trunk
set top 0
foreach name [array names columns] {
    set top [expr {max($top, [lindex [dict get $columns($name) extent] 3])}]
}
set jumper_y [expr {$top + 1.5}]
foreach net $trunk_order {
    set ends [dict create]
    foreach name $column_names {
        if {[dict exists $columns($name) trunk_x $net]} {
            dict set ends $name [dict get $columns($name) trunk_x $net]
        }
    }
    if {[dict size $ends] < 2} continue
    set xs [dict values $ends]
    set low [expr {[tcl::mathfunc::min {*}$xs] - $track_width}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + $track_width}]
    paint_box metal3 $low [expr {$jumper_y - $track_width / 2.0}] $high [expr {$jumper_y + $track_width / 2.0}]
    dict for {name x} $ends {
        paint_square via3 $x $jumper_y $via_size
        dict lappend columns($name) stacks [list $net $x $jumper_y]
    }
    set jumper_y [expr {$jumper_y + $track_pitch}]
}

# tracks and trunks, a column at a time
set port_x [dict create]
set port_reach [dict create]
foreach name $column_names {
    set ::tracks [dict get $columns($name) tracks]
    set ::stacks [dict get $columns($name) stacks]
    set trunk_x [dict get $columns($name) trunk_x]
    set reach [draw_trunks $trunk_x]
    dict for {net span} $reach {
        if {![dict exists $port_reach $net] || [lindex $span 1] > [lindex [dict get $port_reach $net] 1]} {
            dict set port_reach $net $span
            dict set port_x $net [dict get $trunk_x $net]
        }
    }
}

trunk_ports {DN1 DN2 DP1 DP2 VGP VGN VBN VBP VCN VCP PD PDB LP LPB VDD VSS} $port_x $port_reach
finish_cell
