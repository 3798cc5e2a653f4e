# Small GDS stream writer for the rules tests

namespace eval gds {
    # record type and data type
    variable codes {
        HEADER {0x00 2} BGNLIB {0x01 2} LIBNAME {0x02 6} UNITS {0x03 5} ENDLIB {0x04 0}
        BGNSTR {0x05 2} STRNAME {0x06 6} ENDSTR {0x07 0} BOUNDARY {0x08 0} PATH {0x09 0}
        SREF {0x0a 0} AREF {0x0b 0} TEXT {0x0c 0} LAYER {0x0d 2} DATATYPE {0x0e 2}
        WIDTH {0x0f 3} XY {0x10 3} ENDEL {0x11 0} SNAME {0x12 6} COLROW {0x13 2}
        TEXTTYPE {0x16 2} STRING {0x19 6} STRANS {0x1a 1} MAG {0x1b 5} ANGLE {0x1c 5}
        PATHTYPE {0x21 2} BOX {0x2d 0} BOXTYPE {0x2e 2}
    }

    # database unit (um)
    variable dbu 0.001
}

proc gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {round($value * 2.0 ** 56)}]
    if {$fraction >= 2 ** 56} {
        set fraction [expr {$fraction / 16}]
        incr exponent
    }
    return [binary format W [expr {($sign << 63) | ($exponent << 56) | $fraction}]]
}

proc gds::record {name args} {
    variable codes
    lassign [dict get $codes $name] type datatype
    switch -- $datatype {
        0 {set payload ""}
        1 - 2 {set payload [binary format S* $args]}
        3 {set payload [binary format I* $args]}
        5 {set payload [join [lmap value $args {real8 $value}] ""]}
        6 {
            set payload [lindex $args 0]
            if {[string length $payload] % 2} {
                append payload \0
            }
        }
    }
    return [binary format Sucucu [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc gds::units {values} {
    variable dbu
    lmap value $values {expr {round($value / $dbu)}}
}

# Elements, coordinates in um

proc gds::polygon {layer points} {
    lassign $layer number datatype
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} {
        lappend points {*}[lrange $points 0 1]
    }
    return [record BOUNDARY][record LAYER $number][record DATATYPE $datatype][record XY {*}[units $points]][record ENDEL]
}

proc gds::rect {layer x0 y0 x1 y1} {
    polygon $layer [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1]
}

proc gds::box {layer x0 y0 x1 y1} {
    lassign $layer number datatype
    set points [units [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
    return [record BOX][record LAYER $number][record BOXTYPE $datatype][record XY {*}$points][record ENDEL]
}

proc gds::path {layer width type points} {
    lassign $layer number datatype
    return [record PATH][record LAYER $number][record DATATYPE $datatype][record PATHTYPE $type][record WIDTH [units $width]][record XY {*}[units $points]][record ENDEL]
}

proc gds::text {layer x y string} {
    lassign $layer number datatype
    return [record TEXT][record LAYER $number][record TEXTTYPE $datatype][record MAG 0.5][record XY {*}[units [list $x $y]]][record STRING $string][record ENDEL]
}

# Options: -angle degrees, -reflect 0/1, -magnification factor
proc gds::transform {options} {
    set options [dict merge {-angle 0 -reflect 0 -magnification 1} $options]
    set bytes [record STRANS [expr {[dict get $options -reflect] ? 0x8000 : 0}]]
    if {[dict get $options -magnification] != 1} {
        append bytes [record MAG [dict get $options -magnification]]
    }
    if {[dict get $options -angle] != 0} {
        append bytes [record ANGLE [dict get $options -angle]]
    }
    return $bytes
}

proc gds::sref {cell x y args} {
    return [record SREF][record SNAME $cell][transform $args][record XY {*}[units [list $x $y]]][record ENDEL]
}

# The column and row points lie one full array beyond the origin, as the format defines them.
proc gds::aref {cell columns rows origin column_point row_point args} {
    set points [units [concat $origin $column_point $row_point]]
    return [record AREF][record SNAME $cell][transform $args][record COLROW $columns $rows][record XY {*}$points][record ENDEL]
}

# Library

proc gds::structure {name elements} {
    return [record BGNSTR {*}[lrepeat 12 1]][record STRNAME $name][join $elements ""][record ENDSTR]
}

proc gds::library {structures} {
    variable dbu
    set bytes [record HEADER 600][record BGNLIB {*}[lrepeat 12 1]][record LIBNAME rules]
    append bytes [record UNITS [expr {$dbu / 1.0}] [expr {$dbu * 1e-6}]]
    append bytes [join $structures ""] [record ENDLIB]
    return $bytes
}

proc gds::write {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}
