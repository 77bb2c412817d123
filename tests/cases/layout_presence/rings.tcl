namespace eval ring_case {
    variable wn 1.0
    variable wp 2.0
    variable l 0.5
    variable tap 0.41
}

# nfet near the origin; returns the inner edge of a ring around it
proc ring_case::nfet {} {
    variable wn
    variable l
    draw::device nfet_g5v0d10v5 xn 0 0 $wn $l topc 0 botc 1
    set low [expr {0.155 - $wn / 2.0}]
    set high [expr {0.155 + $wn / 2.0}]
    return [list -0.94 [expr {$low - 0.69}] 0.94 [expr {$high + 0.4}]]
}

# pfet above an nfet ring whose inner edge is below
proc ring_case::pfet {below} {
    variable wp
    variable l
    variable tap
    set low [expr {[lindex $below 3] + $tap + 0.8 + $tap + 0.4}]
    set high [expr {$low + $wp}]
    draw::device pfet_g5v0d10v5 xp 0 [expr {$low + $wp / 2.0 + 0.155}] $wp $l topc 1 botc 0
    return [list -0.94 [expr {$low - 0.4}] 0.94 [expr {$high + 0.69}]]
}

proc ring_case::grow {box distance} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $distance}] [expr {$y1 - $distance}] [expr {$x2 + $distance}] [expr {$y2 + $distance}]
}

# port on the metal1 of a ring's bottom or top side
proc ring_case::tie {name box side index} {
    variable tap
    lassign $box x1 y1 x2 y2
    if {$side eq "bottom"} {
        draw::pin $name metal1 $x1 [expr {$y1 - $tap}] [expr {$x1 + 0.4}] $y1 $index
    } else {
        draw::pin $name metal1 $x1 $y2 [expr {$x1 + 0.4}] [expr {$y2 + $tap}] $index
    }
}

# cut across the left or right side of a ring, tap and contact both
proc ring_case::cut {kind box side y height} {
    variable tap
    lassign $box x1 y1 x2 y2
    set x [expr {$side eq "left" ? $x1 - $tap : $x2}]
    draw::area $x $y [expr {$x + $tap}] [expr {$y + $height}]
    if {$kind eq "p"} {
        erase mvpsd
        erase mvpsc
    } else {
        erase mvnsd
        erase mvnsc
    }
}

# an nfet and a pfet, each in its ring; fault is one of none, gap_p, gap_n,
# loose (rings without metal1, ports away from them), absent (no rings) or
# nowell (the n ring without its n-well)
proc ring_case::pair {name fault} {
    variable tap
    draw::new_cell $name
    set p_box [nfet]
    set n_box [pfet $p_box]

    if {$fault eq "absent"} {
        lassign $p_box x1 y1
        draw::pin vss metal1 [expr {$x1 - 2}] $y1 [expr {$x1 - 1.6}] [expr {$y1 + 0.4}] 1
        draw::pin vdd metal1 [expr {$x1 - 2}] [lindex $n_box 3] [expr {$x1 - 1.6}] [expr {[lindex $n_box 3] + 0.4}] 2
        return
    }

    set bare [expr {$fault eq "loose" ? {bottom top left right} : {}}]
    guard_ring::draw p {*}$p_box $bare
    guard_ring::draw n {*}$n_box $bare
    switch -- $fault {
        gap_p { cut p $p_box left 0.5 0.005 }
        gap_n { cut n $n_box right [expr {[lindex $n_box 1] + 1.5}] 0.005 }
        nowell {
            draw::area {*}[grow $n_box 1.0]
            erase nwell
        }
    }

    if {$fault eq "loose"} {
        lassign $p_box x1 y1
        draw::pin vss metal1 [expr {$x1 - 2}] $y1 [expr {$x1 - 1.6}] [expr {$y1 + 0.4}] 1
        draw::pin vdd metal1 [expr {$x1 - 2}] [lindex $n_box 3] [expr {$x1 - 1.6}] [expr {[lindex $n_box 3] + 0.4}] 2
    } else {
        tie vss $p_box bottom 1
        tie vdd $n_box top 2
    }
}

# an nfet in two p rings; tied names the ring that carries vss (inner or
# outer), open the ring that has a gap (inner, outer or none)
proc ring_case::nested {name tied open} {
    variable tap
    draw::new_cell $name
    set inner [nfet]
    set outer [grow $inner 1.3]
    guard_ring::draw p {*}$inner
    guard_ring::draw p {*}$outer
    if {$open ne "none"} {
        cut p [set $open] left 0.5 0.005
    }
    if {$tied ne "none"} {
        tie vss [set $tied] bottom 1
    }
}
