namespace eval gds {
    variable names {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR
        8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH
        16 XY 17 ENDEL 18 SNAME 19 COLROW 20 TEXTNODE 21 NODE 22 TEXTTYPE
        23 PRESENTATION 24 SPACING 25 STRING 26 STRANS 27 MAG 28 ANGLE 29 UINTEGER
        30 USTRING 31 REFLIBS 32 FONTS 33 PATHTYPE 34 GENERATIONS 35 ATTRTABLE
        36 STYPTABLE 37 STRTYPE 38 ELFLAGS 39 ELKEY 40 LINKTYPE 41 LINKKEYS
        42 NODETYPE 43 PROPATTR 44 PROPVALUE 45 BOX 46 BOXTYPE 47 PLEX 48 BGNEXTN
        49 ENDEXTN 50 TAPENUM 51 TAPECODE 52 STRCLASS 53 RESERVED 54 FORMAT 55 MASK
        56 ENDMASKS 57 LIBDIRSIZE 58 SRFNAME 59 LIBSECUR
    }
    variable library_records {
        BGNLIB LIBNAME REFLIBS FONTS ATTRTABLE GENERATIONS FORMAT MASK ENDMASKS
        LIBDIRSIZE SRFNAME LIBSECUR
    }
    variable element_records {
        ELFLAGS PLEX LAYER DATATYPE XY WIDTH PATHTYPE BGNEXTN ENDEXTN SNAME STRANS
        MAG ANGLE COLROW TEXTTYPE PRESENTATION STRING NODETYPE BOXTYPE PROPATTR
        PROPVALUE
    }

    # drawing layers by gds layer and datatype
    variable layers {
        64/20 nwell 65/20 diff 65/44 tap 66/20 poly 66/44 licon 67/20 li 67/44 mcon
        68/20 met1 68/44 via1 69/20 met2 69/44 via2 70/20 met3 70/44 via3
        71/20 met4 71/44 via4 72/20 met5 89/44 capm 93/44 nsdm 94/20 psdm
    }

    # label layers by gds layer, whatever the text type
    variable text_layers {
        65 {ptap ntap} 67 li 68 met1 69 met2 70 met3 71 met4 72 met5 89 capm
    }
}

proc gds::real8 {bytes} {
    binary scan $bytes cu* values
    set result {}
    foreach {b0 b1 b2 b3 b4 b5 b6 b7} $values {
        set mantissa 0
        foreach byte [list $b1 $b2 $b3 $b4 $b5 $b6 $b7] {
            set mantissa [expr {$mantissa * 256 + $byte}]
        }
        set value [expr {$mantissa / pow(2, 56) * pow(16, ($b0 & 0x7f) - 64)}]
        if {$b0 & 0x80} {
            set value [expr {-$value}]
        }
        lappend result $value
    }
    return $result
}

# records as a flat list of name, value and byte offset
proc gds::records {data} {
    variable names
    set size [string length $data]
    if {$size < 6} {
        error "not a GDS file: only $size bytes"
    }
    binary scan $data Sucucu length type kind
    if {$length != 6 || $type != 0 || $kind != 2} {
        error "not a GDS file: it does not begin with a HEADER record"
    }

    set result {}
    set position 0
    set ended 0
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "truncated: record header cut at byte $position"
        }
        binary scan $data @${position}Sucucu length type kind
        if {$length < 4 || $length % 2} {
            error "corrupt record length $length at byte $position"
        }
        if {$position + $length > $size} {
            error "truncated: record at byte $position needs $length bytes, [expr {$size - $position}] left"
        }
        if {![dict exists $names $type]} {
            error "unknown record type $type at byte $position"
        }
        set name [dict get $names $type]
        set payload [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set count [expr {$length - 4}]
        switch -- $kind {
            0 { set value {} }
            1 - 2 {
                if {$count % 2} {
                    error "odd payload in $name at byte $position"
                }
                binary scan $payload [expr {$kind == 1 ? "Su*" : "S*"}] value
            }
            3 {
                if {$count % 4} {
                    error "ragged payload in $name at byte $position"
                }
                binary scan $payload I* value
            }
            5 {
                if {$count % 8} {
                    error "ragged payload in $name at byte $position"
                }
                set value [real8 $payload]
            }
            6 { set value [string trimright $payload "\0"] }
            default {
                error "unsupported data type $kind in $name at byte $position"
            }
        }
        lappend result $name $value $position
        incr position $length
        if {$name eq "ENDLIB"} {
            set ended 1
            break
        }
    }
    if {!$ended} {
        error "truncated: no ENDLIB record"
    }
    return $result
}

# rectangles of a rectilinear polygon, by horizontal slabs
proc gds::polygon_rects {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    if {[lindex $xs 0] != [lindex $xs end] || [lindex $ys 0] != [lindex $ys end]} {
        lappend xs [lindex $xs 0]
        lappend ys [lindex $ys 0]
    }
    set edges {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $i]
        set x2 [lindex $xs $i+1]
        set y2 [lindex $ys $i+1]
        if {$x1 != $x2 && $y1 != $y2} {
            return -code error "diagonal edge"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
    }

    set levels [lsort -real -unique $ys]
    set rects {}
    set open {}
    set previous {}
    for {set k 0} {$k < [llength $levels] - 1} {incr k} {
        set low [lindex $levels $k]
        set high [lindex $levels $k+1]
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend crossings $x
            }
        }
        set crossings [lsort -real $crossings]
        set spans {}
        foreach {left right} $crossings {
            if {$right > $left} {
                lappend spans [list $left $right]
            }
        }

        # slabs with the same spans grow the rectangles below them
        if {$spans eq $previous} {
            continue
        }
        foreach span $previous start $open {
            lassign $span left right
            lappend rects [list $left $start $right $low]
        }
        set previous $spans
        set open [lrepeat [llength $spans] $low]
    }
    set top [lindex $levels end]
    foreach span $previous start $open {
        lassign $span left right
        lappend rects [list $left $start $right $top]
    }
    return $rects
}

proc gds::path_rects {points width type begin end} {
    set half [expr {abs($width) / 2.0}]
    switch -- $type {
        0 - 1 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {}
        default { return -code error "path type $type" }
    }
    set count [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            return -code error "diagonal segment"
        }
        set first [expr {$i == 0 ? $begin : $half}]
        set last [expr {$i == $count - 2 ? $end : $half}]
        if {$x1 == $x2} {
            set direction [expr {$y2 >= $y1 ? 1 : -1}]
            set ya [expr {$y1 - $direction * $first}]
            set yb [expr {$y2 + $direction * $last}]
            lappend rects [list [expr {$x1 - $half}] [expr {min($ya, $yb)}] \
                [expr {$x1 + $half}] [expr {max($ya, $yb)}]]
        } else {
            set direction [expr {$x2 >= $x1 ? 1 : -1}]
            set xa [expr {$x1 - $direction * $first}]
            set xb [expr {$x2 + $direction * $last}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {$y1 - $half}] \
                [expr {max($xa, $xb)}] [expr {$y1 + $half}]]
        }
    }
    return $rects
}

# library as a dict: units (metres per database unit) and cells, each cell a
# list of shapes {rect LAYER X1 Y1 X2 Y2}, labels {text LAYER X Y STRING} and
# references {ref CELL INSTANCE MATRIX}
proc gds::parse {data} {
    variable library_records
    variable element_records

    set records [records $data]
    set index 3
    set units ""
    set cells [dict create]
    set total [llength $records]

    while {$index < $total} {
        lassign [lrange $records $index $index+2] name value position
        incr index 3
        if {$name in $library_records} {
            continue
        }
        switch -- $name {
            UNITS {
                if {[llength $value] != 2 || [lindex $value 1] <= 0} {
                    error "bad UNITS record at byte $position"
                }
                set units [lindex $value 1]
            }
            BGNSTR {
                lassign [lrange $records $index $index+2] name cell position
                if {$name ne "STRNAME"} {
                    error "BGNSTR without STRNAME at byte $position"
                }
                incr index 3
                if {[dict exists $cells $cell]} {
                    error "cell $cell is defined twice"
                }
                set body {}
                while 1 {
                    if {$index >= $total} {
                        error "truncated: cell $cell has no ENDSTR"
                    }
                    lassign [lrange $records $index $index+2] name value position
                    incr index 3
                    if {$name eq "ENDSTR"} {
                        break
                    }
                    if {$name in {STRCLASS PROPATTR PROPVALUE}} {
                        continue
                    }
                    if {$name ni {BOUNDARY PATH SREF AREF TEXT NODE BOX}} {
                        error "unexpected $name record at byte $position in cell $cell"
                    }
                    set element [dict create kind $name at $position]
                    set attribute ""
                    while 1 {
                        if {$index >= $total} {
                            error "truncated: element at byte [dict get $element at] has no ENDEL"
                        }
                        lassign [lrange $records $index $index+2] field value position
                        incr index 3
                        if {$field eq "ENDEL"} {
                            break
                        }
                        if {$field ni $element_records} {
                            error "unexpected $field record at byte $position in cell $cell"
                        }
                        if {$field eq "PROPATTR"} {
                            set attribute $value
                        } elseif {$field eq "PROPVALUE"} {
                            if {$attribute == 61} {
                                dict set element instance $value
                            }
                        } else {
                            dict set element $field $value
                        }
                    }
                    lappend body {*}[element $cell $element]
                }
                dict set cells $cell $body
            }
            ENDLIB {
                break
            }
            default {
                error "unexpected $name record at byte $position"
            }
        }
    }
    if {$units eq ""} {
        error "no UNITS record"
    }
    return [dict create units $units cells $cells]
}

proc gds::require {cell element fields} {
    foreach field $fields {
        if {![dict exists $element $field]} {
            error "[dict get $element kind] at byte [dict get $element at] in cell $cell has no $field"
        }
    }
}

proc gds::element {cell element} {
    variable layers
    variable text_layers
    set kind [dict get $element kind]
    set at [dict get $element at]

    switch -- $kind {
        NODE {
            return {}
        }
        TEXT {
            require $cell $element {LAYER TEXTTYPE XY STRING}
            set layer [dict get $element LAYER]
            if {![dict exists $text_layers $layer]} {
                return {}
            }
            lassign [dict get $element XY] x y
            return [list [list text $layer $x $y [dict get $element STRING]]]
        }
        SREF - AREF {
            require $cell $element {SNAME XY}
            set matrix [placement $cell $element]
            set instance [expr {[dict exists $element instance] ? [dict get $element instance] : ""}]
            set xy [dict get $element XY]
            if {$kind eq "SREF"} {
                if {[llength $xy] != 2} {
                    error "SREF at byte $at in cell $cell has [llength $xy] coordinates"
                }
                lassign $xy tx ty
                return [list [list ref [dict get $element SNAME] $instance \
                    [lreplace $matrix 4 5 $tx $ty]]]
            }
            require $cell $element COLROW
            lassign [dict get $element COLROW] columns rows
            if {[llength $xy] != 6 || $columns < 1 || $rows < 1} {
                error "bad AREF at byte $at in cell $cell"
            }
            lassign $xy x0 y0 xc yc xr yr
            set result {}
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    set tx [expr {$x0 + $column * ($xc - $x0) / double($columns) + $row * ($xr - $x0) / double($rows)}]
                    set ty [expr {$y0 + $column * ($yc - $y0) / double($columns) + $row * ($yr - $y0) / double($rows)}]
                    lappend result [list ref [dict get $element SNAME] \
                        "$instance\[$row,$column\]" [lreplace $matrix 4 5 [whole $tx] [whole $ty]]]
                }
            }
            return $result
        }
    }

    # boundary, box and path
    set type [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}]
    require $cell $element [list LAYER $type XY]
    set key [dict get $element LAYER]/[dict get $element $type]
    if {![dict exists $layers $key]} {
        return {}
    }
    set layer [dict get $layers $key]
    set xy [dict get $element XY]
    if {$kind eq "PATH"} {
        require $cell $element WIDTH
        set pathtype [expr {[dict exists $element PATHTYPE] ? [dict get $element PATHTYPE] : 0}]
        set begin [expr {[dict exists $element BGNEXTN] ? [dict get $element BGNEXTN] : 0}]
        set end [expr {[dict exists $element ENDEXTN] ? [dict get $element ENDEXTN] : 0}]
        if {[catch {path_rects $xy [dict get $element WIDTH] $pathtype $begin $end} rects]} {
            error "PATH at byte $at in cell $cell on $key ($layer) cannot be read: $rects"
        }
    } elseif {[catch {polygon_rects $xy} rects]} {
        error "$kind at byte $at in cell $cell on $key ($layer) is not rectilinear: $rects"
    }
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 > $x1 && $y2 > $y1} {
            lappend result [list rect $layer $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

proc gds::whole {value} {
    set rounded [expr {round($value)}]
    return [expr {abs($value - $rounded) < 1e-9 ? $rounded : $value}]
}

# matrix a b c d of reflection about x, then rotation, then magnification
proc gds::placement {cell element} {
    set at [dict get $element at]
    set flags [expr {[dict exists $element STRANS] ? [dict get $element STRANS] : 0}]
    if {$flags & 0x0006} {
        error "absolute magnification or angle at byte $at in cell $cell"
    }
    set reflect [expr {($flags & 0x8000) != 0}]
    set magnification [expr {[dict exists $element MAG] ? [dict get $element MAG] : 1}]
    set angle [expr {[dict exists $element ANGLE] ? [dict get $element ANGLE] : 0}]
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) > 1e-9} {
        error "rotation by $angle degrees at byte $at in cell $cell"
    }
    set quarter [expr {round($quarter) % 4}]
    set cosine [lindex {1 0 -1 0} $quarter]
    set sine [lindex {0 1 0 -1} $quarter]
    set m [whole $magnification]
    set a [expr {$m * $cosine}]
    set b [expr {$m * ($reflect ? $sine : -$sine)}]
    set c [expr {$m * $sine}]
    set d [expr {$m * ($reflect ? -$cosine : $cosine)}]
    return [list $a $b $c $d 0 0]
}

proc gds::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
        [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
        [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]]
}

proc gds::top_cell {cells} {
    set referenced [dict create]
    dict for {cell body} $cells {
        foreach item $body {
            if {[lindex $item 0] eq "ref"} {
                set child [lindex $item 1]
                if {![dict exists $cells $child]} {
                    error "cell $cell places $child, which the file does not define"
                }
                dict set referenced $child 1
            }
        }
    }
    set tops {}
    foreach cell [dict keys $cells] {
        if {![dict exists $referenced $cell]} {
            lappend tops $cell
        }
    }
    if {[llength $tops] == 0} {
        error "no top cell: every cell is placed by another"
    }
    if {[llength $tops] > 1} {
        error "more than one top cell: [join $tops {, }]"
    }
    return [lindex $tops 0]
}

# flat shapes of a cell: layout dict with rects (by layer, each
# {x1 y1 x2 y2 owner}) and texts ({layer x y string})
proc gds::flatten {cells top} {
    set shapes [dict create]
    set texts {}
    flatten_into shapes texts $cells $top {1 0 0 1 0 0} "" {}
    return [dict create rects $shapes texts $texts]
}

proc gds::flatten_into {shapesName textsName cells cell matrix owner stack} {
    upvar 1 $shapesName shapes $textsName texts
    if {$cell in $stack} {
        error "cell $cell places itself through [join $stack { > }]"
    }
    lappend stack $cell
    lassign $matrix a b c d e f
    foreach item [dict get $cells $cell] {
        switch -- [lindex $item 0] {
            rect {
                lassign $item - layer x1 y1 x2 y2
                set u1 [expr {$a * $x1 + $b * $y1 + $e}]
                set v1 [expr {$c * $x1 + $d * $y1 + $f}]
                set u2 [expr {$a * $x2 + $b * $y2 + $e}]
                set v2 [expr {$c * $x2 + $d * $y2 + $f}]
                dict lappend shapes $layer [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                    [expr {max($u1, $u2)}] [expr {max($v1, $v2)}] $owner]
            }
            text {
                lassign $item - layer x y string
                lappend texts [list $layer \
                    [expr {$a * $x + $b * $y + $e}] [expr {$c * $x + $d * $y + $f}] $string]
            }
            ref {
                lassign $item - child instance placement
                set name [expr {$instance ne "" ? $instance : $child}]
                set path [expr {$owner eq "" ? $name : "$owner/$name"}]
                flatten_into shapes texts $cells $child [compose $matrix $placement] $path $stack
            }
        }
    }
}

namespace eval geometry {}

proc geometry::overlap {p q} {
    expr {min([lindex $p 2], [lindex $q 2]) > max([lindex $p 0], [lindex $q 0])
        && min([lindex $p 3], [lindex $q 3]) > max([lindex $p 1], [lindex $q 1])}
}

# overlap or a shared edge of some length; a shared corner does not connect
proc geometry::touch {p q} {
    set width [expr {min([lindex $p 2], [lindex $q 2]) - max([lindex $p 0], [lindex $q 0])}]
    set height [expr {min([lindex $p 3], [lindex $q 3]) - max([lindex $p 1], [lindex $q 1])}]
    expr {$width >= 0 && $height >= 0 && ($width > 0 || $height > 0)}
}

proc geometry::meet {p q} {
    expr {min([lindex $p 2], [lindex $q 2]) >= max([lindex $p 0], [lindex $q 0])
        && min([lindex $p 3], [lindex $q 3]) >= max([lindex $p 1], [lindex $q 1])}
}

proc geometry::intersection {p q} {
    list [expr {max([lindex $p 0], [lindex $q 0])}] [expr {max([lindex $p 1], [lindex $q 1])}] \
        [expr {min([lindex $p 2], [lindex $q 2])}] [expr {min([lindex $p 3], [lindex $q 3])}]
}

proc geometry::bounds {rects} {
    lassign {Inf Inf -Inf -Inf} x1 y1 x2 y2
    foreach rect $rects {
        set x1 [expr {min($x1, [lindex $rect 0])}]
        set y1 [expr {min($y1, [lindex $rect 1])}]
        set x2 [expr {max($x2, [lindex $rect 2])}]
        set y2 [expr {max($y2, [lindex $rect 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# bins for finding the rectangles near another
proc geometry::index {rects size} {
    set bins [dict create]
    set i 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set bx [expr {int(floor($x1 / $size))}]} {$bx <= int(floor($x2 / $size))} {incr bx} {
            for {set by [expr {int(floor($y1 / $size))}]} {$by <= int(floor($y2 / $size))} {incr by} {
                dict lappend bins $bx,$by $i
            }
        }
        incr i
    }
    return [list $size $bins]
}

proc geometry::near {index rect} {
    lassign $index size bins
    lassign $rect x1 y1 x2 y2
    set found [dict create]
    for {set bx [expr {int(floor($x1 / $size))}]} {$bx <= int(floor($x2 / $size))} {incr bx} {
        for {set by [expr {int(floor($y1 / $size))}]} {$by <= int(floor($y2 / $size))} {incr by} {
            if {[dict exists $bins $bx,$by]} {
                foreach i [dict get $bins $bx,$by] {
                    dict set found $i 1
                }
            }
        }
    }
    return [dict keys $found]
}

# pieces of the first set covered by every other set
proc geometry::clip {rects size args} {
    foreach cover $args {
        set index [index $cover $size]
        set pieces {}
        foreach rect $rects {
            foreach i [near $index $rect] {
                set other [lindex $cover $i]
                if {[overlap $rect $other]} {
                    lappend pieces [intersection $rect $other]
                }
            }
        }
        set rects $pieces
    }
    return $rects
}

# groups of rectangles joined by the test, as lists of indices
proc geometry::groups {rects size test} {
    set index [index $rects $size]
    set parent {}
    for {set i 0} {$i < [llength $rects]} {incr i} {
        lappend parent $i
    }
    set i 0
    foreach rect $rects {
        foreach j [near $index $rect] {
            if {$j > $i && [$test $rect [lindex $rects $j]]} {
                set a [root parent $i]
                set b [root parent $j]
                if {$a != $b} {
                    lset parent $a $b
                }
            }
        }
        incr i
    }
    set result [dict create]
    for {set i 0} {$i < [llength $rects]} {incr i} {
        dict lappend result [root parent $i] $i
    }
    return [dict values $result]
}

proc geometry::root {parentName i} {
    upvar 1 $parentName parent
    while {[lindex $parent $i] != $i} {
        set up [lindex $parent [lindex $parent $i]]
        lset parent $i $up
        set i $up
    }
    return $i
}

# closed means no cell of any target reaches the border of the compressed
# grid without crossing the walls; targets are lists of rectangles
proc geometry::enclosed {walls targets} {
    set everything $walls
    foreach target $targets {
        lappend everything {*}$target
    }
    lassign [bounds $everything] x1 y1 x2 y2
    set xs [list [expr {$x1 - 1}] [expr {$x2 + 1}]]
    set ys [list [expr {$y1 - 1}] [expr {$y2 + 1}]]
    foreach rect $everything {
        lappend xs [lindex $rect 0] [lindex $rect 2]
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set column_of [dict create]
    set i 0
    foreach x $xs { dict set column_of $x $i; incr i }
    set row_of [dict create]
    set i 0
    foreach y $ys { dict set row_of $y $i; incr i }

    set blocked [lrepeat [expr {$columns * $rows}] 0]
    foreach rect $walls {
        lassign $rect a b c d
        for {set i [dict get $column_of $a]} {$i < [dict get $column_of $c]} {incr i} {
            for {set j [dict get $row_of $b]} {$j < [dict get $row_of $d]} {incr j} {
                lset blocked [expr {$j * $columns + $i}] 1
            }
        }
    }

    # flood from the corner cell, which lies outside everything
    set reached $blocked
    lset reached 0 2
    set queue [list 0]
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            set i [expr {$cell % $columns}]
            set j [expr {$cell / $columns}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set u [expr {$i + $di}]
                set v [expr {$j + $dj}]
                if {$u < 0 || $v < 0 || $u >= $columns || $v >= $rows} continue
                set k [expr {$v * $columns + $u}]
                if {[lindex $reached $k] == 0} {
                    lset reached $k 2
                    lappend next $k
                }
            }
        }
        set queue $next
    }

    set result {}
    foreach target $targets {
        set inside 1
        foreach rect $target {
            lassign $rect a b c d
            for {set i [dict get $column_of $a]} {$inside && $i < [dict get $column_of $c]} {incr i} {
                for {set j [dict get $row_of $b]} {$j < [dict get $row_of $d]} {incr j} {
                    if {[lindex $reached [expr {$j * $columns + $i}]] == 2} {
                        set inside 0
                        break
                    }
                }
            }
        }
        lappend result $inside
    }
    return $result
}

namespace eval presence {
    variable conductors {ptap ntap li met1 met2 met3 met4 met5 capm}
    variable vias {
        licon {{ptap ntap} li}
        mcon {li met1}
        via1 {met1 met2}
        via2 {met2 met3}
        via3 {{met3 capm} met4}
        via4 {met4 met5}
    }
    variable units 1e-9
}

proc presence::rects {layout layer} {
    if {[dict exists $layout rects $layer]} {
        return [dict get $layout rects $layer]
    }
    return {}
}

proc presence::um {value} {
    variable units
    format %.3f [expr {$value * $units * 1e6}]
}

proc presence::at {rect} {
    lassign $rect x1 y1 x2 y2
    return "([um $x1] [um $y1])-([um $x2] [um $y2]) um"
}

proc presence::bin_size {layout} {
    set all {}
    dict for {layer rects} [dict get $layout rects] {
        lappend all {*}$rects
    }
    lassign [geometry::bounds $all] x1 y1 x2 y2
    return [expr {max(1.0, max($x2 - $x1, $y2 - $y1) / 64.0)}]
}

# nets over the conductors: net ids by conductor and index, and the labels of
# every net
proc presence::nets {layout pieces size} {
    variable conductors
    variable vias

    set nodes {}
    set first [dict create]
    foreach layer $conductors {
        dict set first $layer [llength $nodes]
        foreach rect [dict get $pieces $layer] {
            lappend nodes $layer
        }
    }
    set parent {}
    for {set i 0} {$i < [llength $nodes]} {incr i} {
        lappend parent $i
    }
    set indexes [dict create]
    foreach layer $conductors {
        dict set indexes $layer [geometry::index [dict get $pieces $layer] $size]
    }

    # shapes of one layer that touch
    foreach layer $conductors {
        set base [dict get $first $layer]
        set shapes [dict get $pieces $layer]
        set index [dict get $indexes $layer]
        set i 0
        foreach rect $shapes {
            foreach j [geometry::near $index $rect] {
                if {$j > $i && [geometry::touch $rect [lindex $shapes $j]]} {
                    join_nodes parent [expr {$base + $i}] [expr {$base + $j}]
                }
            }
            incr i
        }
    }

    # cuts join what they overlap above and below; a via3 over capm is the
    # top plate contact and does not reach the met3 under the capm
    set capm [dict get $pieces capm]
    set capm_index [dict get $indexes capm]
    dict for {via ends} $vias {
        foreach cut [rects $layout $via] {
            set cut [lrange $cut 0 3]
            lassign $ends below above
            if {$via eq "via3"} {
                set below met3
                foreach i [geometry::near $capm_index $cut] {
                    if {[geometry::overlap $cut [lindex $capm $i]]} {
                        set below capm
                        break
                    }
                }
            }
            set touched {}
            foreach layer [list {*}$below {*}$above] {
                set shapes [dict get $pieces $layer]
                set base [dict get $first $layer]
                foreach i [geometry::near [dict get $indexes $layer] $cut] {
                    if {[geometry::overlap $cut [lindex $shapes $i]]} {
                        lappend touched [expr {$base + $i}]
                    }
                }
            }
            foreach node [lrange $touched 1 end] {
                join_nodes parent [lindex $touched 0] $node
            }
        }
    }

    # labels on the shapes under their points
    set labels [dict create]
    foreach text [dict get $layout texts] {
        lassign $text number x y string
        set point [list $x $y $x $y]
        foreach layer [dict get $gds::text_layers $number] {
            set shapes [dict get $pieces $layer]
            set base [dict get $first $layer]
            foreach i [geometry::near [dict get $indexes $layer] $point] {
                if {[geometry::meet $point [lindex $shapes $i]]} {
                    dict lappend labels [geometry::root parent [expr {$base + $i}]] [string tolower $string]
                }
            }
        }
    }

    set net [dict create]
    foreach layer $conductors {
        set base [dict get $first $layer]
        set ids {}
        for {set i 0} {$i < [llength [dict get $pieces $layer]]} {incr i} {
            lappend ids [geometry::root parent [expr {$base + $i}]]
        }
        dict set net $layer $ids
    }
    return [dict create net $net labels $labels]
}

proc presence::join_nodes {parentName a b} {
    upvar 1 $parentName parent
    set a [geometry::root parent $a]
    set b [geometry::root parent $b]
    if {$a != $b} {
        lset parent $a $b
    }
}

proc presence::carries {nets layer indices name} {
    foreach i $indices {
        set id [lindex [dict get $nets net $layer] $i]
        if {[dict exists $nets labels $id] && $name in [dict get $nets labels $id]} {
            return 1
        }
    }
    return 0
}

# gates as poly over diffusion, grouped by the device instance that owns the
# diffusion; each gate has a type n or p from its implant or well
proc presence::devices {layout size} {
    set diff [rects $layout diff]
    set poly [rects $layout poly]
    set poly_index [geometry::index $poly $size]
    set pieces {}
    set owners {}
    foreach rect $diff {
        foreach i [geometry::near $poly_index $rect] {
            if {[geometry::overlap $rect [lindex $poly $i]]} {
                lappend pieces [geometry::intersection $rect [lindex $poly $i]]
                lappend owners [lindex $rect 4]
            }
        }
    }

    set nsdm [geometry::index [rects $layout nsdm] $size]
    set psdm [geometry::index [rects $layout psdm] $size]
    set nwell [geometry::index [rects $layout nwell] $size]
    set devices [dict create]
    foreach group [geometry::groups $pieces $size geometry::touch] {
        set gate {}
        foreach i $group {
            lappend gate [lindex $pieces $i]
        }
        set owner [lindex $owners [lindex $group 0]]
        set n [covered $layout nsdm $nsdm $gate]
        set p [covered $layout psdm $psdm $gate]
        if {$n == $p} {
            set type [expr {[covered $layout nwell $nwell $gate] ? "p" : "n"}]
        } else {
            set type [expr {$p ? "p" : "n"}]
        }
        if {$owner eq ""} {
            set owner "gate at [at [geometry::bounds $gate]]"
        }
        dict lappend devices [list $type $owner] $gate
    }
    return $devices
}

proc presence::covered {layout layer index rects} {
    set shapes [rects $layout $layer]
    foreach rect $rects {
        foreach i [geometry::near $index $rect] {
            if {[geometry::overlap $rect [lindex $shapes $i]]} {
                return 1
            }
        }
    }
    return 0
}

proc presence::guard_rings {cell layout pieces nets size} {
    set items {}
    set devices [devices $layout $size]
    foreach tap {ptap ntap} {
        set rings($tap) [geometry::groups [dict get $pieces $tap] $size geometry::meet]
    }
    foreach key [lsort -dictionary -index 1 [dict keys $devices]] {
        set gates [dict get $devices $key]
        lassign $key type owner
        set tap [expr {$type eq "n" ? "ptap" : "ntap"}]
        set supply [expr {$type eq "n" ? "vss" : "vdd"}]
        set kind [expr {$type eq "n" ? "p-tap ring" : "n-tap ring in n-well"}]
        set shapes [dict get $pieces $tap]
        set device "${type}fet $owner"
        set box [geometry::bounds [concat {*}$gates]]

        # rings whose outline holds the device, closed or not
        set closed {}
        set open {}
        foreach group $rings($tap) {
            set walls {}
            foreach i $group {
                lappend walls [lindex $shapes $i]
            }
            lassign [geometry::bounds $walls] x1 y1 x2 y2
            lassign $box a b c d
            if {!($x1 <= $a && $y1 <= $b && $x2 >= $c && $y2 >= $d)} {
                continue
            }
            if {[lsearch -exact [geometry::enclosed $walls $gates] 0] < 0} {
                lappend closed $group
            } else {
                lappend open $group
            }
        }

        if {[llength $closed] == 0} {
            if {[llength $open]} {
                set walls {}
                foreach i [lindex $open 0] {
                    lappend walls [lindex $shapes $i]
                }
                lappend items [list fail "$cell: guard ring missing: $kind at [at [geometry::bounds $walls]] around $device has a gap"]
            } else {
                lappend items [list fail "$cell: guard ring missing: no $kind around $device"]
            }
            continue
        }
        set tied ""
        foreach group $closed {
            if {[carries $nets $tap $group $supply]} {
                set tied $group
                break
            }
        }
        set walls {}
        foreach i [expr {$tied eq "" ? [lindex $closed 0] : $tied}] {
            lappend walls [lindex $shapes $i]
        }
        set ring "$kind at [at [geometry::bounds $walls]]"
        if {$tied eq ""} {
            lappend items [list fail "$cell: guard ring not tied: $ring around $device does not reach a $supply label"]
        } else {
            lappend items [list pass "$cell: $device in a closed $ring tied to $supply"]
        }
    }
    return $items
}

proc presence::dummy_ring {cell layout pieces nets size} {
    set capm [dict get $pieces capm]
    if {[llength $capm] == 0} {
        return {}
    }
    set met3 [dict get $pieces met3]
    set met3_index [geometry::index $met3 $size]

    set units {}
    foreach group [geometry::groups $capm $size geometry::touch] {
        set shapes {}
        foreach i $group {
            lappend shapes [lindex $capm $i]
        }
        lappend units [dict create top $group box [geometry::bounds $shapes]]
    }

    # rows and columns as runs of units whose extents overlap, so that units
    # of unequal size placed by centre or by corner still line up
    set rows [lanes $units 1]
    set columns [lanes $units 0]
    set placed [dict create]
    foreach unit $units row [dict get $rows lane] column [dict get $columns lane] {
        if {[dict exists $placed $row,$column]} {
            set other [dict get $placed $row,$column]
            return [list [list fail "$cell: mim units are not on a regular grid: units at [at [dict get $other box]] and [at [dict get $unit box]] share row $row column $column"]]
        }
        dict set placed $row,$column $unit
    }
    set rows [dict get $rows count]
    set columns [dict get $columns count]

    set items {}
    lappend items [list pass "$cell: [llength $units] mim units on a grid of $rows rows and $columns columns (row 0 and column 0 at the lower left)"]
    if {$rows < 3 || $columns < 3} {
        lappend items [list fail "$cell: dummy ring missing: a grid of $rows rows and $columns columns has no unit inside its outer ring"]
    }

    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
                continue
            }
            set name "row $row column $column"
            if {![dict exists $placed $row,$column]} {
                lappend items [list fail "$cell: dummy ring missing: no unit at $name"]
                continue
            }
            set unit [dict get $placed $row,$column]
            set bottom {}
            foreach i [geometry::near $met3_index [dict get $unit box]] {
                if {[geometry::overlap [dict get $unit box] [lindex $met3 $i]]} {
                    lappend bottom $i
                }
            }
            set loose {}
            if {![carries $nets capm [dict get $unit top] vss]} {
                lappend loose "top plate"
            }
            if {![carries $nets met3 $bottom vss]} {
                lappend loose [expr {[llength $bottom] ? "bottom plate" : "bottom plate (no met3)"}]
            }
            if {[llength $loose]} {
                lappend items [list fail "$cell: dummy ring missing: unit at $name has its [join $loose { and }] not tied to vss"]
            } else {
                lappend items [list pass "$cell: dummy unit at $name tied to vss"]
            }
        }
    }
    return $items
}

# lane of every unit along one axis (0 for x, 1 for y) and the lane count
proc presence::lanes {units axis} {
    set order {}
    set i 0
    foreach unit $units {
        set box [dict get $unit box]
        lappend order [list $i [lindex $box $axis] [lindex $box $axis+2]]
        incr i
    }
    set lane [lrepeat [llength $units] 0]
    set count 0
    set reach -Inf
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry i start end
        if {$start >= $reach} {
            incr count
        }
        set reach [expr {max($reach, $end)}]
        lset lane $i [expr {$count - 1}]
    }
    return [dict create lane $lane count $count]
}

proc presence::check_file {path} {
    variable units
    if {![file exists $path]} {
        return [list [list fail "$path: no such file"]]
    }
    if {[catch {
        set channel [open $path rb]
        set data [read $channel]
        close $channel
    } message]} {
        return [list [list fail "$path: cannot be read: $message"]]
    }
    if {[catch {gds::parse $data} library]} {
        return [list [list fail "$path: $library"]]
    }
    if {[catch {gds::top_cell [dict get $library cells]} cell]} {
        return [list [list fail "$path: $cell"]]
    }
    if {[catch {gds::flatten [dict get $library cells] $cell} layout]} {
        return [list [list fail "$path: $layout"]]
    }
    set units [dict get $library units]
    set items [list [list pass "$path: top cell $cell"]]

    set size [bin_size $layout]
    set tap [rects $layout tap]
    set pieces [dict create \
        ptap [geometry::clip $tap $size [rects $layout psdm]] \
        ntap [geometry::clip $tap $size [rects $layout nsdm] [rects $layout nwell]]]
    foreach layer {li met1 met2 met3 met4 met5 capm} {
        set shapes {}
        foreach rect [rects $layout $layer] {
            lappend shapes [lrange $rect 0 3]
        }
        dict set pieces $layer $shapes
    }
    set nets [nets $layout $pieces $size]

    set rings [guard_rings $cell $layout $pieces $nets $size]
    set dummies [dummy_ring $cell $layout $pieces $nets $size]
    if {[llength $rings] == 0 && [llength $dummies] == 0} {
        lappend items [list fail "$cell: nothing to check: no MOS gate and no mim unit"]
    }
    return [concat $items $rings $dummies]
}

proc presence::main {paths} {
    if {[llength $paths] == 0} {
        puts stderr "usage: tclsh [info script] FILE.gds ..."
        return 1
    }
    set passed 0
    set failed 0
    foreach path $paths {
        foreach item [check_file $path] {
            lassign $item status message
            if {$status eq "pass"} {
                incr passed
                puts "pass: $message"
            } else {
                incr failed
                puts "FAIL: $message"
            }
        }
    }
    set files [llength $paths]
    set verdict [expr {$failed ? "FAIL" : "PASS"}]
    puts "layout presence $verdict: [expr {$passed + $failed}] items in $files [expr {$files == 1 ? "file" : "files"}], $failed failing"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [presence::main $argv]
}
