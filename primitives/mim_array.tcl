namespace eval mim_array {
    variable gap 1.3
    variable top_offsets {-3.2 3.2}
    variable bottom_offsets {-1.0 1.0}
    variable spine_pitch 2.0
    variable bottom_spine_pitch 1.2
    variable bottom_spine_gap 1.5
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

# side of a unit of each group; the sizing draws cf2 and cf3 a little off
# the unit, so that the capacitance that the top plates and the sampling
# switches bring into the sum keeps the three paths in ratio
proc mim_array::side {group} {
    switch -- $group {
        cp { return $::param(cp.w_um) }
        cf2 { return $::param(cf2.w_um) }
        cf3 { return $::param(cf3.w_um) }
        default { return $::param(mim.w_um) }
    }
}

proc mim_array::largest {} {
    expr {max($::param(mim.w_um), $::param(cf2.w_um), $::param(cf3.w_um), $::param(cp.w_um))}
}

proc mim_array::pitch {} {
    variable enclosure
    variable strip
    variable gap
    set side [largest]
    list [expr {$side + 2 * $enclosure + $strip + $gap}] [expr {$side + 2 * $enclosure + $gap}]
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

# the units of one half of a row, the one nearest its own spines first; the
# p half must lie left of the centre and the n half right of it, so that no
# line of one half runs over a unit of the other
proc mim_array::half_row {slots columns j half} {
    set units {}
    foreach slot $slots {
        lassign $slot i jj letter group unit_half
        if {$jj != $j || $unit_half ne $half} continue
        if {($half eq "p") != ($i < $columns / 2)} {
            error "array map puts a $half unit in the wrong half of row $j"
        }
        lappend units $slot
    }
    if {$half eq "p"} {
        return [lsort -integer -index 0 $units]
    }
    return [lsort -integer -decreasing -index 0 $units]
}

# a horizontal line of half width reach at y, over every x it must join
proc mim_array::line {layer reach y xs} {
    set xs [lsort -real $xs]
    draw::rect $layer [expr {[lindex $xs 0] - $reach}] [expr {$y - $reach}] \
        [expr {[lindex $xs end] + $reach}] [expr {$y + $reach}]
}

proc mim_array::centroids {map} {
    lassign [slots $map] columns rows slots
    set sums [dict create]
    foreach slot $slots {
        lassign $slot i j letter
        if {$letter eq "dummy"} continue
        dict lappend sums $letter [list $i $j]
    }
    set centre_y [expr {($rows - 1) / 2.0}]
    set offsets {}
    dict for {letter places} $sums {
        # each half is centred in its own side of the array
        set centre_x [expr {[string is upper $letter] ? $columns / 4.0 : 3.0 * $columns / 4.0 - 1.0}]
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
    variable top_offsets
    variable bottom_offsets
    variable spine_pitch
    variable bottom_spine_pitch
    variable bottom_spine_gap
    variable capm_shift
    variable strip
    variable enclosure

    set side $::param(mim.w_um)
    if {$::param(mim.l_um) != $side} {
        error "mim_array draws square units, not $::param(mim.w_um) x $::param(mim.l_um) um"
    }
    set map $::param(array.map)
    lassign [slots $map] columns rows slots
    if {$columns % 2} {
        error "array map has an odd number of columns, so its halves cannot be mirrors"
    }

    set half_side [expr {$side / 2.0}]
    lassign [pitch] pitch_x pitch_y
    draw::new_cell $name

    # centroid offsets
    set report {}
    foreach {letter dx dy} [centroids $map] {
        lappend report [format "%s %+.2f %+.2f" $letter $dx $dy]
    }
    puts "mim_array centroid offsets from the centre of their half, in pitches: [join $report {, }]"

    # units, with the capm centre on the slot centre
    set index 0
    foreach slot $slots {
        lassign $slot i j letter group half
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        set unit [expr {$letter eq "dummy" ? $side : [side $group]}]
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

    # spine places, p nets left of the array and n nets right of it; sum lies
    # next to the dummy ring, because its capacitance to vss only adds to the
    # island, and the bottom spines lie outside the top spines, so that no top
    # spine runs over a bottom one
    set left_edge [expr {-$plate_half - 2.0}]
    set right_edge [expr {($columns - 1) * $pitch_x + $plate_right + 1.5}]
    set bottom_start [expr {2 * $spine_pitch + 0.8 + $bottom_spine_gap}]
    set spines [dict create]
    foreach {plate names step start} [list top {sum t1 t2} $spine_pitch 0.0 bottom {b3 b1 b2} $bottom_spine_pitch $bottom_start] {
        set k 0
        foreach base $names {
            set offset [expr {$start + $k * $step}]
            dict set spines $plate ${base}p [expr {$left_edge - $offset}]
            dict set spines $plate ${base}n [expr {$right_edge + $offset}]
            incr k
        }
    }

    # far ends of the lines: the inner capm edge of each half
    set inner_p [expr {$columns / 2 - 1}]
    set far [dict create \
        p [expr {$inner_p * $pitch_x + $capm_shift + $half_side}] \
        n [expr {($inner_p + 1) * $pitch_x + $capm_shift - $half_side}]]

    # every unit has a top line on metal5 and a bottom line on metal2 of its
    # own, each drawn across its whole half of the row, so that every unit
    # sees the same wiring
    set extent [dict create]
    for {set j 1} {$j < $rows - 1} {incr j} {
        foreach half {p n} {
            set units [half_row $slots $columns $j $half]
            if {[llength $units] > [llength $top_offsets]} {
                error "row $j has [llength $units] units in its $half half, the array has room for [llength $top_offsets] lines"
            }
            foreach slot $units top $top_offsets bottom $bottom_offsets {
                if {$slot eq ""} break
                lassign $slot i jj letter group
                set x [expr {$i * $pitch_x}]
                set centre [expr {$j * $pitch_y}]
                set unit [side $group]

                # top plate
                set net [net $group $half top]
                set y [expr {$centre + $top}]
                set reach [expr {$unit / 2.0 - 0.195 - 0.8}]
                set landing $y
                if {abs($top) > $reach} {
                    # a unit trimmed below the line places takes its via near
                    # the centre and a metal5 jog up to its line
                    set landing [expr {$centre + ($top < 0 ? -0.4 : 0.4)}]
                    draw::rect metal5 [expr {$x - 0.8}] [expr {min($landing, $y) - 0.8}] \
                        [expr {$x + 0.8}] [expr {max($landing, $y) + 0.8}]
                }
                if {abs($landing - $centre) > $reach} {
                    error "a via4 at [format %.2f [expr {$landing - $centre}]] um misses the top plate of a $unit um unit"
                }
                draw::via4 $x $landing
                set target [dict get $spines top $net]
                draw::via4 $target $y
                dict lappend extent top,$net $y
                line metal5 0.8 $y [list $x $target [dict get $far $half]]

                # bottom plate; a cp bottom goes to the dummy column of its own half
                set net [net $group $half bottom]
                set y [expr {$centre + $bottom}]
                set via [expr {$x + $unit / 2.0 + 0.55}]
                draw::via2 $via $y
                if {$net eq "vss"} {
                    set column [expr {$half eq "p" ? 0 : $columns - 1}]
                    set target [expr {$column * $pitch_x + $half_side + 0.55}]
                    draw::via2 $target $y
                } else {
                    set target [dict get $spines bottom $net]
                    draw::via2 $target $y
                    dict lappend extent bottom,$net $y
                }
                line metal2 0.3 $y [list $via $target [dict get $far $half]]
            }
        }
    }

    # spines and ports
    set index 1
    set spine_ends [dict create]
    foreach {plate names} {top {t1 t2 sum} bottom {b1 b2 b3}} {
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
