namespace eval summer {
    variable ports {vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d}
    variable corridor 2.4
    variable tracks {ap 0.45 an 0.95 bp 1.45 bn 1.95}
    variable pair_gap 1.2
    variable jog_gap 0.905
    variable device_pitch 1.6
    variable driver_pitch 1.8
    variable row_gap 3.6
    variable bus_pitch 0.7
    variable channel_pitch 0.6
    variable driver_left -12.25

    # x of the metal3 taps, the ctlb stub and the input jumper landing in a
    # pair, by finger count; each keeps clear of the other nets' via1s
    variable columns {
        4 {ap 1.05 bp 1.85 bn 4.94 an 5.74 stub 3.34 landing 0.94}
        2 {ap -0.12 bp 0.585 bn 2.7 an 3.42 stub 1.74 landing 1.74}
    }

    # switch row, left to right
    variable switches {
        s1_in  {inp inn t1p t1n ph2d}
        s1_bot {inn inp b1p b1n ph2}
        s2_in  {l1p l1n t2p t2n ph2d}
        s2_bot {l1n l1p b2p b2n ph2}
        s3_sum {l2p l2n b3p b3n ph1d}
        s1_sum {t1p t1n sump sumn ph1d}
        s2_sum {t2p t2n sump sumn ph1d}
    }
    variable linked {s1_in s2_in}
    variable nfets {
        s3_cm {b3p b3n ph2}
        rst   {sump sumn ph2}
        s1_cm {b1p b1n ph1}
        s2_cm {b2p b2n ph1}
    }
    variable chains {
        ph2d {ph2d_buf ph2d_on ph2d_off}
        ph2  {ph2_buf ph2_on ph2_off}
        ph1d {ph1d_buf ph1d_on ph1d_off}
        ph1  {ph1_buf ph1_on}
    }
    variable ctl_buses {ph2d_on ph2_on ph1d_on ph1_on}
    variable ctlb_buses {ph2d_off ph2_off ph1d_off}
    variable top_nets {t1p t1n t2p t2n sump sumn}
    variable bottom_nets {b1p b1n b2p b2n b3p b3n}

    variable bus_ends
    variable taps
    variable drops
}

proc summer::pin {net layer x1 y1 x2 y2} {
    variable ports
    set class inout
    if {$net in {sump sumn}} {
        set class output
    } elseif {$net ni {vdd vss}} {
        set class input
    }
    draw::pin $net $layer $x1 $y1 $x2 $y2 [expr {[lsearch $ports $net] + 1}] $class
}

proc summer::wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    draw::rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# a port taken down to the bottom edge of the block on metal4
proc summer::drop {net x y layer} {
    variable drops
    lappend drops [list $net $x $y $layer]
}

proc summer::draw_drops {floor} {
    variable drops
    foreach item $drops {
        lassign $item net x y layer
        if {$layer eq "metal1"} {
            draw::via1 $x $y
        }
        stack $x $y
        wire metal4 0.3 $x $y $x [expr {$floor + 0.15}]
        pin $net metal4 [expr {$x - 0.15}] $floor [expr {$x + 0.15}] [expr {$floor + 0.6}]
    }
}

proc summer::bus_y {net} {
    variable ctl_buses
    variable ctlb_buses
    variable bus_pitch
    variable corridor
    set k [lsearch $ctl_buses $net]
    if {$k >= 0} {
        return [expr {-0.6 - $k * $bus_pitch}]
    }
    set k [lsearch $ctlb_buses $net]
    return [expr {$corridor + 0.6 + $k * $bus_pitch}]
}

# stacked via2 and via3
proc summer::stack {x y} {
    draw::via2 $x $y
    draw::via3 $x $y
    draw::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# gate stub to a clock bus
proc summer::stub {net x y} {
    variable ctlb_buses
    variable bus_ends
    set bus [bus_y $net]
    draw::via1 $x $y
    wire metal2 0.4 $x $y $x $bus
    if {$net in $ctlb_buses} {
        stack $x $bus
    } else {
        draw::via2 $x $bus
    }
    dict lappend bus_ends $net $x
}

proc summer::buses {} {
    variable bus_ends
    variable ctlb_buses
    dict for {net xs} $bus_ends {
        set xs [lsort -real $xs]
        set layer [expr {$net in $ctlb_buses ? "metal4" : "metal3"}]
        set y [bus_y $net]
        wire $layer 0.3 [expr {[lindex $xs 0] - 0.05}] $y [expr {[lindex $xs end] + 0.05}] $y

        # the gate nets keep their names when a layout fails LVS, so that
        # the benches can still probe them
        draw::net_label $net $layer [lindex $xs 0] [expr {$y - 0.15}] [lindex $xs 0] [expr {$y + 0.15}]
    }
}

# driver column
proc summer::inverter {name centre} {
    variable corridor
    set wn $::param(drv.wn)
    set wp $::param(drv.wp)
    set l $::param(s1_cm.l)
    set shift $tg_pair::contact_shift
    set n_bottom [expr {-$wn}]
    set p_top [expr {$corridor + $wp}]
    draw::device nfet_g5v0d10v5 ${name}n $centre [expr {$n_bottom + $wn / 2.0 - $shift}] $wn $l topc 0 botc 1
    draw::device pfet_g5v0d10v5 ${name}p $centre [expr {$corridor + $wp / 2.0 + $shift}] $wp $l topc 1 botc 0

    set gate [expr {$centre - 0.835}]
    draw::rect metal1 [expr {$gate - 0.115}] [expr {$n_bottom - 0.39}] [expr {$centre + 0.23}] [expr {$n_bottom - 0.16}]
    draw::rect metal1 [expr {$gate - 0.115}] [expr {$p_top + 0.16}] [expr {$centre + 0.23}] [expr {$p_top + 0.39}]
    draw::rect metal1 [expr {$gate - 0.115}] [expr {$n_bottom - 0.39}] [expr {$gate + 0.115}] [expr {$p_top + 0.39}]
    set drain [expr {$centre + 0.395}]
    draw::rect metal1 [expr {$drain - 0.115}] $n_bottom [expr {$drain + 0.115}] $p_top

    # sources to the rings through metal2
    set source [expr {$centre - 0.395}]
    foreach y [list [expr {$n_bottom / 2.0}] [expr {$corridor + $wp / 2.0}]] \
        ring [list [expr {$n_bottom - 0.895}] [expr {$p_top + 0.895}]] {
        draw::via1 $source $y
        draw::via1 $source $ring
        wire metal2 0.3 $source $y $source $ring
    }
    return [list $gate $drain]
}

proc summer::driver_row {} {
    variable chains
    variable driver_pitch
    variable driver_left
    variable corridor
    variable ctl_buses
    variable ctlb_buses
    set middle [expr {$corridor / 2.0}]

    set centre [expr {$driver_left + 1.3}]
    set k 0
    foreach {phase outputs} $chains {
        set previous {}
        foreach output $outputs {
            lassign [inverter xdrv$k $centre] gate drain
            if {$previous eq ""} {
                draw::rect metal1 [expr {$gate - 0.115}] [expr {$middle - 0.2}] \
                    [expr {$gate + 0.115}] [expr {$middle + 0.2}]
                drop $phase $gate $middle metal1
            } else {
                draw::rect metal1 [expr {$previous - 0.115}] [expr {$middle - 0.2}] \
                    [expr {$gate + 0.115}] [expr {$middle + 0.2}]
            }
            if {$output in $ctl_buses || $output in $ctlb_buses} {
                stub $output $drain $middle
            }
            set previous $drain
            set centre [expr {$centre + $driver_pitch}]
            incr k
        }
    }

    set right [expr {$centre - $driver_pitch + 0.94}]
    set n_bottom [expr {-$::param(drv.wn)}]
    set p_top [expr {$corridor + $::param(drv.wp)}]
    guard_ring::draw p $driver_left [expr {$n_bottom - 0.69}] $right 0.4 top
    guard_ring::draw n $driver_left [expr {$corridor - 0.4}] $right [expr {$p_top + 0.69}] bottom
    return $right
}

proc summer::track_span {shape x} {
    set centres [dict get $shape centres]
    list [expr {$x + [lindex $centres 0] - 0.555}] [expr {$x + [lindex $centres end] + 0.555}]
}

# inputs of a left pair cross to the pair on its right: ap to an over a
# metal3 jumper, an to ap over a metal2 jog between the pairs
proc summer::link {left_net right_net left_end right_x landing} {
    variable tracks
    set low [dict get $tracks ap]
    set high [dict get $tracks an]

    set start [expr {$left_end - 0.195}]
    set land [expr {$right_x + $landing}]
    draw::via2 $start $low
    wire metal3 0.4 $start $low $land $low
    wire metal3 0.4 $land $low $land $high
    draw::via2 $land $high

    set jog [expr {$left_end + 0.455}]
    wire metal2 0.26 [expr {$left_end - 0.1}] $high $jog $high
    wire metal2 0.26 $jog $high $jog $low
    wire metal2 0.26 $jog $low [expr {$right_x + 0.485}] $low
}

# the two inputs of a pair drop from its lower tracks, ap inside the pair and
# an just left of it, far enough apart for the metal3 pads of their vias
proc summer::input_drops {ap an x first} {
    variable tracks
    foreach net [list $ap $an] port {ap an} at [list [expr {$x + 0.3}] [expr {$x - 0.8}]] {
        set y [dict get $tracks $port]
        wire metal2 0.26 $at $y $first $y
        drop $net $at $y metal2
    }
}

proc summer::switch_row {shapes left} {
    variable switches
    variable linked
    variable columns
    variable tracks
    variable pair_gap
    variable jog_gap
    variable nfets
    variable device_pitch
    variable corridor
    variable top_nets
    variable bottom_nets
    variable taps
    set channel_nets [concat $top_nets $bottom_nets]

    set x $left
    set low 0.0
    set high 0.0
    set pending {}
    foreach {position nets} $switches {
        set shape [dict get $shapes $position]
        lassign $nets ap an bp bn phase
        set n_bottom [expr {-[dict get $shape finger_n]}]
        set column [dict get $columns [llength [dict get $shape order]]]
        magic::box 0um 0um 0um 0um
        getcell tg_pair_$position child 0 0 parent [draw::um $x] [draw::um $n_bottom]
        set p_top [expr {[dict get $shape p_top] + $n_bottom}]
        set low [expr {min($low, $n_bottom)}]
        set high [expr {max($high, $p_top)}]

        stub ${phase}_on [expr {$x + [lindex [dict get $shape centres] 0]}] [expr {$n_bottom - 0.32}]
        stub ${phase}_off [expr {$x + [dict get $column stub]}] [expr {$p_top + 0.32}]
        lassign [track_span $shape $x] first last

        # a single-finger pair has no room inside it for its a-side taps, so
        # their tracks reach out to columns beside the pair
        foreach port {ap an bp bn} net [list $ap $an $bp $bn] {
            if {$net in $channel_nets} {
                set at [expr {$x + [dict get $column $port]}]
                set y [dict get $tracks $port]
                if {$at < $first || $at > $last} {
                    wire metal2 0.4 $at $y [expr {min(max($at, $first), $last)}] $y
                }
                lappend taps [list $net $at $y]
            }
        }

        if {$pending ne ""} {
            link {*}$pending $x [dict get $column landing]
            set pending {}
        } elseif {$position in $linked} {
            input_drops $ap $an $x $first
            set pending [list $ap $an $last]
            set x [expr {$last + $jog_gap}]
            continue
        } elseif {$ap ni $channel_nets && $an ni $channel_nets} {
            input_drops $ap $an $x $first
        }
        set pairs_right [expr {$x + [dict get $shape diff_right] + 0.4}]
        set x [expr {$x + [dict get $shape diff_right] + $pair_gap}]
    }

    # plain nfets
    set finger_max [expr {-$low}]
    set devices {}
    foreach {position nets} $nfets {
        lassign $nets p n phase
        set w $::param($position.wn)
        set count [expr {int(ceil($w / $finger_max - 1e-9))}]
        set finger [tg_pair::finger_width $w $count]
        foreach net [list $p $n] {
            for {set i 0} {$i < $count} {incr i} {
                lappend devices [list $net $finger $phase $::param($position.l)]
            }
        }
    }

    set vcm [dict get $tracks ap]
    set drain_via [dict get $tracks bp]
    set centre [expr {$x + 0.94}]
    set first_source [expr {$centre - 0.395}]
    set run {}
    set k 0
    foreach device $devices {
        lassign $device net w phase l
        set n_bottom [expr {-$w}]
        set low [expr {min($low, $n_bottom)}]
        draw::device nfet_g5v0d10v5 xsw$k $centre [expr {-$w / 2.0 - $tg_pair::contact_shift}] $w $l topc 0 botc 1
        set source [expr {$centre - 0.395}]
        set drain [expr {$centre + 0.395}]
        draw::rect metal1 [expr {$source - 0.115}] $n_bottom [expr {$source + 0.115}] [expr {$vcm + 0.16}]
        draw::rect metal1 [expr {$drain - 0.115}] $n_bottom [expr {$drain + 0.115}] [expr {$drain_via + 0.16}]
        draw::via1 $source $vcm
        draw::via1 $drain $drain_via
        wire metal2 0.4 $drain $drain_via $drain [expr {$drain_via + 0.4}]
        lappend taps [list $net $drain [expr {$drain_via + 0.4}]]

        # gate bars
        if {$run ne "" && [lrange $run 0 1] ne [list $phase $w]} {
            gate_bar {*}$run
            set run {}
        }
        if {$run eq ""} {
            set run [list $phase $w $centre $centre]
        } else {
            lset run 3 $centre
        }
        set last_device $centre
        set centre [expr {$centre + $device_pitch}]
        incr k
    }
    gate_bar {*}$run
    wire metal2 0.26 [expr {$x - 0.1}] $vcm [expr {$last_device - 0.395}] $vcm
    drop vcm [expr {$x - 0.1}] $vcm metal2

    set right [expr {$last_device + 0.94}]
    set ring_low [expr {$low - 0.69}]
    set ring_high [expr {$high + 0.69}]
    guard_ring::draw p $left $ring_low $right 0.4 top
    guard_ring::draw n $left [expr {$corridor - 0.4}] $pairs_right $ring_high bottom
    return [list $right $ring_low $ring_high]
}

proc summer::gate_bar {phase w first last} {
    set y [expr {-$w - 0.39}]
    draw::rect metal1 [expr {$first - 0.23}] $y [expr {$last + 0.23}] [expr {$y + 0.23}]
    stub ${phase}_on $first [expr {-$w - 0.32}]
}

# greedy track packing
proc summer::allocate {spans} {
    variable channel_pitch
    set ends {}
    set result [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $channel_pitch > $low} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $k $high
        }
        dict set result $net $k
    }
    return [list $result [llength $ends]]
}

# metal2 tracks between the switch taps and the array spines; the top
# plate tracks lie below the bottom plate tracks, so that a via3 under a
# metal4 spine stays clear of the metal3 spine at the same x
proc summer::channel {spines bottom} {
    variable taps
    variable top_nets
    variable bottom_nets
    variable channel_pitch

    set points [dict create]
    foreach tap $taps {
        lassign $tap net x
        dict lappend points $net $x
    }
    set y $bottom
    set places [dict create]
    foreach group [list $top_nets $bottom_nets] {
        set spans {}
        foreach net $group {
            set xs [lsort -real [concat [dict get $points $net] [lindex [dict get $spines $net] 1]]]
            lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
        }
        lassign [allocate $spans] tracks count
        dict for {net k} $tracks {
            dict set places $net [expr {$y + $k * $channel_pitch}]
        }
        set y [expr {$y + ($count + 1) * $channel_pitch}]
    }
    set top [expr {$y - 2 * $channel_pitch}]

    foreach tap $taps {
        lassign $tap net x from
        set to [dict get $places $net]
        draw::via2 $x $from
        wire metal3 0.3 $x $from $x $to
        draw::via2 $x $to
    }
    dict for {net y} $places {
        set xs [lsort -real [concat [dict get $points $net] [lindex [dict get $spines $net] 1]]]
        wire metal2 0.3 [lindex $xs 0] $y [lindex $xs end] $y
    }
    return [list $places $top]
}

# spines down to the channel
proc summer::spines {spines places array_y} {
    dict for {net spine} $spines {
        lassign $spine plate x low
        set y [dict get $places $net]
        set top [expr {$array_y + $low}]
        if {$plate eq "top"} {
            stack $x $y
            draw::rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$top + 0.8}]
        } else {
            draw::via2 $x $y
            draw::rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]
        }
    }
}

proc summer::draw {name} {
    variable switches
    variable row_gap
    variable channel_pitch
    variable corridor
    variable bus_ends
    variable taps
    variable drops
    set bus_ends [dict create]
    set taps {}
    set drops {}

    set shapes [dict create]
    foreach {position nets} $switches {
        dict set shapes $position [tg_pair::draw tg_pair_$position $::param($position.wn) \
            $::param($position.wp) $::param($position.l)]
    }
    set spines [mim_array::draw mim_array]

    draw::new_cell $name
    set driver_right [driver_row]
    set left [expr {$driver_right + $row_gap}]
    lassign [switch_row $shapes $left] right ring_low ring_high
    buses

    # supply straps
    draw::rect metal1 [expr {$driver_right + 0.4}] -0.6 [expr {$left - 0.4}] -0.2
    draw::rect metal1 [expr {$driver_right + 0.4}] [expr {$corridor + 0.4}] [expr {$left - 0.4}] [expr {$corridor + 0.8}]
    set floor [expr {$ring_low - 0.41}]
    pin vss metal1 $left $floor [expr {$left + 0.4}] $ring_low
    draw_drops $floor

    # channel and array
    set bottom [expr {$ring_high + 0.41 + $channel_pitch}]
    lassign [channel $spines $bottom] places top
    # capm.11 keeps unrelated metal3, here the tap columns, 1.34 um from a capm
    set array_y [expr {$top + 0.2 + 1.4 + $::param(mim.w_um) / 2.0}]
    magic::box 0um 0um 0um 0um
    getcell mim_array child 0 0 parent 0um [draw::um $array_y]
    spines $spines $places $array_y

    # side edges: the summing nodes on metal5 from their spines, vdd on
    # metal1 from the driver row's n-well ring
    set xs {}
    dict for {net spine} $spines {
        lassign $spine plate x
        lappend xs [expr {$x - 0.8}] [expr {$x + 0.8}]
    }
    set xs [lsort -real $xs]
    set left_edge [lindex $xs 0]
    set right_edge [expr {max([lindex $xs end], $right + 0.41)}]
    set y [expr {$top + 1.0}]
    foreach net {sump sumn} edge [list $left_edge $right_edge] {
        set x [lindex [dict get $spines $net] 1]
        draw::via4 $x $y
        draw::rect metal5 [expr {min($x, $edge)}] [expr {$y - 0.8}] [expr {max($x, $edge)}] [expr {$y + 0.8}]
        pin $net metal5 [expr {$edge - ($edge < $x ? 0 : 1.6)}] [expr {$y - 0.8}] \
            [expr {$edge + ($edge < $x ? 1.6 : 0)}] [expr {$y + 0.8}]
    }
    set ring_side [expr {$::summer::driver_left - 0.41}]
    set y [expr {$corridor + $::param(drv.wp) + 0.2}]
    draw::rect metal1 $left_edge $y [expr {$ring_side + 0.2}] [expr {$y + 0.4}]
    pin vdd metal1 $left_edge $y [expr {$left_edge + 0.4}] [expr {$y + 0.4}]

    # dummy ring to the p-tap ring
    set pitch [lindex [mim_array::pitch] 0]
    set array_columns [expr {[llength [lindex $::param(array.map) 0]] + 2}]
    set gap_x [expr {($array_columns - 2) * $pitch + $::param(mim.w_um) / 2.0 + $mim_array::strip}]
    set land_x [expr {$right + 0.205}]
    set land_y [expr {($ring_low + 0.4) / 2.0}]
    set jog_y [expr {$bottom - $channel_pitch}]
    wire metal4 0.8 $gap_x $array_y $gap_x $jog_y
    wire metal4 0.8 $gap_x $jog_y $land_x $jog_y
    wire metal4 0.8 $land_x $jog_y $land_x $land_y
    draw::via1 $land_x $land_y
    stack $land_x $land_y

    save $name
}
