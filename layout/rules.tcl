# LU.b and wide-metal spacing of IHP SG13G2, measured on a GDS file

namespace eval rules {
    # layer name, GDS layer and datatype
    variable layers {
        activ       {1 0}
        nsd_block   {7 21}
        metal1      {8 0}
        metal2      {10 0}
        psd         {14 0}
        metal3      {30 0}
        nwell       {31 0}
        pwell_block {46 21}
        metal4      {50 0}
        metal5      {67 0}
        topmetal2   {134 0}
    }

    # rule, layer, width above which a line is wide, parallel run, space (um)
    variable spacing_rules {
        M1.e   metal1    0.3  1.0  0.22
        M1.f   metal1    10   10   0.6
        M2.e   metal2    0.39 1.0  0.24
        M2.f   metal2    10   10   0.6
        M3.e   metal3    0.39 1.0  0.24
        M3.f   metal3    10   10   0.6
        M4.e   metal4    0.39 1.0  0.24
        M4.f   metal4    10   10   0.6
        M5.e   metal5    0.39 1.0  0.24
        M5.f   metal5    10   10   0.6
        TM2.bR topmetal2 5    50   5
    }

    # LU.b sample pitch (um)
    variable pitch 0.25

    # Sweeps run in bands of 8000 half database units (4 um at 1 nm), because one sweep across
    # a whole layout slows with the number of shapes in a column.
    variable band 8000

    # Boolean operations weigh the first operand 1 and the second 65536.
    variable conditions {
        union {$sum > 0}
        and   {($sum & 0xffff) > 0 && ($sum >> 16) > 0}
        or    {$sum > 0}
        not   {($sum & 0xffff) > 0 && ($sum >> 16) == 0}
    }

    variable record_names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR
        0x06 STRNAME 0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF
        0x0c TEXT 0x0d LAYER 0x0e DATATYPE 0x0f WIDTH 0x10 XY 0x11 ENDEL
        0x12 SNAME 0x13 COLROW 0x14 TEXTNODE 0x15 NODE 0x16 TEXTTYPE
        0x17 PRESENTATION 0x18 SPACING 0x19 STRING 0x1a STRANS 0x1b MAG
        0x1c ANGLE 0x1d UINTEGER 0x1e USTRING 0x1f REFLIBS 0x20 FONTS
        0x21 PATHTYPE 0x22 GENERATIONS 0x23 ATTRTABLE 0x24 STYPTABLE
        0x25 STRTYPE 0x26 ELFLAGS 0x27 ELKEY 0x28 LINKTYPE 0x29 LINKKEYS
        0x2a NODETYPE 0x2b PROPATTR 0x2c PROPVALUE 0x2d BOX 0x2e BOXTYPE
        0x2f PLEX 0x30 BGNEXTN 0x31 ENDEXTN 0x32 TAPENUM 0x33 TAPECODE
        0x34 STRCLASS 0x35 RESERVED 0x36 FORMAT 0x37 MASK 0x38 ENDMASKS
        0x39 LIBDIRSIZE 0x3a SRFNAME 0x3b LIBSECUR
    }

    # data type each decoded record must carry
    variable record_types {
        HEADER 2 BGNLIB 2 LIBNAME 6 UNITS 5 ENDLIB 0 BGNSTR 2 STRNAME 6 ENDSTR 0
        BOUNDARY 0 PATH 0 SREF 0 AREF 0 TEXT 0 NODE 0 BOX 0 ENDEL 0
        LAYER 2 DATATYPE 2 BOXTYPE 2 WIDTH 3 XY 3 SNAME 6 COLROW 2
        STRANS 1 MAG 5 ANGLE 5 PATHTYPE 2
    }

    variable library_records {LIBNAME REFLIBS FONTS ATTRTABLE GENERATIONS FORMAT MASK ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR}
    variable element_starts {BOUNDARY PATH SREF AREF TEXT NODE BOX}
    variable element_records {
        ELFLAGS PLEX LAYER DATATYPE XY WIDTH PATHTYPE BGNEXTN ENDEXTN SNAME STRANS MAG ANGLE
        COLROW TEXTTYPE PRESENTATION STRING BOXTYPE NODETYPE PROPATTR PROPVALUE
    }
}

proc rules::fail {message} {
    return -code error -errorcode {RULES} $message
}

# GDS records

# An 8-byte real is sign, excess-64 exponent of 16 and a 56-bit fraction.
proc rules::real8 {bytes} {
    binary scan $bytes Wu word
    set sign [expr {$word >> 63}]
    set exponent [expr {($word >> 56) & 0x7f}]
    set fraction [expr {$word & 0xffffffffffffff}]
    set value [expr {double($fraction) * pow(16.0, $exponent - 78)}]
    return [expr {$sign ? -$value : $value}]
}

proc rules::split_records {data} {
    variable record_names
    set size [string length $data]
    set offset 0
    set records {}
    while 1 {
        if {$offset + 4 > $size} {
            fail "truncated file: no ENDLIB record before byte $size"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            fail "bad record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            fail "truncated record at byte $offset: $length bytes, file ends at byte $size"
        }
        set key [format 0x%02x $type]
        if {![dict exists $record_names $key]} {
            fail "unknown record type $key at byte $offset"
        }
        set name [dict get $record_names $key]
        lappend records [list $name $datatype [string range $data $offset+4 [expr {$offset + $length - 1}]] $offset]
        incr offset $length
        if {$name eq "ENDLIB"} {
            return $records
        }
    }
}

proc rules::payload {record} {
    variable record_types
    lassign $record name datatype bytes offset
    if {[dict exists $record_types $name] && [dict get $record_types $name] != $datatype} {
        fail "$name record at byte $offset has data type $datatype"
    }
    set size [string length $bytes]
    switch -- $datatype {
        0 {
            return {}
        }
        1 - 2 {
            if {$size % 2} {fail "$name record at byte $offset has an odd length"}
            binary scan $bytes S* values
            return $values
        }
        3 {
            if {$size % 4} {fail "$name record at byte $offset is not a list of 4-byte integers"}
            binary scan $bytes I* values
            return $values
        }
        5 {
            if {$size % 8} {fail "$name record at byte $offset is not a list of 8-byte reals"}
            set values {}
            for {set i 0} {$i < $size} {incr i 8} {
                lappend values [real8 [string range $bytes $i $i+7]]
            }
            return $values
        }
        6 {
            return [string trimright $bytes \0]
        }
        default {
            fail "$name record at byte $offset has data type $datatype"
        }
    }
}

proc rules::count {name values wanted offset} {
    if {[llength $values] != $wanted} {
        fail "$name record at byte $offset holds [llength $values] values, not $wanted"
    }
}

# Reading the library

# Coordinates are kept in half database units, so that path half-widths and rule half-widths stay integers.
proc rules::read_gds {path} {
    variable library_records
    variable element_starts
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string length $data] == 0} {
        fail "$path: empty file"
    }
    if {![binary scan $data SuSu - start] || $start != 0x0002} {
        fail "$path: not a GDS stream (no HEADER record at the start)"
    }
    set records [split_records $data]
    if {[lindex $records 1 0] ne "BGNLIB"} {
        fail "$path: no BGNLIB record after the HEADER"
    }
    set cells [dict create]
    set unit {}
    set i 2
    while 1 {
        set record [lindex $records $i]
        lassign $record name - - offset
        incr i
        if {$name eq "ENDLIB"} {
            break
        } elseif {$name eq "UNITS"} {
            set values [payload $record]
            count UNITS $values 2 $offset
            set metres [lindex $values 1]
            if {!($metres > 0.0 && $metres < 1e-3)} {
                fail "UNITS record at byte $offset gives a database unit of $metres m"
            }
            set unit [expr {$metres * 1e6 / 2.0}]
        } elseif {$name eq "BGNSTR"} {
            if {$unit eq ""} {
                fail "structure at byte $offset comes before the UNITS record"
            }
            set strname [lindex $records $i]
            if {[lindex $strname 0] ne "STRNAME"} {
                fail "structure at byte $offset has no STRNAME"
            }
            set cell [payload $strname]
            incr i
            if {[dict exists $cells $cell]} {
                fail "cell $cell is defined twice"
            }
            set shapes [dict create]
            set references {}
            set texts {}
            while 1 {
                set record [lindex $records $i]
                lassign $record name - - offset
                incr i
                if {$name eq "ENDSTR"} {
                    break
                } elseif {$name eq "STRCLASS"} {
                    continue
                } elseif {$name in $element_starts} {
                    set i [read_element $records $i $name $offset shapes references texts]
                } else {
                    fail "unexpected $name record at byte $offset in cell $cell"
                }
            }
            dict set cells $cell [dict create shapes $shapes references $references texts $texts]
        } elseif {$name ni $library_records} {
            fail "unexpected $name record at byte $offset"
        }
    }
    if {$unit eq ""} {
        fail "$path: no UNITS record"
    }
    if {![dict size $cells]} {
        fail "$path: no cells"
    }
    return [dict create unit $unit cells $cells]
}

proc rules::read_element {records i kind start shapesVar referencesVar textsVar} {
    variable element_records
    upvar 1 $shapesVar shapes $referencesVar references $textsVar texts
    set fields [dict create]
    while 1 {
        set record [lindex $records $i]
        lassign $record name - - offset
        incr i
        if {$name eq "ENDEL"} {
            break
        }
        if {$name ni $element_records} {
            fail "unknown record $name inside the $kind element at byte $start"
        }
        dict set fields $name [payload $record]
        dict set fields $name.offset $offset
    }
    if {$kind eq "TEXT" && [dict exists $fields STRING]} {
        lappend texts [dict get $fields STRING]
    }
    if {$kind in {TEXT NODE}} {
        return $i
    }
    if {![dict exists $fields XY]} {
        fail "$kind element at byte $start has no XY record"
    }
    set xy [dict get $fields XY]
    if {[llength $xy] % 2} {
        fail "XY record at byte [dict get $fields XY.offset] has an odd number of values"
    }
    set points {}
    foreach value $xy {
        lappend points [expr {2 * $value}]
    }

    if {$kind in {SREF AREF}} {
        lappend references [reference $kind $start $fields $points]
        return $i
    }

    if {![dict exists $fields LAYER]} {
        fail "$kind element at byte $start has no LAYER record"
    }
    set type [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}]
    if {![dict exists $fields $type]} {
        fail "$kind element at byte $start has no $type record"
    }
    set layer [layer_name [dict get $fields LAYER] [dict get $fields $type]]
    if {$layer eq ""} {
        return $i
    }
    if {$kind eq "PATH"} {
        set rectangles [path_rectangles $start $fields $points]
    } else {
        set rectangles [polygon_rectangles $start $points]
    }
    dict lappend shapes $layer {*}$rectangles
    return $i
}

proc rules::layer_name {layer datatype} {
    variable layers
    dict for {name pair} $layers {
        if {$pair eq [list $layer $datatype]} {
            return $name
        }
    }
    return {}
}

proc rules::reference {kind start fields points} {
    if {![dict exists $fields SNAME]} {
        fail "$kind element at byte $start has no SNAME record"
    }
    set reflect 0
    if {[dict exists $fields STRANS]} {
        set flags [expr {[lindex [dict get $fields STRANS] 0] & 0xffff}]
        if {$flags & 0x0006} {
            fail "$kind element at byte $start uses an absolute magnification or angle"
        }
        set reflect [expr {($flags & 0x8000) != 0}]
    }
    if {[dict exists $fields MAG]} {
        set magnification [lindex [dict get $fields MAG] 0]
        if {abs($magnification - 1.0) > 1e-9} {
            fail "$kind element at byte $start has magnification $magnification"
        }
    }
    set quarter 0
    if {[dict exists $fields ANGLE]} {
        set angle [lindex [dict get $fields ANGLE] 0]
        set quarter [expr {round($angle / 90.0)}]
        if {abs($angle - 90.0 * $quarter) > 1e-6} {
            fail "$kind element at byte $start has angle $angle"
        }
        set quarter [expr {$quarter % 4}]
    }
    set rotation [lindex {{1 0 0 1} {0 -1 1 0} {-1 0 0 -1} {0 1 -1 0}} $quarter]
    lassign $rotation a b c d
    if {$reflect} {
        set b [expr {-$b}]
        set d [expr {-$d}]
    }

    set cell [dict get $fields SNAME]
    if {$kind eq "SREF"} {
        if {[llength $points] != 2} {
            fail "SREF element at byte $start has [expr {[llength $points] / 2}] points, not 1"
        }
        return [list $cell [list [list $a $b $c $d {*}$points]]]
    }

    if {![dict exists $fields COLROW]} {
        fail "AREF element at byte $start has no COLROW record"
    }
    lassign [dict get $fields COLROW] columns rows
    if {$columns < 1 || $rows < 1} {
        fail "AREF element at byte $start has $columns columns and $rows rows"
    }
    if {[llength $points] != 6} {
        fail "AREF element at byte $start has [expr {[llength $points] / 2}] points, not 3"
    }
    lassign $points x0 y0 x1 y1 x2 y2
    foreach {name value divisor} [list column [expr {$x1 - $x0}] $columns column [expr {$y1 - $y0}] $columns \
                                      row [expr {$x2 - $x0}] $rows row [expr {$y2 - $y0}] $rows] {
        if {$value % $divisor} {
            fail "AREF element at byte $start has a $name pitch off the database grid"
        }
    }
    set column_x [expr {($x1 - $x0) / $columns}]
    set column_y [expr {($y1 - $y0) / $columns}]
    set row_x [expr {($x2 - $x0) / $rows}]
    set row_y [expr {($y2 - $y0) / $rows}]
    set transforms {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend transforms [list $a $b $c $d \
                [expr {$x0 + $column * $column_x + $row * $row_x}] \
                [expr {$y0 + $column * $column_y + $row * $row_y}]]
        }
    }
    return [list $cell $transforms]
}

# Shapes to rectangles

proc rules::polygon_rectangles {start points} {
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} {
        lappend points {*}[lrange $points 0 1]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        return {}
    }
    if {$count == 5} {
        lassign $points x0 y0 x1 y1 x2 y2 x3 y3
        if {($x0 == $x1 && $y1 == $y2 && $x2 == $x3 && $y3 == $y0) ||
            ($y0 == $y1 && $x1 == $x2 && $y2 == $y3 && $x3 == $x0)} {
            set left [expr {min($x0, $x2)}]
            set right [expr {max($x0, $x2)}]
            set bottom [expr {min($y0, $y2)}]
            set top [expr {max($y0, $y2)}]
            if {$left == $right || $bottom == $top} {
                return {}
            }
            return [list [list $left $bottom $right $top]]
        }
    }

    # Orientation is normalized first, so that every polygon adds a winding of +1 inside.
    set area 0
    set edges {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x0 != $x1 && $y0 != $y1} {
            fail "polygon at byte $start is not Manhattan: edge ($x0,$y0)-($x1,$y1) in half database units"
        }
        set area [expr {$area + $x0 * $y1 - $x1 * $y0}]
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] [expr {$y1 < $y0 ? 1 : -1}]]
        }
    }
    if {$area < 0} {
        set edges [lmap edge $edges {lset edge 3 [expr {-[lindex $edge 3]}]}]
    }
    return [sweep $edges union]
}

# Flush ends (type 0) end at the last point, square ends (type 2) half a width beyond it.
proc rules::path_rectangles {start fields points} {
    set type 0
    if {[dict exists $fields PATHTYPE]} {
        set type [lindex [dict get $fields PATHTYPE] 0]
    }
    if {$type ni {0 2}} {
        fail "path at byte $start has path type $type"
    }
    set width 0
    if {[dict exists $fields WIDTH]} {
        set width [lindex [dict get $fields WIDTH] 0]
    }
    if {$width < 0} {
        fail "path at byte $start has an absolute width"
    }
    # half the width in half database units
    set half $width
    if {$half == 0} {
        return {}
    }

    set segments {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x0 != $x1 && $y0 != $y1} {
            fail "path at byte $start is not Manhattan: segment ($x0,$y0)-($x1,$y1) in half database units"
        }
        if {$x0 != $x1 || $y0 != $y1} {
            lappend segments [list $x0 $y0 $x1 $y1]
        }
    }
    set rectangles {}
    set last [expr {[llength $segments] - 1}]
    set index 0
    foreach segment $segments {
        lassign $segment x0 y0 x1 y1
        set head [expr {$index > 0 || $type == 2 ? $half : 0}]
        set tail [expr {$index < $last || $type == 2 ? $half : 0}]
        if {$y0 == $y1} {
            set direction [expr {$x1 > $x0 ? 1 : -1}]
            set xa [expr {$x0 - $direction * $head}]
            set xb [expr {$x1 + $direction * $tail}]
            lappend rectangles [list [expr {min($xa, $xb)}] [expr {$y0 - $half}] [expr {max($xa, $xb)}] [expr {$y0 + $half}]]
        } else {
            set direction [expr {$y1 > $y0 ? 1 : -1}]
            set ya [expr {$y0 - $direction * $head}]
            set yb [expr {$y1 + $direction * $tail}]
            lappend rectangles [list [expr {$x0 - $half}] [expr {min($ya, $yb)}] [expr {$x0 + $half}] [expr {max($ya, $yb)}]]
        }
        incr index
    }
    return $rectangles
}

# Hierarchy

proc rules::top_cell {library name} {
    set cells [dict get $library cells]
    set used [dict create]
    dict for {cell body} $cells {
        foreach reference [dict get $body references] {
            set child [lindex $reference 0]
            if {![dict exists $cells $child]} {
                fail "cell $cell references the missing cell $child"
            }
            dict set used $child 1
        }
    }
    if {$name ne ""} {
        if {![dict exists $cells $name]} {
            fail "no cell $name in the file"
        }
        return $name
    }
    set tops [lmap cell [dict keys $cells] {expr {[dict exists $used $cell] ? [continue] : $cell}}]
    if {[llength $tops] == 0} {
        fail "no top cell: every cell is referenced"
    }
    if {[llength $tops] > 1} {
        fail "[llength $tops] top cells ([lrange $tops 0 4]...), name one as the second argument"
    }
    return [lindex $tops 0]
}

proc rules::transform {matrix rectangles} {
    lassign $matrix a b c d dx dy
    set result {}
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        set u0 [expr {$a * $x0 + $b * $y0 + $dx}]
        set v0 [expr {$c * $x0 + $d * $y0 + $dy}]
        set u1 [expr {$a * $x1 + $b * $y1 + $dx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $dy}]
        lappend result [list [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]]
    }
    return $result
}

proc rules::flatten {library cell {pending {}}} {
    variable flat
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    if {$cell in $pending} {
        fail "cell $cell contains itself"
    }
    set body [dict get $library cells $cell]
    set shapes [dict get $body shapes]
    foreach reference [dict get $body references] {
        lassign $reference child transforms
        set inner [flatten $library $child [linsert $pending end $cell]]
        foreach matrix $transforms {
            dict for {layer rectangles} $inner {
                dict lappend shapes $layer {*}[transform $matrix $rectangles]
            }
        }
    }
    set flat($cell) $shapes
    return $shapes
}

proc rules::load {path {name {}}} {
    variable flat
    array unset flat
    set library [read_gds $path]
    set top [top_cell $library $name]
    set shapes [flatten $library $top]
    array unset flat
    set labels [dict get $library cells $top texts]
    return [dict create unit [dict get $library unit] top $top shapes $shapes labels $labels]
}

# Regions

# A region is a list of rectangles {x0 y0 x1 y1} that do not overlap.

proc rules::rectangle_edges {rectangles weight} {
    set edges {}
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        if {$x0 < $x1 && $y0 < $y1} {
            lappend edges [list $x0 $y0 $y1 $weight] [list $x1 $y0 $y1 [expr {-$weight}]]
        }
    }
    return $edges
}

# Edges are {x y0 y1 weight}. The result is the rectangles where the summed weight passes the
# operation's condition, and with collect set also the vertical edges {x y0 y1 normal} of that region.
proc rules::sweep {edges operation {collect 0}} {
    variable band
    variable conditions
    set test [dict get $conditions $operation]

    set bands [dict create]
    foreach edge $edges {
        lassign $edge x y0 y1 weight
        if {$y0 >= $y1} {
            continue
        }
        for {set index [expr {$y0 / $band}]} {$index * $band < $y1} {incr index} {
            set low [expr {max($y0, $index * $band)}]
            set high [expr {min($y1, ($index + 1) * $band)}]
            dict lappend bands $index [list $x $low $high $weight]
        }
    }

    set rectangles {}
    set verticals {}
    dict for {index edges} $bands {
        set edges [lsort -integer -index 0 $edges]
        set count [llength $edges]
        set delta [dict create]
        set open [dict create]
        set previous {}
        set i 0
        while {$i < $count} {
            set x [lindex $edges $i 0]
            while {$i < $count && [lindex $edges $i 0] == $x} {
                lassign [lindex $edges $i] - y0 y1 weight
                incr i
                if {[dict incr delta $y0 $weight] == 0} {
                    dict unset delta $y0
                }
                if {[dict incr delta $y1 [expr {-$weight}]] == 0} {
                    dict unset delta $y1
                }
            }

            set current {}
            set sum 0
            set inside 0
            foreach y [lsort -integer [dict keys $delta]] {
                incr sum [dict get $delta $y]
                if {[expr $test] != $inside} {
                    lappend current $y
                    set inside [expr {!$inside}]
                }
            }
            if {$current eq $previous} {
                continue
            }

            set next [dict create]
            foreach {y0 y1} $current {
                set key [list $y0 $y1]
                if {[dict exists $open $key]} {
                    dict set next $key [dict get $open $key]
                    dict unset open $key
                } else {
                    dict set next $key $x
                }
            }
            dict for {key start} $open {
                lassign $key y0 y1
                lappend rectangles [list $start $y0 $x $y1]
            }
            set open $next
            if {$collect} {
                foreach {y0 y1} [interval_op $previous $current not] {
                    lappend verticals [list $x $y0 $y1 1]
                }
                foreach {y0 y1} [interval_op $current $previous not] {
                    lappend verticals [list $x $y0 $y1 -1]
                }
            }
            set previous $current
        }
        if {[dict size $open]} {
            fail "internal error: sweep left open rectangles"
        }
    }
    if {!$collect} {
        return $rectangles
    }

    # vertical edges cut at band borders joined again
    set groups [dict create]
    foreach edge $verticals {
        lassign $edge x y0 y1 normal
        dict lappend groups [list $x $normal] [list $y0 $y1]
    }
    set verticals {}
    dict for {key spans} $groups {
        lassign $key x normal
        set merged {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span y0 y1
            if {[llength $merged] && [lindex $merged end] == $y0} {
                lset merged end $y1
            } else {
                lappend merged $y0 $y1
            }
        }
        foreach {y0 y1} $merged {
            lappend verticals [list $x $y0 $y1 $normal]
        }
    }
    return [list $rectangles $verticals]
}

proc rules::interval_op {first second operation} {
    if {![llength $second]} {
        return [expr {$operation eq "and" ? {} : $first}]
    }
    if {![llength $first]} {
        return [expr {$operation eq "or" ? $second : {}}]
    }
    set points [lsort -integer -unique [concat $first $second]]
    set result {}
    set i 0
    set j 0
    set n [llength $first]
    set m [llength $second]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        while {$i < $n && [lindex $first $i+1] <= $low} {incr i 2}
        while {$j < $m && [lindex $second $j+1] <= $low} {incr j 2}
        set in_first [expr {$i < $n && [lindex $first $i] <= $low}]
        set in_second [expr {$j < $m && [lindex $second $j] <= $low}]
        switch -- $operation {
            and {set inside [expr {$in_first && $in_second}]}
            or  {set inside [expr {$in_first || $in_second}]}
            not {set inside [expr {$in_first && !$in_second}]}
        }
        if {!$inside} {
            continue
        }
        if {[llength $result] && [lindex $result end] == $low} {
            lset result end $high
        } else {
            lappend result $low $high
        }
    }
    return $result
}

proc rules::region {rectangles} {
    sweep [rectangle_edges $rectangles 1] union
}

proc rules::combine {first second operation} {
    sweep [concat [rectangle_edges $first 1] [rectangle_edges $second 65536]] $operation
}

proc rules::bounding_box {region} {
    set box {}
    foreach rectangle $region {
        lassign $rectangle x0 y0 x1 y1
        if {![llength $box]} {
            set box $rectangle
            continue
        }
        lassign $box u0 v0 u1 v1
        set box [list [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]]
    }
    return $box
}

proc rules::grow {region size} {
    region [lmap rectangle $region {
        lassign $rectangle x0 y0 x1 y1
        list [expr {$x0 - $size}] [expr {$y0 - $size}] [expr {$x1 + $size}] [expr {$y1 + $size}]
    }]
}

# Shrinking is done as growing the space around the metal, inside a frame wide enough that
# the outside counts as space. Shrinking twice adds up, so a wider rule can start from the last result.
proc rules::erode {region half} {
    if {![llength $region] || $half == 0} {
        return $region
    }
    lassign [bounding_box $region] x0 y0 x1 y1
    set margin [expr {2 * $half + 2}]
    set frame [list [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]]
    set space [grow [combine $frame $region not] $half]
    return [combine [list [list $x0 $y0 $x1 $y1]] $space not]
}

# Edges {axis position low high normal}: axis x is a vertical edge at x = position, normal +1 faces +x.
proc rules::edges {region} {
    set result {}
    foreach edge [lindex [sweep [rectangle_edges $region 1] union 1] 1] {
        lassign $edge x y0 y1 normal
        lappend result [list x $x $y0 $y1 $normal]
    }
    set transposed [lmap rectangle $region {
        lassign $rectangle x0 y0 x1 y1
        list $y0 $x0 $y1 $x1
    }]
    foreach edge [lindex [sweep [rectangle_edges $transposed 1] union 1] 1] {
        lassign $edge y x0 x1 normal
        lappend result [list y $y $x0 $x1 $normal]
    }
    return $result
}

# Buckets of 4 um (at 1 nm) for finding metal inside a gap
proc rules::index {region} {
    set buckets [dict create]
    foreach rectangle $region {
        lassign $rectangle x0 y0 x1 y1
        for {set i [expr {$x0 / 8000}]} {$i * 8000 < $x1} {incr i} {
            for {set j [expr {$y0 / 8000}]} {$j * 8000 < $y1} {incr j} {
                dict lappend buckets [list $i $j] $rectangle
            }
        }
    }
    return $buckets
}

# Metal inside the open box x0 < x < x1, y0 < y < y1
proc rules::inside_box {buckets x0 y0 x1 y1} {
    set found [dict create]
    for {set i [expr {$x0 / 8000}]} {$i * 8000 < $x1} {incr i} {
        for {set j [expr {$y0 / 8000}]} {$j * 8000 < $y1} {incr j} {
            if {![dict exists $buckets [list $i $j]]} {
                continue
            }
            foreach rectangle [dict get $buckets [list $i $j]] {
                lassign $rectangle u0 v0 u1 v1
                if {$u0 < $x1 && $u1 > $x0 && $v0 < $y1 && $v1 > $y0} {
                    dict set found $rectangle 1
                }
            }
        }
    }
    return [dict keys $found]
}

proc rules::longest_clear {low high blocked} {
    set best {}
    set cursor $low
    foreach piece [lsort -integer -index 0 $blocked] {
        lassign $piece begin end
        if {$begin > $cursor && ($best eq "" || $begin - $cursor > [lindex $best 1] - [lindex $best 0])} {
            set best [list $cursor $begin]
        }
        set cursor [expr {max($cursor, $end)}]
    }
    if {$high > $cursor && ($best eq "" || $high - $cursor > [lindex $best 1] - [lindex $best 0])} {
        set best [list $cursor $high]
    }
    return $best
}

# Wide-metal spacing

# Pairs are taken between an edge of the metal and an edge of its wide part, as the kit's
# two-layer sep does, and both edges may belong to one merged polygon, so a notch between wide
# arms counts. Pairs are not shielded by the coincident metal edge of a wide line, because the
# kit's deck loses every gap between two wide lines that way. Overlapping pairs across one gap
# are counted once.
proc rules::wide_spacing {metal wide unit rule run space} {
    set run [expr {round($run / $unit)}]
    set space [expr {round($space / $unit)}]
    if {![llength $wide]} {
        return {}
    }

    set targets [dict create]
    foreach edge [edges $wide] {
        lassign $edge axis position low high normal
        dict lappend targets [list $axis $normal] $edge
    }
    set positions [dict create]
    dict for {key list} $targets {
        set list [lsort -integer -index 1 $list]
        dict set targets $key $list
        dict set positions $key [lmap edge $list {lindex $edge 1}]
    }

    set found [dict create]
    foreach edge [dict get $metal edges] {
        lassign $edge axis position low high normal
        set key [list $axis [expr {-$normal}]]
        if {![dict exists $targets $key]} {
            continue
        }
        set list [dict get $targets $key]
        set places [dict get $positions $key]
        if {$normal > 0} {
            set index [expr {[lsearch -sorted -integer -bisect $places $position] + 1}]
        } else {
            set index [expr {max(0, [lsearch -sorted -integer -bisect $places [expr {$position - $space}]])}]
        }
        for {} {$index < [llength $list]} {incr index} {
            lassign [lindex $list $index] - other other_low other_high
            set gap [expr {$normal * ($other - $position)}]
            if {$normal > 0 && $gap >= $space} {
                break
            }
            if {$normal < 0 && $gap <= 0} {
                break
            }
            if {$gap <= 0 || $gap >= $space} {
                continue
            }
            set low_run [expr {max($low, $other_low)}]
            set high_run [expr {min($high, $other_high)}]
            if {$high_run - $low_run <= $run} {
                continue
            }

            # metal standing in the gap cuts the run
            set near [expr {min($position, $other)}]
            set far [expr {max($position, $other)}]
            if {$axis eq "x"} {
                set box [list $near $low_run $far $high_run]
            } else {
                set box [list $low_run $near $high_run $far]
            }
            set blocked {}
            foreach rectangle [inside_box [dict get $metal index] {*}$box] {
                lassign $rectangle x0 y0 x1 y1
                if {$axis eq "x"} {
                    lappend blocked [list $y0 $y1]
                } else {
                    lappend blocked [list $x0 $x1]
                }
            }
            set clear [longest_clear $low_run $high_run $blocked]
            if {$clear eq "" || [lindex $clear 1] - [lindex $clear 0] <= $run} {
                continue
            }
            dict set found [list $axis $near $far {*}$clear] 1
        }
    }

    set gaps [dict create]
    foreach pair [dict keys $found] {
        lassign $pair axis near far low high
        dict lappend gaps [list $axis $near $far] [list $low $high]
    }
    set violations {}
    dict for {key runs} $gaps {
        lassign $key axis near far
        set merged {}
        foreach piece [lsort -integer -index 0 $runs] {
            lassign $piece low high
            if {[llength $merged] && [lindex $merged end] >= $low} {
                lset merged end [expr {max([lindex $merged end], $high)}]
            } else {
                lappend merged $low $high
            }
        }
        foreach {low high} $merged {
            set across [expr {($near + $far) / 2.0 * $unit}]
            set along [expr {($low + $high) / 2.0 * $unit}]
            set location [expr {$axis eq "x" ? [list $across $along] : [list $along $across]}]
            lappend violations [list $rule $location [expr {($far - $near) * $unit}] [expr {($high - $low) * $unit}]]
        }
    }
    return $violations
}

# LU.b

proc rules::distance_squared {x y rectangle} {
    lassign $rectangle x0 y0 x1 y1
    set dx [expr {$x < $x0 ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0)}]
    set dy [expr {$y < $y0 ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0)}]
    return [expr {double($dx) * $dx + double($dy) * $dy}]
}

# Bucket keys at a ring distance around a range of buckets {i0 j0 i1 j1}
proc rules::ring {range distance} {
    lassign $range i0 j0 i1 j1
    set keys {}
    for {set i [expr {$i0 - $distance}]} {$i <= $i1 + $distance} {incr i} {
        set edge [expr {$distance == 0 || $i == $i0 - $distance || $i == $i1 + $distance}]
        for {set j [expr {$j0 - $distance}]} {$j <= $j1 + $distance} {incr j} {
            if {$edge || $j == $j0 - $distance || $j == $j1 + $distance} {
                lappend keys [list $i $j]
            } elseif {$j < $j1 + $distance} {
                set j [expr {$j1 + $distance - 1}]
            }
        }
    }
    return $keys
}

# Distance to a set is 1-Lipschitz, so the sampled maximum plus half the diagonal of a grid cell
# bounds the distance of every point. An area whose corner bound cannot beat the best so far is skipped.
proc rules::latchup {shapes unit pitch} {
    foreach layer {activ psd nsd_block nwell pwell_block} {
        set $layer [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
    }
    set outside_pwell [combine $nwell $pwell_block or]
    set nactiv [combine $activ [combine $psd $nsd_block or] not]
    set fets [combine $nactiv $outside_pwell not]
    set ties [combine [combine $activ $psd and] $outside_pwell not]
    if {![llength $fets]} {
        return {}
    }
    if {![llength $ties]} {
        fail "LU.b: N+ area in PWell but no substrate tie, so the distance is unbounded"
    }

    # ties in buckets of 10 um (at 1 nm)
    set size 20000
    set buckets [dict create]
    foreach tie $ties {
        lassign $tie x0 y0 x1 y1
        for {set i [expr {$x0 / $size}]} {$i <= $x1 / $size} {incr i} {
            for {set j [expr {$y0 / $size}]} {$j <= $y1 / $size} {incr j} {
                dict lappend buckets [list $i $j] $tie
            }
        }
    }
    lassign [bounding_box $ties] x0 y0 x1 y1
    set extent [list [expr {$x0 / $size}] [expr {$y0 / $size}] [expr {$x1 / $size}] [expr {$y1 / $size}]]

    # Rings of buckets are searched outwards until a ring lies beyond the corner bound.
    set areas {}
    foreach fet $fets {
        lassign $fet x0 y0 x1 y1
        set corners [list $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1]
        set range [list [expr {$x0 / $size}] [expr {$y0 / $size}] [expr {$x1 / $size}] [expr {$y1 / $size}]]
        set bound Inf
        set seen [dict create]
        for {set ring 0} {$ring == 0 || (($ring - 1) * double($size)) ** 2 <= $bound} {incr ring} {
            foreach key [ring $range $ring] {
                if {![dict exists $buckets $key]} {
                    continue
                }
                foreach tie [dict get $buckets $key] {
                    if {[dict exists $seen $tie]} {
                        continue
                    }
                    set farthest 0.0
                    foreach {x y} $corners {
                        set farthest [expr {max($farthest, [distance_squared $x $y $tie])}]
                    }
                    dict set seen $tie $farthest
                    set bound [expr {min($bound, $farthest)}]
                }
            }
            lassign $range i0 j0 i1 j1
            lassign $extent e0 f0 e1 f1
            if {$i0 - $ring <= $e0 && $j0 - $ring <= $f0 && $i1 + $ring >= $e1 && $j1 + $ring >= $f1} {
                break
            }
        }
        set candidates {}
        foreach tie [dict keys $seen] {
            lassign $tie u0 v0 u1 v1
            set dx [expr {max(0, $u0 - $x1, $x0 - $u1)}]
            set dy [expr {max(0, $v0 - $y1, $y0 - $v1)}]
            if {double($dx) * $dx + double($dy) * $dy <= $bound} {
                lappend candidates $tie
            }
        }
        lappend areas [list $bound $fet $candidates]
    }

    set step [expr {$pitch / $unit}]
    set best -1.0
    set worst {}
    foreach area [lsort -real -decreasing -index 0 $areas] {
        lassign $area bound fet candidates
        if {$bound <= $best} {
            break
        }
        lassign $fet x0 y0 x1 y1
        set columns [expr {max(1, int(ceil(($x1 - $x0) / $step)))}]
        set rows [expr {max(1, int(ceil(($y1 - $y0) / $step)))}]
        for {set i 0} {$i <= $columns} {incr i} {
            set x [expr {$x0 + ($x1 - $x0) * double($i) / $columns}]
            for {set j 0} {$j <= $rows} {incr j} {
                set y [expr {$y0 + ($y1 - $y0) * double($j) / $rows}]
                set nearest Inf
                foreach tie $candidates {
                    set nearest [expr {min($nearest, [distance_squared $x $y $tie])}]
                    if {$nearest <= $best} {
                        break
                    }
                }
                if {$nearest > $best} {
                    set best $nearest
                    set worst [list $x $y]
                }
            }
        }
    }
    set distance [expr {sqrt($best) * $unit}]
    return [list [expr {$distance + $pitch * sqrt(0.5)}] $distance [lmap value $worst {expr {$value * $unit}}]]
}

# Command line

# The layout checked must be the one that the netlist came from: the netlist
# defines the GDS top cell, and each of its ports is labelled in that cell.
proc rules::match_netlist {layout netlist} {
    if {![file isfile $netlist]} {
        fail "$netlist: no such netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set top [dict get $layout top]
    set ports {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $top} {
            set ports [lrange $fields 2 end]
            break
        }
    }
    if {![llength $ports]} {
        fail "$netlist defines no subcircuit $top with ports"
    }
    foreach port $ports {
        if {$port ni [dict get $layout labels]} {
            fail "port $port of $top in $netlist has no label in the GDS top cell"
        }
    }
}

proc rules::main {arguments} {
    variable spacing_rules
    variable pitch
    if {[llength $arguments] ni {1 2 3}} {
        fail "usage: tclsh layout/rules.tcl FILE.gds ?CELL? ?NETLIST?"
    }
    lassign $arguments path name netlist
    set layout [load $path $name]
    if {$netlist ne ""} {
        match_netlist $layout $netlist
    }
    set unit [dict get $layout unit]
    set shapes [dict get $layout shapes]

    set latchup [latchup $shapes $unit $pitch]
    if {![llength $latchup]} {
        puts stderr "LU.b: no N+ area in PWell in [dict get $layout top], figure 0"
        set lu_b 0.0
    } else {
        lassign $latchup lu_b sampled worst
        puts stderr [format "LU.b: worst sampled point (%.3f, %.3f) is %.3f um from a tie, bound %.3f um" \
            {*}$worst $sampled $lu_b]
    }

    set violations {}
    set merged [dict create]
    foreach {rule layer width run space} $spacing_rules {
        if {![dict exists $shapes $layer]} {
            continue
        }
        if {![dict exists $merged $layer]} {
            set region [region [dict get $shapes $layer]]
            dict set merged $layer [dict create region $region edges [edges $region] index [index $region] \
                half 0 core $region]
        }
        set metal [dict get $merged $layer]

        # wide part: shrunk by half the width, then grown back
        set half [expr {round($width / 2.0 / $unit)}]
        set core [erode [dict get $metal core] [expr {$half - [dict get $metal half]}]]
        dict set merged $layer half $half
        dict set merged $layer core $core
        set wide [grow $core $half]

        foreach violation [wide_spacing $metal $wide $unit $rule $run $space] {
            lassign $violation rule location gap length
            puts stderr [format "%s %s: space %.3f um, run %.3f um at (%.3f, %.3f)" \
                $rule $layer $gap $length {*}$location]
            lappend violations $violation
        }
    }

    # Rounded up, so that the printed figure stays a bound.
    puts [format "lu_b_max_um = %.3f" [expr {ceil($lu_b * 1000.0) / 1000.0}]]
    puts "wide_space_violations = [llength $violations]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        rules::main $argv
    } on error {message} {
        puts stderr "rules: $message"
        exit 1
    }
    exit 0
}
