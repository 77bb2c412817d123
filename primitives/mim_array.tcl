namespace eval mim_array {
    variable gap 1.3
    variable top_offsets {-4.8 -1.6 1.6 4.8}
    variable bottom_offsets {-3.0 -1.0 1.0 3.0}
    variable cp_offset 3.2
    variable spine_pitch 2.0
    variable capm_shift 0.73
    variable strip 1.66
    variable enclosure 0.2

    # unit letters of the map, as group and half
    variable groups {A {cf1 p} a {cf1 n} B {cf2 p} b {cf2 n} C {cf3 p} c {cf3 n} P {cp p} p {cp n}}
    variable nets {
        cf1 {top t1 bottom b1}
        cf2 {top t2 bottom b2}
        cf3 {top sum bottom b3}
        cp {top sum bottom vss}
    }
}

proc mim_array::net {group half plate} {
    variable nets
    set name [dict get $nets $group $plate]
    if {$name eq "vss"} {
        return vss
    }
    return $name$half
}

# slots of the array; the map sits inside a full ring of dummy units
proc mim_array::slots {map} {
    variable groups
    set rows [expr {[llength $map] + 2}]
    set columns [expr {[llength [lindex $map 0]] + 2}]
    set slots {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
                lappend slots [list $i $j dummy {} {}]
                continue
            }
            set letter [lindex $map end-[expr {$j - 1}] [expr {$i - 1}]]
            lassign [dict get $groups $letter] group half
            lappend slots [list $i $j $letter $group $half]
        }
    }
    return [list $columns $rows $slots]
}

# line places in a row. The island lines of the two halves couple as twice
# their capacitance in the differential sum, so each half keeps to one side
# of the row, two lines go to the outer places, and the half that faces the
# next row alternates so that facing lines belong to one half. A row with a
# cp keeps its lines within reach of the smaller cp plate.
proc mim_array::line_offsets {plate nets row has_cp offsets} {
    variable cp_offset
    set first [expr {$row % 2 ? "p" : "n"}]
    set ordered [concat [lsearch -all -inline -glob $nets *$first] \
        [lsearch -all -inline -not -glob $nets *$first]]
    set count [llength $nets]
    if {$count == 1} {
        set places {0.0}
    } elseif {$count == 2} {
        set outer [lindex $offsets end]
        if {$plate eq "top" && $has_cp} {
            set outer $cp_offset
        }
        set places [list -$outer $outer]
    } elseif {$count == 3} {
        set places [list [lindex $offsets 0] [lindex $offsets 1] [lindex $offsets end]]
    } else {
        set places $offsets
    }
    set result {}
    foreach net $nets {
        lappend result [lindex $places [lsearch -exact $ordered $net]]
    }

    # the bottom line of a cp goes to the inner place, within its plate
    if {$plate eq "bottom" && $has_cp && "vss" in $nets && $count > 1} {
        set there 0
        for {set k 1} {$k < $count} {incr k} {
            if {abs([lindex $result $k]) < abs([lindex $result $there])} {
                set there $k
            }
        }
        set inner [lindex $result $there]
        set here [lsearch -exact $nets vss]
        set swap [lindex $result $here]
        lset result $here $inner
        lset result $there $swap
    }
    return $result
}

proc mim_array::centroids {map} {
    lassign [slots $map] columns rows slots
    set sums [dict create]
    foreach slot $slots {
        lassign $slot i j letter
        if {$letter eq "dummy"} continue
        dict lappend sums $letter [list $i $j]
    }
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]
    set offsets {}
    dict for {letter places} $sums {
        set x 0.0
        set y 0.0
        foreach place $places {
            set x [expr {$x + [lindex $place 0]}]
            set y [expr {$y + [lindex $place 1]}]
        }
        lappend offsets $letter [expr {$x / [llength $places] - $centre_x}] \
            [expr {$y / [llength $places] - $centre_y}]
    }
    return $offsets
}

proc mim_array::draw {name} {
    variable gap
    variable top_offsets
    variable bottom_offsets
    variable spine_pitch
    variable capm_shift
    variable strip
    variable enclosure

    set side $::param(mim.w_um)
    if {$::param(mim.l_um) != $side} {
        error "mim_array draws square units, not $::param(mim.w_um) x $::param(mim.l_um) um"
    }
    set cp_side $::param(cp.w_um)
    set map $::param(array.map)
    lassign [slots $map] columns rows slots

    set half_side [expr {$side / 2.0}]
    set pitch_x [expr {$side + 2 * $enclosure + $strip + $gap}]
    set pitch_y [expr {$side + 2 * $enclosure + $gap}]
    draw::new_cell $name

    # centroid offsets
    set report {}
    foreach {letter dx dy} [centroids $map] {
        lappend report [format "%s %+.2f %+.2f" $letter $dx $dy]
    }
    puts "mim_array centroid offsets in pitches: [join $report {, }]"

    # units, with the capm centre on the slot centre
    set index 0
    foreach slot $slots {
        lassign $slot i j letter group half
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        set unit $side
        if {$group eq "cp"} {
            set unit $cp_side
        }
        draw::device cap_mim_m3_1 xc$index [expr {$x + $capm_shift}] $y $unit $unit
        incr index
    }

    # dummy ring, both plates joined all round and so tied together
    set plate_right [expr {$half_side + $strip}]
    set plate_half [expr {$half_side + $enclosure}]
    set top_half [expr {$half_side - 0.195}]
    foreach slot $slots {
        lassign $slot i j letter
        if {$letter ne "dummy"} continue
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        if {($j == 0 || $j == $rows - 1) && $i < $columns - 1} {
            draw::rect metal3 [expr {$x + $plate_right - 0.1}] [expr {$y - 2}] \
                [expr {$x + $pitch_x - $plate_half + 0.1}] [expr {$y + 2}]
            draw::rect metal4 [expr {$x + $top_half - 0.1}] [expr {$y - 2}] \
                [expr {$x + $pitch_x - $top_half + 0.1}] [expr {$y + 2}]
        }
        if {($i == 0 || $i == $columns - 1) && $j < $rows - 1} {
            draw::rect metal3 [expr {$x - 2}] [expr {$y + $plate_half - 0.1}] \
                [expr {$x + 2}] [expr {$y + $pitch_y - $plate_half + 0.1}]
            draw::rect metal4 [expr {$x - 2}] [expr {$y + $top_half - 0.1}] \
                [expr {$x + 2}] [expr {$y + $pitch_y - $top_half + 0.1}]
        }
    }

    # rows: top plates up to metal5 lines, bottom plates down to metal2 lines
    set left_edge [expr {-$plate_half - 2.0}]
    set right_edge [expr {($columns - 1) * $pitch_x + $plate_right + 1.5}]
    set spines [dict create]
    set lines {}
    for {set j 1} {$j < $rows - 1} {incr j} {
        set row [lmap slot $slots {expr {[lindex $slot 1] == $j && [lindex $slot 2] ne "dummy" ? $slot : [continue]}}]
        foreach plate {top bottom} offsets [list $top_offsets $bottom_offsets] {
            set row_nets {}
            set has_cp 0
            foreach slot $row {
                lassign $slot i j letter group half
                set net [net $group $half $plate]
                if {$group eq "cp"} {
                    set has_cp 1
                }
                if {$net ni $row_nets} {
                    lappend row_nets $net
                }
            }
            if {[llength $row_nets] > [llength $offsets]} {
                error "row $j needs [llength $row_nets] $plate lines, the array has room for [llength $offsets]"
            }
            foreach net $row_nets offset [line_offsets $plate $row_nets $j $has_cp $offsets] {
                lappend lines [list $plate $net [expr {$j * $pitch_y + $offset}] $row $j]
            }
        }
    }

    # spine places: p nets to the left, n nets to the right, vss on the ring
    set order {top {t1 t2 sum} bottom {b1 b2 b3}}
    foreach {plate names} $order {
        set k 0
        foreach base $names {
            dict set spines $plate ${base}p [expr {$left_edge - $k * $spine_pitch}]
            dict set spines $plate ${base}n [expr {$right_edge + $k * $spine_pitch}]
            incr k
        }
    }

    set extent [dict create]
    foreach line $lines {
        lassign $line plate net y row j
        set xs {}
        set vias {}
        foreach slot $row {
            lassign $slot i jj letter group half
            if {[net $group $half $plate] ne $net} continue
            set x [expr {$i * $pitch_x}]
            set unit [expr {$group eq "cp" ? $cp_side : $side}]
            if {$plate eq "top"} {
                set offset [expr {$y - $j * $pitch_y}]
                set reach [expr {$unit / 2.0 - 0.195 - 0.8}]
                set landing $y
                if {abs($offset) > $reach && $group eq "cp"} {
                    # a cp trimmed below the line places takes its via near the
                    # centre and a metal5 jog up to its line
                    set landing [expr {$j * $pitch_y + ($offset < 0 ? -0.4 : 0.4)}]
                    draw::rect metal5 [expr {$x - 0.8}] [expr {min($landing, $y) - 0.8}] \
                        [expr {$x + 0.8}] [expr {max($landing, $y) + 0.8}]
                }
                if {abs($landing - $j * $pitch_y) > $reach} {
                    error "a via4 at [format %.2f [expr {$landing - $j * $pitch_y}]] um misses the top plate of a $unit um unit"
                }
                lappend vias $x
                draw::via4 $x $landing
            } else {
                lappend vias [expr {$x + $unit / 2.0 + 0.55}]
                draw::via2 [lindex $vias end] $y
            }
            lappend xs $x
        }

        if {$net eq "vss"} {
            # cp bottoms go to the dummy column of their own half
            set column [expr {[lindex [lsort -real $xs] 0] < ($columns - 1) * $pitch_x / 2.0 ? 0 : $columns - 1}]
            set target [expr {$column * $pitch_x + $half_side + 0.55}]
            draw::via2 $target $y
        } else {
            set target [dict get $spines $plate $net]
            if {$plate eq "top"} {
                draw::via4 $target $y
            } else {
                draw::via2 $target $y
            }
            dict lappend extent $plate,$net $y
        }
        set ends [lsort -real [concat $vias $target]]
        if {$plate eq "top"} {
            draw::rect metal5 [expr {[lindex $ends 0] - 0.8}] [expr {$y - 0.8}] \
                [expr {[lindex $ends end] + 0.8}] [expr {$y + 0.8}]
        } else {
            draw::rect metal2 [expr {[lindex $ends 0] - 0.3}] [expr {$y - 0.3}] \
                [expr {[lindex $ends end] + 0.3}] [expr {$y + 0.3}]
        }
    }

    # spines and ports
    set index 1
    set spine_ends [dict create]
    foreach {plate names} $order {
        foreach base $names {
            foreach net [list ${base}p ${base}n] {
                set x [dict get $spines $plate $net]
                set ys [lsort -real [dict get $extent $plate,$net]]
                set low [expr {[lindex $ys 0] - 0.8}]
                set high [expr {[lindex $ys end] + 0.8}]
                if {$plate eq "top"} {
                    draw::rect metal4 [expr {$x - 0.8}] $low [expr {$x + 0.8}] $high
                    draw::pin $net metal4 [expr {$x - 0.8}] $low [expr {$x + 0.8}] [expr {$low + 1.6}] $index
                } else {
                    draw::rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
                    draw::pin $net metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {$low + 0.6}] $index
                }
                dict set spine_ends $net [list $plate $x $low]
                incr index
            }
        }
    }
    draw::pin vss metal4 -2 -2 2 2 $index

    save $name
    return $spine_ends
}

# test cell: the array alone, with its ports labelled again in the top cell
proc mim_array::test_cell {name} {
    draw $name
}
