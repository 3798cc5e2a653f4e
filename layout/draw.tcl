# Drawing procedures shared by the block scripts in layout/ (sourced, never run alone)

# Starts a cell in its own folder under build/mag, so blocks drawn side by side
# never overwrite each other's units. The top cell finds them with addpath.
proc begin_cell {cell} {
    set ::root [pwd]
    set ::cell $cell
    file delete -force build/mag/$cell
    file mkdir build/mag/$cell build/gds
    cd build/mag/$cell
    units microns
    drc off
    magic::snap internal
}

# drawing grid and routing pitches (um)
set grid 0.005
set track_width 0.3
set track_pitch 0.6
set via_size 0.2
set pad_size 0.4
set trunk_width 0.3
set unit_gap 0.6

# Note that this shadows Magic's own snap command, which begin_cell calls as magic::snap.
proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc paint_square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Unit cells

proc union {a b} {
    if {![llength $a]} {return $b}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}


# Rectangles by layer and label positions of a saved cell's .mag file, in um
proc mag_rects {name} {
    set channel [open $name.mag r]
    set text [read $channel]
    close $channel
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / double($denominator)}]
    }
    set rects [dict create]
    set labels [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [lmap value [list $a $b $c $d] {expr {$value * $scale}}]
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> a b text]} {
            dict set labels $text [list [expr {$a * $scale}] [expr {$b * $scale}]]
        }
    }
    return [list $rects $labels]
}

# A unit's box leaves out the wells, so that neighbouring units share one
proc unit_bbox {rects} {
    set bbox {}
    dict for {layer list} $rects {
        if {$layer in {nwell pwell checkpaint}} continue
        foreach rect $list {set bbox [union $bbox $rect]}
    }
    return $bbox
}

# Reads a generated cell back from its .mag file: the bounding box, the
# source/drain via columns and the gate strip, all in um from the cell origin.
proc unit_geometry {name} {
    lassign [mag_rects $name] rects
    set bbox [unit_bbox $rects]
    set vias [expr {[dict exists $rects via1] ? [dict get $rects via1] : {}}]

    # via pieces that share an x range form one column
    set columns {}
    foreach rect [lsort -real -index 0 $vias] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 < 1.0} continue
        set last [lindex $columns end]
        if {[llength $last] && $x1 <= [lindex $last 2] + 1e-6 && $y1 == [lindex $last 1]} {
            lset columns end 2 [expr {max($x2, [lindex $last 2])}]
        } else {
            lappend columns $rect
        }
    }
    set column_top [tcl::mathfunc::max {*}[lmap column $columns {lindex $column 3}]]
    set column_bottom [tcl::mathfunc::min {*}[lmap column $columns {lindex $column 1}]]

    # gate vias sit above the columns' Metal2 end caps
    set gate {}
    set first_gate {}
    foreach rect [lsort -real -index 0 $vias] {
        lassign $rect x1 y1 x2 y2
        if {$y1 < $column_top + 0.05} continue
        if {![llength $first_gate]} {set first_gate $rect}
        if {![llength $gate]} {
            set gate $rect
        } else {
            set gate [list [expr {min($x1, [lindex $gate 0])}] [expr {min($y1, [lindex $gate 1])}] \
                [expr {max($x2, [lindex $gate 2])}] [expr {max($y2, [lindex $gate 3])}]]
        }
    }
    return [dict create bbox $bbox \
        columns [lmap column $columns {expr {([lindex $column 0] + [lindex $column 2]) / 2.0}}] \
        column_bottom $column_bottom column_top $column_top gate $gate \
        gate_x [expr {([lindex $first_gate 0] + [lindex $first_gate 2]) / 2.0}]]
}

# One generated device per matched unit. Gates are joined on top, and every
# source and drain column carries Via1 and Metal2 to 90 % of the finger, since
# at 100 % the column ends break the Metal2 space to the gate strip.
proc unit {name type w l nf} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $nf guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 90 viadrn 90 viagate 100]]
    sg13g2::${type}_draw $params
    save $name
    set ::units($name) [unit_geometry $name]
}

# Rows and tracks

# Each routed net has one vertical Metal4 trunk; every Metal3 track of that net
# runs from its vias to the trunk and drops a Via3 there.
set tracks {}
set stacks {}

proc add_track {net y xs} {
    lappend ::tracks [list $net $y $xs]
}

# items: {cell column_nets gate_net} left to right; sd_nets and gate_nets give
# the order of the Metal3 tracks over the fingers and above the gate strips.
# Returns the row's extent {xmin ymin xmax ymax}, channel included.
proc row {y items sd_nets gate_nets} {
    set width [expr {-$::unit_gap}]
    foreach item $items {
        lassign [dict get $::units([lindex $item 0]) bbox] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $::unit_gap}]
    }
    set x [snap [expr {-$width / 2.0}]]
    set xmin $x

    set sd_vias [dict create]
    set gate_vias [dict create]
    set stubs {}
    set bottom {}
    set top {}
    set gate_top {}
    foreach item $items {
        lassign $item cell nets gate_net
        set geometry $::units($cell)
        lassign [dict get $geometry bbox] x1 y1 x2 y2
        set dx [snap [expr {$x - $x1}]]
        set dy [snap [expr {$y - $y1}]]
        getcell $cell child 0 0 parent $dx $dy

        foreach column [dict get $geometry columns] net $nets {
            if {$net eq ""} {
                error "row: $cell has more columns than nets"
            }
            dict lappend sd_vias $net [expr {$column + $dx}]
        }
        if {[llength $nets] != [llength [dict get $geometry columns]]} {
            error "row: $cell has [llength [dict get $geometry columns]] columns, [llength $nets] nets given"
        }
        set low [expr {[dict get $geometry column_bottom] + $dy}]
        set high [expr {[dict get $geometry column_top] + $dy}]
        set bottom [expr {$bottom eq "" ? $low : max($bottom, $low)}]
        set top [expr {$top eq "" ? $high : min($top, $high)}]

        lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
        # the stub leaves from the first finger's pad, because over the gap between
        # two pads it would leave Metal2 notches
        set stub_x [snap [expr {[dict get $geometry gate_x] + $dx}]]
        lappend stubs [list $gate_net $stub_x [expr {($gy1 + $gy2) / 2.0 + $dy}]]
        dict lappend gate_vias $gate_net $stub_x
        set gate_top [expr {$gate_top eq "" ? $gy2 + $dy : max($gate_top, $gy2 + $dy)}]
        set x [expr {$x + $x2 - $x1 + $::unit_gap}]
    }
    set xmax [expr {$x - $::unit_gap}]

    # tracks over the fingers, centred on the span every column shares
    set count [llength $sd_nets]
    if {($count - 1) * $::track_pitch + $::track_width > $top - $bottom} {
        error "row: $count tracks do not fit on the columns"
    }
    set middle [expr {($top + $bottom) / 2.0}]
    set index 0
    foreach net $sd_nets {
        set track_y [snap [expr {$middle + ($index - ($count - 1) / 2.0) * $::track_pitch}]]
        if {![dict exists $sd_vias $net]} {
            error "row: no column on $net"
        }
        add_track $net $track_y [dict get $sd_vias $net]
        incr index
    }
    if {[llength [dict keys $sd_vias]] != $count} {
        error "row: column nets [dict keys $sd_vias] against tracks $sd_nets"
    }

    # gate tracks above the tallest gate strip, Metal2 stubs up to them
    set index 0
    set track_ys [dict create]
    foreach net $gate_nets {
        set track_y [snap [expr {$gate_top + 0.55 + $index * $::track_pitch}]]
        dict set track_ys $net $track_y
        add_track $net $track_y [dict get $gate_vias $net]
        incr index
    }
    foreach stub $stubs {
        lassign $stub net stub_x stub_bottom
        set track_y [dict get $track_ys $net]
        paint_box metal2 [expr {$stub_x - 0.15}] $stub_bottom [expr {$stub_x + 0.15}] [expr {$track_y + 0.15}]
    }
    set channel_top [expr {$gate_top + 0.55 + ($index - 1) * $::track_pitch + 0.15}]
    return [list $xmin $y $xmax $channel_top]
}

# Row items from a pattern of unit names, with a dummy at each end
proc pattern_items {pattern members dummy} {
    set items [list $dummy]
    foreach name $pattern {
        lappend items [dict get $members $name]
    }
    lappend items $dummy
    return $items
}

# Taps

# Horizontal tap line in the style of the PDK's guard rings: Metal1 over a row
# of contacts, diffusion around them.
proc tap_line {x1 x2 y contact diffusion} {
    paint_box metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    paint_box $contact [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    paint_box $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Ring of tap diffusion along a box's centre lines. The top and bottom lines get
# 0.36 um of diffusion, because the 0.3 um of the PDK's ring leaves ThickGateOx
# under its 0.86 um minimum width where no device is near (TGO.f). The well
# then grows to keep 0.62 um around the wider tap (NW.e1).
proc tap_ring {ring draw diffusion} {
    box values {*}[lmap value $ring {snap $value}]
    $draw
    lassign $ring x1 y1 x2 y2
    foreach y [list $y1 $y2] {
        paint_box $diffusion $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    }
    if {$diffusion eq "hvnsd"} {
        paint_box nwell [expr {$x1 - 0.85}] [expr {$y1 - 0.85}] [expr {$x2 + 0.85}] [expr {$y2 + 0.85}]
    }
}

# Via stack from Metal1 up to a Metal4 trunk
proc stack {net x y} {
    lappend ::stacks [list $net $x $y]
    foreach layer {metal1 metal2 metal3} {
        paint_square $layer $x $y $::pad_size
    }
    foreach via {via1 via2 via3} {
        paint_square $via $x $y $::via_size
    }
}


# Trunks

# One vertical Metal4 trunk a net, at a fixed pitch centred on x = 0
proc trunk_positions {nets pitch} {
    set positions [dict create]
    set index 0
    foreach net $nets {
        dict set positions $net [snap [expr {($index - ([llength $nets] - 1) / 2.0) * $pitch}]]
        incr index
    }
    return $positions
}

# Metal3 tracks with their vias, then the trunks; returns each net's trunk span
proc draw_trunks {trunk_x} {
    set reach [dict create]
    foreach track $::tracks {
        lassign $track net y xs
        if {![dict exists $trunk_x $net]} {
            error "draw_trunks: no trunk for $net"
        }
        set x [dict get $trunk_x $net]
        set low [expr {min($x, [tcl::mathfunc::min {*}$xs]) - $::track_width}]
        set high [expr {max($x, [tcl::mathfunc::max {*}$xs]) + $::track_width}]
        paint_box metal3 $low [expr {$y - $::track_width / 2.0}] $high [expr {$y + $::track_width / 2.0}]
        foreach via_x $xs {
            paint_square via2 $via_x $y $::via_size
        }
        paint_square via3 $x $y $::via_size
        dict lappend reach $net $y
    }
    foreach stack $::stacks {
        lassign $stack net x y
        dict lappend reach $net $y
    }
    dict for {net ys} $reach {
        set x [dict get $trunk_x $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        paint_box metal4 [expr {$x - $::trunk_width / 2.0}] $low [expr {$x + $::trunk_width / 2.0}] $high
        dict set reach $net [list $low $high]
    }
    return $reach
}

# Ports

# Labels each port on the upper end of its trunk, in the order given, and writes
# the labels' centres to CELL.ports beside the cell (net x y layer, one a line)
# for the top cell's straps.
proc trunk_ports {ports trunk_x reach} {
    set table [open $::cell.ports w]
    set index 0
    foreach net $ports {
        incr index
        set x [dict get $trunk_x $net]
        set high [lindex [dict get $reach $net] 1]
        box values [snap [expr {$x - $::trunk_width / 2.0}]] [snap [expr {$high - 0.6}]] \
            [snap [expr {$x + $::trunk_width / 2.0}]] [snap $high]
        label $net n metal4
        port make $index
        puts $table [list $net $x [format %.3f [expr {$high - 0.3}]] metal4]
    }
    close $table
}

# Saves the cell and writes its GDS to build/gds
proc finish_cell {} {
    save $::cell
    gds write $::root/build/gds/$::cell.gds
    quit -noprompt
}
