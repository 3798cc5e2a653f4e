# rrbuf_input layout from the PDK's sg13_hv generators (run by make layout)

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_cell rrbuf_input

# Units

# Each half of the P pair is two 9.625 um fingers rather than one of 19.25 um,
# which fits the TP well into the width that the mirror rows set and makes it
# about 19 um lower. Magic draws them 9.63 um wide on its 5 nm grid, 0.05 % over
# the schematic and well inside the 1 % that LVS allows.
unit rrbuf_input_npair sg13_hv_nmos 10.5 6.5 1
unit rrbuf_input_ntail sg13_hv_nmos 10 4 2
unit rrbuf_input_nswitch sg13_hv_nmos 6.5 16 1
unit rrbuf_input_nmirror sg13_hv_nmos 6 4 2
unit rrbuf_input_ppair sg13_hv_pmos 9.625 3.5 2
unit rrbuf_input_pswitch sg13_hv_pmos 11 8 2
unit rrbuf_input_punit sg13_hv_pmos 10 4 2

load rrbuf_input

# NMOS block, bottom up

# 1:3 mirror: outputs a, b and c, diode d between outputs, common centroid over two rows
set npair rrbuf_input_npair
set ntail rrbuf_input_ntail
set nmirror rrbuf_input_nmirror
set nswitch rrbuf_input_nswitch
set out [list $nmirror {TN VSS TN} MIRN]
set members [dict create a $out b $out c $out d [list $nmirror {MIRN VSS MIRN} MIRN]]
set dummy [list $nmirror {VSS VSS VSS} VSS]

set y 0
set extent {}
foreach pattern {{c b d a} {a d b c}} {
    set box [row $y [pattern_items $pattern $members $dummy] {TN MIRN VSS} {MIRN VSS}]
    set extent [union $extent $box]
    set y [expr {[lindex $box 3] + 0.8}]
}
set ntaps [list [expr {$y + 0.2}]]
set y [expr {$y + 1.3}]

# tails, two units each, and the TP clamp (a tail unit on VBN) at the row's end
set tail [list $ntail {TN VSS TN} VBN]
set items [pattern_items {a a a a} [dict create a $tail] [list $ntail {VSS VSS VSS} VSS]]
lappend items [list $ntail {TP VDD TP} VBN]
set box [row $y $items {TN VSS TP VDD} {VBN VSS}]
set extent [union $extent $box]
set y [expr {[lindex $box 3] + 0.8}]
lappend ntaps [expr {$y + 0.2}]
set y [expr {$y + 1.3}]

# N pair, cross-coupled halves: a is XMN1 (INN, DN1), b is XMN2 (INP, DN2).
# At L 16 um the NMOS switch is too long for the tail row, so one finger of it
# ends each pair row.
set members [dict create a [list $npair {DN1 TN} INN] b [list $npair {DN2 TN} INP]]
foreach pattern {{a b} {b a}} {
    set items [pattern_items $pattern $members [list $npair {VSS VSS} VSS]]
    lappend items [list $nswitch {MIRP TN} VSWN]
    set box [row $y $items {DN1 DN2 TN VSS MIRP} {INN INP VSWN VSS}]
    set extent [union $extent $box]
    set y [expr {[lindex $box 3] + 0.8}]
}
set nblock $extent

# substrate ring and tap lines, tied to VSS
lassign $nblock x1 y1 x2 y2
set nring [list [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.0}]]
tap_ring $nring sg13g2::hvsubconn_guard_draw hvpsd
foreach tap_y $ntaps {
    tap_line [lindex $nring 0] [lindex $nring 2] $tap_y hvpsc hvpsd
}

# TP well: P pair and the PMOS switch, bulk on TP

set ppair rrbuf_input_ppair
set pswitch rrbuf_input_pswitch
set y [expr {[lindex $nring 3] + 3.0 + 1.2}]
set extent {}
set members [dict create a [list $ppair {DP1 TP DP1} INN] b [list $ppair {DP2 TP DP2} INP]]
foreach pattern {{a b} {b a}} {
    set items [pattern_items $pattern $members [list $ppair {TP TP TP} TP]]
    if {$pattern eq {a b}} {
        lappend items [list $pswitch {MIRN TP MIRN} VSWP]
        set box [row $y $items {DP1 DP2 TP MIRN} {INN INP VSWP TP}]
    } else {
        set box [row $y $items {DP1 DP2 TP} {INN INP TP}]
    }
    set extent [union $extent $box]
    set y [expr {[lindex $box 3] + 0.8}]
}
lassign $extent x1 y1 x2 y2
set tpwell [list [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.0}]]
tap_ring $tpwell sg13g2::hvnwell_draw hvnsd

# VDD well: P tails below the 1:3 mirror, bulk on VDD

set punit rrbuf_input_punit
set y [expr {[lindex $tpwell 3] + 4.5 + 1.2}]
set extent {}
set dummy [list $punit {VDD VDD VDD} VDD]
foreach row_index {1 2} {
    set box [row $y [pattern_items {a a a a} [dict create a [list $punit {TP VDD TP} VBP]] $dummy] {TP VDD} {VBP VDD}]
    set extent [union $extent $box]
    set y [expr {[lindex $box 3] + 0.8}]
}

set out [list $punit {TP VDD TP} MIRP]
set members [dict create a $out b $out c $out d [list $punit {MIRP VDD MIRP} MIRP]]
set ptaps {}
set index 0
foreach pattern {{a d b c} {c b d a} {a d b c} {c b d a}} {
    if {$index % 2 == 0} {
        lappend ptaps [expr {$y + 0.2}]
        set y [expr {$y + 1.3}]
    }
    set box [row $y [pattern_items $pattern $members $dummy] {TP MIRP VDD} {MIRP VDD}]
    set extent [union $extent $box]
    set y [expr {[lindex $box 3] + 0.8}]
    incr index
}
lassign $extent x1 y1 x2 y2
set vddwell [list [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.0}]]
tap_ring $vddwell sg13g2::hvnwell_draw hvnsd
foreach tap_y $ptaps {
    tap_line [lindex $vddwell 0] [lindex $vddwell 2] $tap_y hvnsc hvnsd
}

# Trunks

set trunk_nets {VSS VBN VSWN TN MIRN DN1 INN DP1 TP DP2 INP DN2 VSWP MIRP VBP VDD}
set trunk_x [trunk_positions $trunk_nets 1.0]

# ring ties on each trunk's crossing of its own ring, top and bottom
foreach {net ring} [list VSS $nring TP $tpwell VDD $vddwell] {
    set x [dict get $trunk_x $net]
    stack $net $x [lindex $ring 1]
    stack $net $x [lindex $ring 3]
}
set reach [draw_trunks $trunk_x]

trunk_ports {INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDD VSS} $trunk_x $reach
finish_cell
