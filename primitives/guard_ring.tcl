namespace eval guard_ring {
    variable tap_width 0.41
    variable contact_width 0.17
    variable well_surround 0.33
    variable tap_spacing 0.8
}

# closed tap ring whose inner edge is the box; kind p is a p-tap ring on the
# substrate, kind n a n-tap ring in an n-well that also covers the box. The
# sides named in bare keep local interconnect only, so that metal1 can cross
# them; the others carry metal1 and tie the ring.
proc guard_ring::draw {kind llx lly urx ury {bare {}}} {
    variable tap_width
    variable contact_width
    variable well_surround

    switch -- $kind {
        p { set tap mvpsd; set contact mvpsc }
        n { set tap mvnsd; set contact mvnsc }
        default { error "guard ring kind must be p or n, not '$kind'" }
    }
    if {$urx <= $llx || $ury <= $lly} {
        error "guard ring box is empty: $llx $lly $urx $ury"
    }

    set t $tap_width
    set sides [dict create \
        bottom [list [expr {$llx - $t}] [expr {$lly - $t}] [expr {$urx + $t}] $lly] \
        top    [list [expr {$llx - $t}] $ury [expr {$urx + $t}] [expr {$ury + $t}]] \
        left   [list [expr {$llx - $t}] [expr {$lly - $t}] $llx [expr {$ury + $t}]] \
        right  [list $urx [expr {$lly - $t}] [expr {$urx + $t}] [expr {$ury + $t}]]]

    if {$kind eq "n"} {
        set s [expr {$t + $well_surround}]
        draw::rect nwell [expr {$llx - $s}] [expr {$lly - $s}] [expr {$urx + $s}] [expr {$ury + $s}]
    }

    # tap and local interconnect
    dict for {side shape} $sides {
        draw::rect $tap {*}$shape
        draw::rect locali {*}$shape
    }

    # contact strips along the middle of each side
    set inset [expr {($t - $contact_width) / 2.0}]
    set corner [expr {$t + 0.06}]
    foreach side {bottom top} {
        lassign [dict get $sides $side] x1 y1 x2 y2
        draw::rect $contact [expr {$x1 + $corner}] [expr {$y1 + $inset}] \
            [expr {$x2 - $corner}] [expr {$y2 - $inset}]
    }
    foreach side {left right} {
        lassign [dict get $sides $side] x1 y1 x2 y2
        draw::rect $contact [expr {$x1 + $inset}] [expr {$y1 + $corner}] \
            [expr {$x2 - $inset}] [expr {$y2 - $corner}]
    }

    # metal1 tie on the sides that are not bare
    foreach side {bottom top left right} {
        if {$side in $bare} continue
        lassign [dict get $sides $side] x1 y1 x2 y2
        draw::rect metal1 $x1 $y1 $x2 $y2
        if {$side in {bottom top}} {
            draw::rect viali [expr {$x1 + $corner}] [expr {$y1 + $inset}] \
                [expr {$x2 - $corner}] [expr {$y2 - $inset}]
        } else {
            draw::rect viali [expr {$x1 + $inset}] [expr {$y1 + $corner}] \
                [expr {$x2 - $inset}] [expr {$y2 - $corner}]
        }
    }
    return [dict get $sides bottom]
}

# test cell: an nfet in a p-tap ring and a pfet in an n-well ring
proc guard_ring::test_cell {name} {
    variable tap_width
    variable well_surround
    variable tap_spacing

    set wn $::param(s1_cm.wn)
    set wp $::param(s1_sum.wp)
    set l $::param(s1_cm.l)
    draw::new_cell $name

    set n_low [expr {0.155 - $wn / 2.0}]
    set n_high [expr {0.155 + $wn / 2.0}]
    draw::device nfet_g5v0d10v5 xn 0 0 $wn $l topc 0 botc 1
    set p_ring_low [expr {$n_low - 0.39 - 0.3}]
    set p_ring_high [expr {$n_high + 0.4}]
    draw p -0.94 $p_ring_low 0.94 $p_ring_high

    set p_low [expr {$p_ring_high + $tap_width + $tap_spacing + $tap_width + 0.4}]
    set p_high [expr {$p_low + $wp}]
    draw::device pfet_g5v0d10v5 xp 0 [expr {$p_low + $wp / 2.0 + 0.155}] $wp $l topc 1 botc 0
    set n_ring_high [expr {$p_high + 0.39 + 0.3}]
    draw n -0.94 [expr {$p_low - 0.4}] 0.94 $n_ring_high

    # ports on the device terminals and the rings
    draw::pin nd metal1 0.28 $n_low 0.51 $n_high 1
    draw::pin ng metal1 -0.23 [expr {$n_low - 0.39}] 0.23 [expr {$n_low - 0.16}] 2
    draw::pin ns metal1 -0.51 $n_low -0.28 $n_high 3
    draw::pin pd metal1 0.28 $p_low 0.51 $p_high 4
    draw::pin pg metal1 -0.23 [expr {$p_high + 0.16}] 0.23 [expr {$p_high + 0.39}] 5
    draw::pin ps metal1 -0.51 $p_low -0.28 $p_high 6
    set top [expr {$n_ring_high + $tap_width}]
    draw::pin vdd metal1 -0.94 $n_ring_high -0.54 $top 7
    draw::pin vss metal1 -0.94 [expr {$p_ring_low - $tap_width}] -0.54 $p_ring_low 8

    save $name
}
