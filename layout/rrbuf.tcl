# rrbuf top cell: the four drawn blocks joined by Metal5 and TopMetal1 straps (run by make layout)

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin_cell rrbuf

# Columns left to right, each listed bottom up as {block shift}, the shift in um from the
# column's left edge. The output stage sits under the input stage, because its straps
# may cross the input stage but not the other way round: the output stage's MIM
# capacitors hold Metal5 and TopMetal1. The input stage is shifted so that its trunks
# fall between the output stage's straps at 6 um and 29 um from its centre.
set columns {
    {{rrbuf_bias 0}}
    {{rrbuf_out 0} {rrbuf_input 28.6}}
    {{rrbuf_sum 0}}
}
set blocks [lmap entry [concat {*}$columns] {lindex $entry 0}]
set block_gap 6.0

# Metal5 (metal5) runs up from each port, TopMetal1 (metal6) runs across. A via is
# drawn as its cut plus the border that Magic's GDS output takes off (5 nm on Via4,
# 100 nm on TopVia1), or Magic writes no cut at all.
set strap_width 0.4
set line_width 1.8
set line_pitch 3.6
set supply_width 6.0
set line_base 110.0
set via4_size 0.2
set via4_pad 0.4
set topvia_size 0.62
set topvia_pad 0.8

set pins {INP INN OUT PD LP IBIAS VDD VSS}
set supplies {VDD VSS}

# Subcircuit ports and the top cell's net on each, from the schematics
proc subckt_ports {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $name (.*)$" $text -> ports]} {
        error "no .subckt $name in $path"
    }
    return $ports
}

foreach line [split [exec cat $root/spice/rrbuf.spice] \n] {
    if {![regexp {^X\S+\s+(.*)\s+(rrbuf_\w+)\s*$} $line -> nets block]} continue
    set names [subckt_ports $root/spice/$block.spice $block]
    if {[llength $names] != [llength $nets]} {
        error "$block: [llength $nets] nets on the instance, [llength $names] ports"
    }
    dict set net_of $block [dict create {*}[concat {*}[lmap name $names net $nets {list $name $net}]]]
}

# Block outlines, port labels, and the Metal5 and TopMetal1 each holds already. The
# blocks come in from their GDS unchanged (EXTBlock and the kit's PCells included).
gds readonly true
foreach block $blocks {
    if {![dict exists $net_of $block]} {
        error "$block is not placed in spice/rrbuf.spice"
    }
    gds read [file join $root build gds $block.gds]
    load $block
    select top cell
    dict set outline $block [select bbox]
    set obstructions {}
    foreach layer {metal5 metal6} {
        select clear
        box values {*}[dict get $outline $block]
        select area $layer
        set found [select bbox]
        # an empty selection reads as one grid square at the origin
        if {[llength $found] == 4 && [lindex $found 2] - [lindex $found 0] > 0.01} {
            lappend obstructions $found
        }
    }
    select clear
    dict set blocked $block $obstructions
    set table [open [file join $root build mag $block $block.ports] r]
    dict set labels $block [split [string trim [read $table]] \n]
    close $table
}

load rrbuf

# Columns with their bottoms aligned, blocks stacked in each
set x 0.0
set top 0.0
foreach column $columns {
    set width 0.0
    foreach entry $column {
        lassign $entry block shift
        lassign [dict get $outline $block] x1 y1 x2 y2
        set width [expr {max($width, $shift + $x2 - $x1)}]
    }
    set y 0.0
    foreach entry $column {
        lassign $entry block shift
        lassign [dict get $outline $block] x1 y1 x2 y2
        set dx [snap [expr {$x + $shift - $x1}]]
        set dy [snap [expr {$y - $y1}]]
        getcell $block child 0 0 parent $dx $dy
        dict set offset $block [list $dx $dy]
        set y [expr {$y + $y2 - $y1 + $block_gap}]
    }
    set top [expr {max($top, $y - $block_gap)}]
    set x [expr {$x + $width + $block_gap}]
}
set right [expr {$x - $block_gap}]

# Ports in top-cell coordinates, by net
set taps [dict create]
foreach block $blocks {
    lassign [dict get $offset $block] dx dy
    foreach label [dict get $labels $block] {
        lassign $label port px py layer
        if {$layer ne "metal4"} {
            error "$block: port $port is on $layer, straps start on metal4"
        }
        set net [dict get $net_of $block $port]
        set px [expr {$px + $dx}]
        set py [expr {$py + $dy}]
        dict lappend taps $net [list $px $py]
    }
}

# One TopMetal1 line a net, across the blocks at a fixed height, supplies wide and
# last. The lines cross the blocks where they hold no TopMetal1, so no channel is
# needed above them.
set others {}
foreach net [lsort [dict keys $taps]] {
    if {$net ni $supplies} {
        lappend others $net
    }
}
set y $line_base
foreach net $others {
    dict set line_y $net [snap $y]
    dict set line_w $net $line_width
    set y [expr {$y + $line_pitch}]
}
foreach net $supplies {
    set y [expr {$y + ($supply_width - $line_width) / 2.0 + 1.0}]
    dict set line_y $net [snap $y]
    dict set line_w $net $supply_width
    set y [expr {$y + $supply_width / 2.0 + $line_pitch - $line_width / 2.0 + 1.0}]
}

# Straps of different nets stay 0.85 um apart, centre to centre, wherever their spans
# meet: a strap and the TopVia1 pad of its neighbour then keep the 0.21 um Metal5 space.
set spans {}
dict for {net points} $taps {
    foreach point $points {
        lassign $point px py
        lappend spans [list $net $px [expr {min($py, [dict get $line_y $net])}] [expr {max($py, [dict get $line_y $net])}]]
    }
}
foreach first $spans {
    lassign $first net1 x1 low1 high1
    foreach second $spans {
        lassign $second net2 x2 low2 high2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.85 && $low1 < $high2 + 1.0 && $low2 < $high1 + 1.0} {
            error "straps of $net1 and $net2 meet at x = $x1 and $x2"
        }
    }
}

# Neither a strap nor a line may cross a block's own Metal5 or TopMetal1
set obstacles {}
foreach block $blocks {
    lassign [dict get $offset $block] dx dy
    foreach box [dict get $blocked $block] {
        lassign $box x1 y1 x2 y2
        lappend obstacles [list $block [expr {$x1 + $dx - 1.0}] [expr {$y1 + $dy - 1.0}] \
            [expr {$x2 + $dx + 1.0}] [expr {$y2 + $dy + 1.0}]]
    }
}
proc crossing {x1 y1 x2 y2} {
    foreach obstacle $::obstacles {
        lassign $obstacle block ox1 oy1 ox2 oy2
        if {$x1 < $ox2 && $x2 > $ox1 && $y1 < $oy2 && $y2 > $oy1} {
            return $block
        }
    }
    return ""
}
foreach span $spans {
    lassign $span net x low high
    set block [crossing [expr {$x - 0.4}] $low [expr {$x + 0.4}] $high]
    if {$block ne ""} {
        error "the strap of $net at x = $x crosses the Metal5 or TopMetal1 of $block"
    }
}
dict for {net y} $line_y {
    set half [expr {[dict get $line_w $net] / 2.0}]
    set block [crossing -2.0 [expr {$y - $half}] [expr {$right + 2.0}] [expr {$y + $half}]]
    if {$block ne ""} {
        error "the line of $net at y = $y crosses the Metal5 or TopMetal1 of $block"
    }
}

# Straps and lines; a pin's line runs on to the cell's left edge
set left -2.0
dict for {net points} $taps {
    set ly [dict get $line_y $net]
    set half [expr {[dict get $line_w $net] / 2.0}]
    set xs {}
    foreach point $points {
        lassign $point px py
        paint_square metal4 $px $py $via4_pad
        paint_square via4 $px $py $via4_size
        paint_box metal5 [expr {$px - $strap_width / 2.0}] [expr {min($py - $via4_pad / 2.0, $ly)}] \
            [expr {$px + $strap_width / 2.0}] [expr {max($py + $via4_pad / 2.0, $ly)}]
        paint_square metal5 $px $ly $topvia_pad
        paint_square via5 $px $ly $topvia_size
        lappend xs $px
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
    if {$net in $pins} {
        set low $left
    }
    if {$net in $supplies} {
        set high [expr {$right + 2.0}]
    }
    paint_box metal6 $low [expr {$ly - $half}] $high [expr {$ly + $half}]
}

# Pins, on TopMetal1 at the left edge
set index 0
foreach net $pins {
    incr index
    if {![dict exists $line_y $net]} {
        error "pin $net has no port in any block"
    }
    set ly [dict get $line_y $net]
    set half [expr {[dict get $line_w $net] / 2.0}]
    box values [snap $left] [snap [expr {$ly - $half}]] [snap [expr {$left + 2.0}]] [snap [expr {$ly + $half}]]
    label $net e metal6
    port make $index
}

save rrbuf
gds write $root/build/gds/rrbuf.gds
file mkdir $root/build/lef
lef write $root/build/lef/rrbuf.lef -hide
quit -noprompt
