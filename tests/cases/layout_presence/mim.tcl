namespace eval mim_case {
    variable size 4
    variable pitch 10.0
    variable bus 8.0
    variable unit ""

    # orientation of each unit, bottom row first
    variable orientations {
        {0 90 v}
        {0 0 h}
        {180 270 90v}
    }
}

# generator unit wrapped so that its capm is centred on the origin, which
# keeps the grid regular whatever the orientation of a placement
proc mim_case::unit {} {
    variable size
    variable unit
    if {$unit ne ""} {
        return $unit
    }
    draw::new_cell mim_case_scratch
    magic::box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c0 w $size l $size
    select cell c0
    set definition [instance list celldef c0]
    delete

    load $definition
    magic::box -100um -100um 100um 100um
    select area mimcap
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set scale [cif scale out]
    set cx [expr {($x1 + $x2) / 2.0 * $scale}]
    set cy [expr {($y1 + $y2) / 2.0 * $scale}]

    draw::new_cell mim_case_unit
    magic::box 0um 0um 0um 0um
    getcell $definition child 0 0 parent [draw::um [expr {-$cx}]] [draw::um [expr {-$cy}]]
    select clear
    set unit mim_case_unit
    return $unit
}

proc mim_case::outer {row column} {
    expr {$row == 0 || $row == 2 || $column == 0 || $column == 2}
}

# stub from the centre of an outer unit out to the bus
proc mim_case::stub {layer row column} {
    variable pitch
    variable bus
    set x [expr {$column * $pitch}]
    set y [expr {$row * $pitch}]
    set far [expr {2 * $pitch + $bus - 0.5}]
    set near [expr {0.5 - $bus}]
    if {$row == 0} {
        draw::rect $layer [expr {$x - 0.5}] $near [expr {$x + 0.5}] $y
    } elseif {$row == 2} {
        draw::rect $layer [expr {$x - 0.5}] $y [expr {$x + 0.5}] $far
    } elseif {$column == 0} {
        draw::rect $layer $near [expr {$y - 0.5}] $x [expr {$y + 0.5}]
    } else {
        draw::rect $layer $x [expr {$y - 0.5}] $far [expr {$y + 0.5}]
    }
}

# 3 x 3 grid whose outer units are tied to vss through a metal3 and a metal4
# bus joined by via3; faults is a dict from "row,column" to skip (no unit),
# top (no metal4 stub) or bottom (no metal3 stub); placement is single (one
# instance a unit, in the orientations above), array (one arrayed instance
# turned by 90 degrees) or centre (the centre unit alone)
proc mim_case::grid {name faults {placement single}} {
    variable pitch
    variable bus
    variable orientations
    set unit [unit]
    draw::new_cell $name

    # buses
    set low [expr {-$bus}]
    set high [expr {2 * $pitch + $bus}]
    foreach layer {metal3 metal4} {
        draw::rect $layer $low $low $high [expr {$low + 1}]
        draw::rect $layer $low [expr {$high - 1}] $high $high
        draw::rect $layer $low $low [expr {$low + 1}] $high
        draw::rect $layer [expr {$high - 1}] $low $high $high
    }
    draw::rect via3 [expr {$low + 0.2}] [expr {$low + 0.2}] [expr {$low + 0.8}] [expr {$low + 0.8}]
    draw::pin vss metal3 [expr {$high - 1}] [expr {$low + 2}] $high [expr {$low + 3}] 1

    if {$placement eq "array"} {
        magic::box 0um 0um 0um 0um
        getcell $unit 90 child 0 0 parent 0um 0um
        identify xc
        draw::area 0 0 $pitch $pitch
        array 3 3
        select clear
    }

    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set fault [expr {[dict exists $faults $row,$column] ? [dict get $faults $row,$column] : ""}]
            if {$fault eq "skip" || ($placement eq "centre" && [outer $row $column])} {
                continue
            }
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            if {$placement ne "array"} {
                magic::box 0um 0um 0um 0um
                getcell $unit [lindex $orientations $row $column] child 0 0 \
                    parent [draw::um $x] [draw::um $y]
                identify xc${row}_$column
                select clear
            }

            if {[outer $row $column]} {
                if {$fault ne "top"} {
                    stub metal4 $row $column
                }
                if {$fault ne "bottom"} {
                    stub metal3 $row $column
                }
            } else {
                draw::pin top metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] 2
                draw::pin bottom metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] 3
            }
        }
    }
}
