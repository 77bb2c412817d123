namespace eval tg_pair {
    variable pitch 1.6
    variable corridor 2.4
    variable track_pitch 0.5
    variable stripe_offset 0.395
    variable stripe_half 0.115
    variable diff_half 0.54
    variable contact_shift 0.155
}

# devices of 0.84 um and more are split into two fingers in the order
# a b b a; narrower ones stay whole in the order a b
proc tg_pair::fingers {wn wp} {
    if {$wn >= 0.84 && $wp >= 0.84} {
        return 2
    }
    return 1
}

proc tg_pair::finger_width {width count} {
    set value [expr {$width / double($count)}]
    if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
        error "a finger of $width um / $count is off the 0.005 um grid"
    }
    if {$value < 0.42 - 1e-9} {
        error "a finger of $value um is under the 0.42 um device minimum"
    }
    return [format %g $value]
}

# placement of the pair; the n row sits below the p row and the corridor
# between them holds the four tracks and room for both guard rings
proc tg_pair::geometry {wn wp l} {
    variable pitch
    variable corridor
    variable track_pitch
    variable diff_half

    set count [fingers $wn $wp]
    if {$count == 2} {
        set order {a b b a}
        set flipped {0 0 1 1}
    } else {
        set order {a b}
        set flipped {0 1}
    }
    set finger_n [finger_width $wn $count]
    set finger_p [finger_width $wp $count]

    set centres {}
    for {set i 0} {$i < [llength $order]} {incr i} {
        lappend centres [expr {$diff_half + 0.4 + $i * $pitch}]
    }

    set n_bottom 0.0
    set n_top $finger_n
    set p_bottom [expr {$n_top + $corridor}]
    set p_top [expr {$p_bottom + $finger_p}]
    set middle [expr {($n_top + $p_bottom) / 2.0}]
    set tracks [dict create]
    foreach net {ap an bp bn} k {-1.5 -0.5 0.5 1.5} {
        dict set tracks $net [expr {$middle + $k * $track_pitch}]
    }

    return [dict create order $order flipped $flipped \
        finger_n $finger_n finger_p $finger_p l $l centres $centres \
        n_bottom $n_bottom n_top $n_top p_bottom $p_bottom p_top $p_top \
        tracks $tracks \
        ctl [list [expr {$n_bottom - 0.39}] [expr {$n_bottom - 0.16}]] \
        ctlb [list [expr {$p_top + 0.16}] [expr {$p_top + 0.39}]] \
        diff_left [expr {[lindex $centres 0] - $diff_half}] \
        diff_right [expr {[lindex $centres end] + $diff_half}]]
}

proc tg_pair::draw {name wn wp l} {
    variable stripe_offset
    variable stripe_half
    variable contact_shift

    set g [geometry $wn $wp $l]
    draw::new_cell $name
    set fn [dict get $g finger_n]
    set fp [dict get $g finger_p]
    set n_bottom [dict get $g n_bottom]
    set p_bottom [dict get $g p_bottom]
    set p_top [dict get $g p_top]

    # devices, gate contacts towards the outside of each row
    set i 0
    foreach side [dict get $g order] c [dict get $g centres] {
        draw::device nfet_g5v0d10v5 xn$i $c [expr {$n_bottom + $fn / 2.0 - $contact_shift}] \
            $fn $l topc 0 botc 1
        draw::device pfet_g5v0d10v5 xp$i $c [expr {$p_bottom + $fp / 2.0 + $contact_shift}] \
            $fp $l topc 1 botc 0
        incr i
    }

    # stripes joining each nfet terminal to the pfet terminal above it
    set tracks [dict get $g tracks]
    foreach side [dict get $g order] flip [dict get $g flipped] c [dict get $g centres] {
        set half [expr {$side eq "a" ? "p" : "n"}]
        set near [expr {$flip ? "b" : "a"}]
        set far [expr {$flip ? "a" : "b"}]
        foreach net [list $near$half $far$half] x [list [expr {$c - $stripe_offset}] [expr {$c + $stripe_offset}]] {
            draw::rect metal1 [expr {$x - $stripe_half}] $n_bottom [expr {$x + $stripe_half}] $p_top
            draw::via1 $x [dict get $tracks $net]
        }
    }

    # tracks
    set first [expr {[lindex [dict get $g centres] 0] - $stripe_offset - 0.16}]
    set last [expr {[lindex [dict get $g centres] end] + $stripe_offset + 0.16}]
    dict for {net y} $tracks {
        draw::rect metal2 $first [expr {$y - 0.13}] $last [expr {$y + 0.13}]
    }

    # gate bars
    set left [expr {[lindex [dict get $g centres] 0] - 0.23}]
    set right [expr {[lindex [dict get $g centres] end] + 0.23}]
    draw::rect metal1 $left {*}[lindex [dict get $g ctl] 0] $right [lindex [dict get $g ctl] 1]
    draw::rect metal1 $left [lindex [dict get $g ctlb] 0] $right [lindex [dict get $g ctlb] 1]

    save $name
    return $g
}

# test cell: one pair at the Cf1 summing size inside its two guard rings
proc tg_pair::test_cell {name position} {
    set wn $::param($position.wn)
    set wp $::param($position.wp)
    set l $::param($position.l)
    set child tg_pair_$position
    set g [draw $child $wn $wp $l]

    draw::new_cell $name
    magic::box 0um 0um 0um 0um
    getcell $child child 0 0 parent 0um 0um

    set x1 [expr {[dict get $g diff_left] - 0.4}]
    set x2 [expr {[dict get $g diff_right] + 0.4}]
    set ctl [dict get $g ctl]
    set ctlb [dict get $g ctlb]
    guard_ring::draw p $x1 [expr {[lindex $ctl 0] - 0.3}] $x2 [expr {[dict get $g n_top] + 0.4}] top
    guard_ring::draw n $x1 [expr {[dict get $g p_bottom] - 0.4}] $x2 [expr {[lindex $ctlb 1] + 0.3}] bottom

    # ports
    set index 1
    set xa [expr {[lindex [dict get $g centres] 0] - 0.3}]
    dict for {net y} [dict get $g tracks] {
        draw::pin $net metal2 [expr {$xa - 0.2}] [expr {$y - 0.13}] $xa [expr {$y + 0.13}] $index
        incr index
    }
    set xc [lindex [dict get $g centres] 0]
    draw::pin ctl metal1 [expr {$xc - 0.2}] [lindex $ctl 0] [expr {$xc + 0.2}] [lindex $ctl 1] $index
    incr index
    draw::pin ctlb metal1 [expr {$xc - 0.2}] [lindex $ctlb 0] [expr {$xc + 0.2}] [lindex $ctlb 1] $index
    incr index
    set ring_top [expr {[lindex $ctlb 1] + 0.3}]
    draw::pin vdd metal1 $x1 $ring_top [expr {$x1 + 0.4}] [expr {$ring_top + 0.41}] $index
    incr index
    set ring_bottom [expr {[lindex $ctl 0] - 0.3}]
    draw::pin vss metal1 $x1 [expr {$ring_bottom - 0.41}] [expr {$x1 + 0.4}] $ring_bottom $index

    save $name
}
