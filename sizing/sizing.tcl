namespace eval ::sizing {
    variable here [file dirname [file normalize [info script]]]

    variable inputKeys {
        cf1.units cf2.units cf3.units cp.units u_ff cq_ff
        rsource_ohm swing_v
        settle.error settle.ns settle.limit_ns
        l_um wmin_um grid_um floor_um fault.fraction
        tg.ratio tg.ratios
        wire.sump_ff wire.t1p_ff wire.t2p_ff wire.clock_ff
        drv.edge_ns
        power.limit_uw power.vdd power.f_hz power.target_ff
        window injection.budget noise.limit_uv
        array.map mismatch.limit
        table.x_in_ff table.x_l1_ff table.x_l2_ff table.y_ff table.plate
    }

    variable tableKeys {table.x_in_ff table.x_l1_ff table.x_l2_ff table.y_ff table.plate}
    variable trimLimit 0.05

    variable positions {
        s1_in  inp-t1p  ph2d tg
        s1_bot inn-b1p  ph2  tg
        s1_cm  vcm-b1p  ph1  nfet
        s1_sum t1p-sump ph1d tg
        s2_in  l1p-t2p  ph2d tg
        s2_bot l1n-b2p  ph2  tg
        s2_cm  vcm-b2p  ph1  nfet
        s2_sum t2p-sump ph1d tg
        s3_cm  vcm-b3p  ph2  nfet
        s3_sum l2p-b3p  ph1d tg
        rst    vcm-sump ph2  nfet
    }

    variable boltzmann 1.380649e-23
}

# reading

proc ::sizing::sourceArray {path name what} {
    if {![file isfile $path]} {
        error "$what file $path does not exist"
    }
    set child [interp create]
    set status [catch {$child eval [list source $path]} message]
    if {$status} {
        interp delete $child
        error "$what file $path does not read: $message"
    }
    set pairs [$child eval [list array get $name]]
    interp delete $child
    if {[llength $pairs] == 0} {
        error "$what file $path sets no $name(...) entries"
    }
    return [dict create {*}$pairs]
}

proc ::sizing::numbers {values what} {
    if {[llength $values] == 0} {
        error "$what is empty"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what is not a number: \"$value\""
        }
    }
    return $values
}

proc ::sizing::readInputs {path} {
    variable inputKeys
    set inputs [sourceArray $path input inputs]
    foreach key $inputKeys {
        if {![dict exists $inputs $key]} {
            error "inputs file $path has no input($key)"
        }
        set value [dict get $inputs $key]
        if {$key eq "tg.ratios"} {
            numbers $value "input($key) in $path"
        } elseif {$key eq "array.map"} {
            continue
        } elseif {[llength $value] != 1} {
            error "input($key) in $path is not a number: \"$value\""
        } else {
            numbers $value "input($key) in $path"
        }
    }
    foreach key {u_ff l_um wmin_um grid_um floor_um rsource_ohm settle.ns settle.limit_ns tg.ratio power.vdd power.f_hz} {
        if {[dict get $inputs $key] <= 0} {
            error "input($key) in $path must be positive"
        }
    }
    if {[dict get $inputs table.plate] <= -1} {
        error "input(table.plate) in $path must lie above -1"
    }
    return $inputs
}

proc ::sizing::readDevices {path} {
    set devices [sourceArray $path device devices]
    set need {w_um l_um conditions mim,mm}
    foreach corner {nom high low} {
        foreach item {ca_ff_um2 dw_um cperim_ff_um ccorner_ff} {
            lappend need mim,$corner,$item
        }
    }
    foreach key $need {
        if {![dict exists $devices $key]} {
            error "devices file $path has no device($key)"
        }
    }
    foreach key $need {
        if {$key ne "conditions"} {
            numbers [dict get $devices $key] "device($key) in $path"
        }
    }
    foreach condition [dict get $devices conditions] {
        if {[llength [split $condition ,]] != 3} {
            error "condition \"$condition\" in $path is not process,vdd,temp"
        }
        set keys [list $condition,vdd $condition,temp $condition,v]
        foreach kind {nfet pfet} {
            foreach item {g_us cgate_ff_um2 cterm_ff_um cchannel_ff_um} {
                lappend keys $kind,$condition,$item
            }
        }
        foreach key $keys {
            if {![dict exists $devices $key]} {
                error "devices file $path has no device($key)"
            }
            numbers [dict get $devices $key] "device($key) in $path"
        }
        set count [llength [dict get $devices $condition,v]]
        foreach kind {nfet pfet} {
            if {[llength [dict get $devices $kind,$condition,g_us]] != $count} {
                error "device($kind,$condition,g_us) in $path does not match its voltages"
            }
        }
    }
    return $devices
}

# conditions

proc ::sizing::conditionsOf {devices process} {
    set found {}
    foreach condition [dict get $devices conditions] {
        if {[lindex [split $condition ,] 0] eq $process} {
            lappend found $condition
        }
    }
    if {[llength $found] == 0} {
        error "devices hold no $process condition"
    }
    return $found
}

proc ::sizing::vcm {devices condition} {
    expr {[dict get $devices $condition,vdd] / 2.0}
}

# widths

proc ::sizing::snap {width inputs} {
    set grid [dict get $inputs grid_um]
    set steps [expr {int(ceil($width / $grid - 1e-6))}]
    set width [expr {$steps * $grid}]
    if {$width < [dict get $inputs wmin_um]} {
        set width [dict get $inputs wmin_um]
    }
    return [expr {double([format %.2f $width])}]
}

# on-resistance

proc ::sizing::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] - 1e-9 || $x > [lindex $xs $last] + 1e-9} {
        error "voltage $x V lies outside the characterized range"
    }
    for {set i 0} {$i < $last} {incr i} {
        set x1 [lindex $xs [expr {$i + 1}]]
        if {$x <= $x1 + 1e-12} {
            break
        }
    }
    if {$i >= $last} {
        set i [expr {$last - 1}]
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# conductance scales with width from the 10 um test device. narrow devices
# conduct somewhat less per um at ss, which this leaves out.
proc ::sizing::resistance {devices condition wn wp v} {
    set volts [dict get $devices $condition,v]
    set width [dict get $devices w_um]
    set siemens 0.0
    if {$wn > 0} {
        set g [interpolate $volts [dict get $devices nfet,$condition,g_us] $v]
        set siemens [expr {$siemens + $g * $wn / $width * 1e-6}]
    }
    if {$wp > 0} {
        set g [interpolate $volts [dict get $devices pfet,$condition,g_us] $v]
        set siemens [expr {$siemens + $g * $wp / $width * 1e-6}]
    }
    if {$siemens <= 0} {
        error "switch $wn/$wp um does not conduct at $v V ($condition)"
    }
    expr {1.0 / $siemens}
}

# worst point over the swing
proc ::sizing::worstResistance {devices condition wn wp low high} {
    set points [list $low $high]
    foreach v [dict get $devices $condition,v] {
        if {$v > $low && $v < $high} {
            lappend points $v
        }
    }
    set worst {}
    foreach v $points {
        set r [resistance $devices $condition $wn $wp $v]
        if {$worst eq "" || $r > [lindex $worst 0]} {
            set worst [list $r $v]
        }
    }
    return $worst
}

proc ::sizing::switchResistance {devices condition inputs size kind} {
    set mid [vcm $devices $condition]
    if {$kind eq "nfet"} {
        return [worstResistance $devices $condition [dict get $size wn] 0 $mid $mid]
    }
    set swing [dict get $inputs swing_v]
    worstResistance $devices $condition [dict get $size wn] [dict get $size wp] \
        [expr {$mid - $swing}] [expr {$mid + $swing}]
}

# coefficients

proc ::sizing::coefficients {cf1 cf2 cf3 cp cpar cq ct1 ct2 {cf1Bottom switched} {ct3 0.0}} {
    set total [expr {double($cf1 + $cf2 + $cf3 + $cp + $cpar + $cq)}]
    switch -- $cf1Bottom {
        switched {
            set in [expr {(2.0 * $cf1 + $ct1) / $total}]
        }
        vip {
            # cf1 holds no charge after ph2 and carries its own side's input like cf3
            set in [expr {($cf1 + $ct1) / $total}]
        }
        default {
            error "cf1 bottom plate \"$cf1Bottom\" is neither switched nor vip"
        }
    }
    dict create a_in $in \
        a_l1 [expr {(2.0 * $cf2 + $ct2) / $total}] \
        a_l2 [expr {($cf3 + $ct3) / $total}] \
        ctot $total
}

# mim

proc ::sizing::mimCap {devices corner width length} {
    set ca [dict get $devices mim,$corner,ca_ff_um2]
    set cperim [dict get $devices mim,$corner,cperim_ff_um]
    set ccorner [dict get $devices mim,$corner,ccorner_ff]
    expr {$ca * $width * $length + 2.0 * $cperim * ($width + $length) + $ccorner}
}

proc ::sizing::mimSide {devices capFf inputs} {
    set ca [dict get $devices mim,nom,ca_ff_um2]
    set cperim [dict get $devices mim,nom,cperim_ff_um]
    set ccorner [dict get $devices mim,nom,ccorner_ff]
    set root [expr {16.0 * $cperim * $cperim - 4.0 * $ca * ($ccorner - $capFf)}]
    if {$capFf <= 0 || $root < 0} {
        error "no MiM side gives $capFf fF"
    }
    set side [expr {(-4.0 * $cperim + sqrt($root)) / (2.0 * $ca)}]
    set grid [dict get $inputs grid_um]
    expr {double([format %.2f [expr {round($side / $grid) * $grid}]])}
}

# ratio trim
# the capacitance table gives each numerator as 2 G_cf1 + x_in, 2 G_cf2 + x_l1
# and G_cf3 + x_l2 over T = G_cf1 + G_cf2 + G_cf3 + Cp (1 + e) + y, with every
# group G = Cf (1 + e). cf1 keeps its units, and cf2, cf3 and cp are set so
# that these read 1, 0.25 and 0.25.

proc ::sizing::trimmed {inputs} {
    variable tableKeys
    foreach key $tableKeys {
        if {[dict get $inputs $key] != 0} {
            return 1
        }
    }
    return 0
}

proc ::sizing::predicted {inputs cf1 cf2 cf3 cp} {
    set scale [expr {1.0 + [dict get $inputs table.plate]}]
    set total [expr {($cf1 + $cf2 + $cf3 + $cp) * $scale + [dict get $inputs table.y_ff]}]
    dict create \
        a_in [expr {(2.0 * $cf1 * $scale + [dict get $inputs table.x_in_ff]) / $total}] \
        a_l1 [expr {(2.0 * $cf2 * $scale + [dict get $inputs table.x_l1_ff]) / $total}] \
        a_l2 [expr {($cf3 * $scale + [dict get $inputs table.x_l2_ff]) / $total}] \
        ctot $total
}

proc ::sizing::trimSide {devices capFf inputs what} {
    if {[catch {mimSide $devices $capFf $inputs} side] || $side <= 0} {
        error [format "the trim leaves no MiM side for %s at %.2f fF" $what $capFf]
    }
    return $side
}

proc ::sizing::trim {devices inputs side} {
    variable trimLimit
    set scale [expr {1.0 + [dict get $inputs table.plate]}]
    set unit [mimCap $devices nom $side $side]
    set cf1 [expr {[dict get $inputs cf1.units] * $unit}]
    set total [expr {2.0 * $cf1 * $scale + [dict get $inputs table.x_in_ff]}]
    set cf2 [expr {($total / 4.0 - [dict get $inputs table.x_l1_ff]) / (2.0 * $scale)}]
    set cf3 [expr {($total / 4.0 - [dict get $inputs table.x_l2_ff]) / $scale}]
    set cp [expr {($total - [dict get $inputs table.y_ff]) / $scale - $cf1 - $cf2 - $cf3}]
    if {$cp <= 0} {
        error [format "the trim leaves Cp at %.2f fF" $cp]
    }
    set result [dict create unit $unit total $total cf1 $cf1 cf2 $cf2 cf3 $cf3 cp $cp]

    foreach group {cf2 cf3} {
        set each [expr {[dict get $result $group] / [dict get $inputs $group.units]}]
        set off [expr {$each / $unit - 1.0}]
        if {abs($off) > $trimLimit} {
            error [format "a trimmed %s unit of %.2f fF is %+.2f %% off the %.2f fF unit, more than %.0f %%" \
                $group $each [expr {$off * 100}] $unit [expr {$trimLimit * 100}]]
        }
        set groupSide [trimSide $devices $each $inputs "a $group unit"]
        dict set result ${group}_side $groupSide
        dict set result ${group}_off $off
        dict set result ${group}_drawn [expr {[dict get $inputs $group.units] * [mimCap $devices nom $groupSide $groupSide]}]
    }
    set cpSide [trimSide $devices $cp $inputs cp]
    dict set result cp_side $cpSide
    dict set result cp_drawn [mimCap $devices nom $cpSide $cpSide]
    dict set result predicted [predicted $inputs $cf1 [dict get $result cf2_drawn] \
        [dict get $result cf3_drawn] [dict get $result cp_drawn]]
    return $result
}

# island capacitance

proc ::sizing::capOf {devices condition item size} {
    expr {[dict get $devices nfet,$condition,$item] * [dict get $size wn]
        + [dict get $devices pfet,$condition,$item] * [dict get $size wp]}
}

proc ::sizing::island {devices condition inputs sizes} {
    set term {}
    set channel {}
    foreach pos {s1_in s2_in rst s1_sum s2_sum} {
        dict set term $pos [capOf $devices $condition cterm_ff_um [dict get $sizes $pos]]
        dict set channel $pos [capOf $devices $condition cchannel_ff_um [dict get $sizes $pos]]
    }
    set sump [dict get $inputs wire.sump_ff]
    set t1p [dict get $inputs wire.t1p_ff]
    set t2p [dict get $inputs wire.t2p_ff]

    # in ph1 the closed summing gates put their whole channel on the island
    set cpar [expr {[dict get $term s1_in] + [dict get $term s2_in] + [dict get $term rst]
        + [dict get $channel s1_sum] + [dict get $channel s2_sum] + $sump + $t1p + $t2p}]
    set ct1 [expr {[dict get $term s1_in] + [dict get $term s1_sum] + $t1p}]
    set ct2 [expr {[dict get $term s2_in] + [dict get $term s2_sum] + $t2p}]
    set open [expr {[dict get $term rst] + [dict get $term s1_sum] + [dict get $term s2_sum] + $sump}]
    dict create cpar $cpar ct1 $ct1 ct2 $ct2 sump_open $open
}

# settling

proc ::sizing::settleNs {tauNs error} {
    expr {$tauNs * log(1.0 / $error)}
}

# branch time constants at one condition
# ph2: each source feeds the top plate of its own half and the bottom plate of
# the other, so the two halves sit in parallel behind both 1 kOhm sources.
# ph1: the rest of the island is taken as stiff, so a branch sees its capacitor
# in series with Ctot - Cf. reset: sump and cf3 are lumped behind both switches.
proc ::sizing::branches {devices condition inputs sizes} {
    variable positions
    set kinds {}
    foreach {pos joins phase kind} $positions {
        dict set kinds $pos $kind
    }
    set r {}
    set at {}
    foreach pos [dict keys $sizes] {
        if {![dict exists $kinds $pos]} {
            continue
        }
        lassign [switchResistance $devices $condition $inputs [dict get $sizes $pos] [dict get $kinds $pos]] ohm v
        dict set r $pos $ohm
        dict set at $pos $v
    }
    set u [dict get $inputs u_ff]
    set cf1 [expr {[dict get $inputs cf1.units] * $u}]
    set cf2 [expr {[dict get $inputs cf2.units] * $u}]
    set cf3 [expr {[dict get $inputs cf3.units] * $u}]
    set total [expr {$cf1 + $cf2 + $cf3 + [dict get $inputs cp.units] * $u}]
    set rs [dict get $inputs rsource_ohm]

    set list {}
    lappend list in ph2 [expr {4.0 * $rs + [dict get $r s1_in] + [dict get $r s1_bot]}] $cf1
    lappend list l1 ph2 [expr {4.0 * $rs + [dict get $r s2_in] + [dict get $r s2_bot]}] $cf2
    lappend list reset ph2 [expr {[dict get $r rst] + [dict get $r s3_cm]}] [expr {$cf3 + $u}]
    lappend list sum1 ph1 [expr {[dict get $r s1_cm] + [dict get $r s1_sum]}] [expr {$cf1 * ($total - $cf1) / $total}]
    lappend list sum2 ph1 [expr {[dict get $r s2_cm] + [dict get $r s2_sum]}] [expr {$cf2 * ($total - $cf2) / $total}]
    lappend list sum3 ph1 [expr {$rs + [dict get $r s3_sum]}] [expr {$cf3 * ($total - $cf3) / $total}]

    set result {}
    foreach {name phase ohm cap} $list {
        dict set result $name [dict create phase $phase r_ohm $ohm c_ff $cap \
            tau_ns [expr {$ohm * $cap * 1e-6}]]
    }
    return $result
}

# slowest condition for every branch
proc ::sizing::worstBranches {devices conditions inputs sizes} {
    set worst {}
    foreach condition $conditions {
        dict for {name branch} [branches $devices $condition $inputs $sizes] {
            if {![dict exists $worst $name]
                    || [dict get $branch tau_ns] > [dict get $worst $name tau_ns]} {
                dict set branch condition $condition
                dict set worst $name $branch
            }
        }
    }
    return $worst
}

proc ::sizing::judgeSettle {tausNs error limitNs} {
    set worst 0
    foreach tau $tausNs {
        set worst [expr {max($worst, $tau)}]
    }
    set figure [settleNs $worst $error]
    dict create figure $figure verdict [expr {$figure <= $limitNs ? "pass" : "fail"}]
}

proc ::sizing::meets {devices conditions inputs sizes names} {
    set branches [worstBranches $devices $conditions $inputs $sizes]
    set taus {}
    foreach name $names {
        lappend taus [dict get $branches $name tau_ns]
    }
    set judged [judgeSettle $taus [dict get $inputs settle.error] [dict get $inputs settle.ns]]
    expr {[dict get $judged verdict] eq "pass"}
}

# least passing step
# the search assumes that a wider step never stops passing.
proc ::sizing::leastPassing {low high command} {
    if {![{*}$command $high]} {
        return -1
    }
    while {$low < $high} {
        set mid [expr {($low + $high) / 2}]
        if {[{*}$command $mid]} {
            set high $mid
        } else {
            set low [expr {$mid + 1}]
        }
    }
    return $low
}

proc ::sizing::tgSize {wn ratio inputs} {
    dict create wn [snap $wn $inputs] wp [snap [expr {$wn * $ratio}] $inputs]
}

proc ::sizing::nfetSize {wn inputs} {
    dict create wn [snap $wn $inputs] wp 0.0
}

proc ::sizing::stepWidth {step inputs} {
    expr {$step * [dict get $inputs grid_um]}
}

# trial sizes for one search step
proc ::sizing::trial {devices conditions inputs sizes names builder step} {
    set width [stepWidth $step $inputs]
    set trialSizes [dict merge $sizes [{*}$builder $width]]
    meets $devices $conditions $inputs $trialSizes $names
}

proc ::sizing::search {devices conditions inputs sizes names builder startUm what} {
    set grid [dict get $inputs grid_um]
    set low [expr {int(round($startUm / $grid))}]
    set high [expr {int(round(200.0 / $grid))}]
    set step [leastPassing $low $high [list ::sizing::trial $devices $conditions $inputs $sizes $names $builder]]
    if {$step < 0} {
        error "$what cannot settle within [dict get $inputs settle.ns] ns at any width up to 200 um"
    }
    dict merge $sizes [{*}$builder [stepWidth $step $inputs]]
}

proc ::sizing::pairBuilder {first second ratio inputs width} {
    set size [tgSize $width $ratio $inputs]
    dict create $first $size $second $size
}

proc ::sizing::nfetPairBuilder {first second inputs width} {
    set size [nfetSize $width $inputs]
    dict create $first $size $second $size
}

proc ::sizing::summingBuilder {tg nfet ratio inputs width} {
    dict create $tg [tgSize $width $ratio $inputs] $nfet [nfetSize $width $inputs]
}

proc ::sizing::singleBuilder {pos ratio inputs width} {
    dict create $pos [tgSize $width $ratio $inputs]
}

proc ::sizing::gateCap {devices conditions size inputs} {
    set worst 0.0
    foreach condition $conditions {
        set cap [expr {[capOf $devices $condition cgate_ff_um2 $size] * [dict get $inputs l_um]}]
        set worst [expr {max($worst, $cap)}]
    }
    return $worst
}

# least gate capacitance
proc ::sizing::leastCost {candidates} {
    set best {}
    foreach candidate $candidates {
        if {$best eq "" || [dict get $candidate cost] < [dict get $best cost]} {
            set best $candidate
        }
    }
    return $best
}

proc ::sizing::sampleSearch {devices conditions inputs sizes first second name} {
    set candidates {}
    foreach ratio [dict get $inputs tg.ratios] {
        set trialSizes [search $devices $conditions $inputs $sizes [list $name] \
            [list ::sizing::pairBuilder $first $second $ratio $inputs] \
            [dict get $inputs wmin_um] "the $name branch"]
        set cost [gateCap $devices [dict get $devices conditions] [dict get $trialSizes $first] $inputs]
        lappend candidates [dict create ratio $ratio sizes $trialSizes cost $cost]
    }
    dict get [leastCost $candidates] sizes
}

# switch sizes

proc ::sizing::sizeSwitches {devices inputs} {
    set slow [conditionsOf $devices ss]
    set floor [dict get $inputs floor_um]
    set ratio [dict get $inputs tg.ratio]
    set cf1 [dict get $inputs cf1.units]
    set sizes [dict create]

    # narrowest devices to start
    foreach pos {s1_in s1_bot s1_sum s2_in s2_bot s2_sum s3_sum} {
        dict set sizes $pos [tgSize [dict get $inputs wmin_um] $ratio $inputs]
    }
    foreach pos {s1_cm s2_cm s3_cm rst} {
        dict set sizes $pos [nfetSize [dict get $inputs wmin_um] $inputs]
    }

    # summing switches from the cf1 floor
    set sizes [search $devices $slow $inputs $sizes sum1 \
        [list ::sizing::summingBuilder s1_sum s1_cm $ratio $inputs] $floor "the cf1 summing branch"]
    set base [dict get $sizes s1_cm wn]
    set quarter [expr {$base * [dict get $inputs cf2.units] / double($cf1)}]
    set half [expr {$base * [dict get $inputs cf3.units] / double($cf1)}]
    set sizes [search $devices $slow $inputs $sizes sum2 \
        [list ::sizing::summingBuilder s2_sum s2_cm $ratio $inputs] [snap $quarter $inputs] "the cf2 summing branch"]
    set sizes [search $devices $slow $inputs $sizes sum3 \
        [list ::sizing::singleBuilder s3_sum $ratio $inputs] [snap $half $inputs] "the cf3 summing branch"]

    # sampling and reset switches
    set sizes [sampleSearch $devices $slow $inputs $sizes s1_in s1_bot in]
    set sizes [sampleSearch $devices $slow $inputs $sizes s2_in s2_bot l1]
    set sizes [search $devices $slow $inputs $sizes reset \
        [list ::sizing::nfetPairBuilder rst s3_cm $inputs] [dict get $inputs wmin_um] "the reset branch"]
    return $sizes
}

# fault sizes

proc ::sizing::faultSizes {sizes inputs} {
    set fraction [dict get $inputs fault.fraction]
    foreach pos {s1_cm s1_sum s2_cm s2_sum s3_sum} {
        set size [dict get $sizes $pos]
        dict set size wn [snap [expr {[dict get $size wn] * $fraction}] $inputs]
        if {[dict get $size wp] > 0} {
            dict set size wp [snap [expr {[dict get $size wp] * $fraction}] $inputs]
        }
        dict set sizes $pos $size
    }
    return $sizes
}

# floor

proc ::sizing::judgeFloor {widths floor} {
    set least [lindex $widths 0]
    foreach width $widths {
        set least [expr {min($least, $width)}]
    }
    dict create figure $least verdict [expr {$least >= $floor - 1e-9 ? "pass" : "fail"}]
}

# injection
# a switch leaves half its channel charge on each side. the nfet's electrons
# fall and the pfet's holes rise with the node voltage, so both add a charge
# of slope k = 0.5 L (Wn Cn + Wp Cp) per volt. the bottom-plate charge of cf1
# reappears on the top plate once b1p floats, and in the difference of the
# halves both sides sum to (k_top + k_bottom) vd against 2 Cf1 vd. overlap
# feedthrough after turn-off falls with the node voltage and is left out, and
# the gate capacitance per area carries the overlaps, so the figure is high.

proc ::sizing::slope {devices conditions size inputs} {
    expr {0.5 * [gateCap $devices $conditions $size $inputs]}
}

proc ::sizing::injectionError {kTop kBottom cf1} {
    expr {($kTop + $kBottom) / (2.0 * $cf1)}
}

proc ::sizing::judgeInjection {error budget} {
    dict create figure $error verdict [expr {$error <= $budget ? "pass" : "fail"}]
}

# power

proc ::sizing::powerUw {capFf vdd frequency} {
    expr {$capFf * 1e-15 * $vdd * $vdd * $frequency * 1e6}
}

proc ::sizing::judgePower {capFf vdd frequency limitUw} {
    set figure [powerUw $capFf $vdd $frequency]
    dict create figure $figure verdict [expr {$figure <= $limitUw ? "pass" : "fail"}]
}

# a phase is buffered by two inverters to the nfet gates, and a third makes the
# pfet gates' complement where the phase drives a transmission gate. the
# generator charges the first inverter's input, which is not counted.
proc ::sizing::phaseNets {devices condition inputs sizes driver} {
    variable positions
    set length [dict get $inputs l_um]
    set wire [dict get $inputs wire.clock_ff]
    set drain [capOf $devices $condition cterm_ff_um $driver]
    set input [expr {[capOf $devices $condition cgate_ff_um2 $driver] * $length}]
    set nets {}
    foreach phase {ph1 ph1d ph2 ph2d} {
        set nGates 0.0
        set pGates 0.0
        foreach {pos joins posPhase kind} $positions {
            if {$posPhase ne $phase} {
                continue
            }
            set size [dict get $sizes $pos]
            set nGates [expr {$nGates + 2.0 * [dict get $devices nfet,$condition,cgate_ff_um2] * [dict get $size wn] * $length}]
            set pGates [expr {$pGates + 2.0 * [dict get $devices pfet,$condition,cgate_ff_um2] * [dict get $size wp] * $length}]
        }
        dict set nets $phase.buf [expr {$drain + $input}]
        if {$pGates > 0} {
            dict set nets $phase [expr {$drain + $nGates + $input + $wire}]
            dict set nets $phase.b [expr {$drain + $pGates + $wire}]
        } else {
            dict set nets $phase [expr {$drain + $nGates + $wire}]
        }
    }
    return $nets
}

proc ::sizing::switchedCap {devices condition inputs sizes driver} {
    set total 0.0
    dict for {net cap} [phaseNets $devices $condition $inputs $sizes $driver] {
        set total [expr {$total + $cap}]
    }
    return $total
}

proc ::sizing::greatestSwitchedCap {devices conditions inputs sizes driver} {
    set worst {}
    foreach condition $conditions {
        set cap [switchedCap $devices $condition $inputs $sizes $driver]
        if {$worst eq "" || $cap > [lindex $worst 0]} {
            set worst [list $cap $condition]
        }
    }
    return $worst
}

# 10-90 % edge of the heaviest net, with the driver taken as its linear
# on-resistance from the rail
proc ::sizing::edgeNs {devices conditions inputs sizes driver} {
    set worst 0.0
    foreach condition $conditions {
        set vdd [dict get $devices $condition,vdd]
        set down [resistance $devices $condition [dict get $driver wn] 0 0.0]
        set up [resistance $devices $condition 0 [dict get $driver wp] $vdd]
        set r [expr {max($down, $up)}]
        dict for {net cap} [phaseNets $devices $condition $inputs $sizes $driver] {
            set worst [expr {max($worst, 2.2 * $r * $cap * 1e-6)}]
        }
    }
    return $worst
}

proc ::sizing::driverMeets {devices conditions inputs sizes step} {
    set driver [tgSize [stepWidth $step $inputs] [dict get $inputs tg.ratio] $inputs]
    expr {[edgeNs $devices $conditions $inputs $sizes $driver] <= [dict get $inputs drv.edge_ns]}
}

proc ::sizing::sizeDriver {devices inputs sizes} {
    set slow [conditionsOf $devices ss]
    set grid [dict get $inputs grid_um]
    set low [expr {int(round([dict get $inputs wmin_um] / $grid))}]
    set high [expr {int(round(50.0 / $grid))}]
    set step [leastPassing $low $high [list ::sizing::driverMeets $devices $slow $inputs $sizes]]
    if {$step < 0} {
        error "no driver up to 50 um makes a [dict get $inputs drv.edge_ns] ns edge"
    }
    tgSize [stepWidth $step $inputs] [dict get $inputs tg.ratio] $inputs
}

# spread

proc ::sizing::judgeSpread {values ideal window} {
    set worst 0.0
    set low [lindex $values 0]
    set high [lindex $values 0]
    foreach value $values {
        set worst [expr {max($worst, abs($value / $ideal - 1.0))}]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    dict create figure $worst low $low high $high \
        verdict [expr {$worst <= $window ? "pass" : "fail"}]
}

# noise
# the floating island adds kT/C a half in ph1 to the kT/C sampled in ph2

proc ::sizing::noiseUv {capFf tempC} {
    variable boltzmann
    expr {sqrt(2.0 * $boltzmann * ($tempC + 273.15) / ($capFf * 1e-15)) * 1e6}
}

proc ::sizing::capForNoiseFf {limitUv tempC} {
    variable boltzmann
    expr {2.0 * $boltzmann * ($tempC + 273.15) / pow($limitUv * 1e-6, 2) * 1e15}
}

proc ::sizing::judgeNoise {capFf temps limitUv} {
    set hottest [lindex $temps 0]
    foreach temp $temps {
        set hottest [expr {max($hottest, $temp)}]
    }
    set figure [noiseUv $capFf $hottest]
    dict create figure $figure temp $hottest verdict [expr {$figure <= $limitUv ? "pass" : "unmet"}]
}

# capacitor array map
# rows are listed from the top; upper case is the p half, which fills the left
# half of every row, and lower case its mirror in the right half: a/A cf1,
# b/B cf2, c/C cf3, p/P cp

proc ::sizing::mapGroups {} {
    return {A cf1 a cf1 B cf2 b cf2 C cf3 c cf3 P cp p cp}
}

proc ::sizing::checkMap {map units} {
    set groups [mapGroups]
    set rows [llength $map]
    if {$rows == 0} {
        error "array map is empty"
    }
    set columns [llength [lindex $map 0]]
    if {$columns == 0 || $columns % 2} {
        error "array map rows hold $columns units, not an even count"
    }
    set half [expr {$columns / 2}]
    set positions [dict create]
    set y [expr {$rows - 1}]
    foreach row $map {
        if {[llength $row] != $columns} {
            error "array map row \"$row\" has [llength $row] units, not $columns"
        }
        set x 0
        foreach letter $row {
            if {![dict exists $groups $letter]} {
                error "array map holds an unknown unit \"$letter\""
            }
            if {$x < $half && ![string is upper $letter]} {
                error "array map row \"$row\" puts the n unit $letter in the left half"
            }
            if {$x >= $half && ![string is lower $letter]} {
                error "array map row \"$row\" puts the p unit $letter in the right half"
            }
            dict lappend positions $letter [list $x $y]
            incr x
        }
        set left [lrange $row 0 [expr {$half - 1}]]
        if {[lrange $row $half end] ne [lreverse [string tolower $left]]} {
            error "array map row \"$row\" is not the mirror of its p half"
        }
        incr y -1
    }

    # each group about the centre of its own half
    set centre_y [expr {($rows - 1) / 2.0}]
    set offsets [dict create]
    foreach letter {A a B b C c P p} {
        set group [dict get $groups $letter]
        set found [expr {[dict exists $positions $letter] ? [llength [dict get $positions $letter]] : 0}]
        if {$found != [dict get $units $group]} {
            error "array map has $found units of $letter, $group needs [dict get $units $group]"
        }
        if {$found == 0} {
            continue
        }
        set centre_x [expr {($half - 1) / 2.0 + ([string is upper $letter] ? 0 : $half)}]
        set sum_x 0.0
        set sum_y 0.0
        foreach place [dict get $positions $letter] {
            lassign $place x y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
        set dx [expr {$sum_x / $found - $centre_x}]
        set dy [expr {$sum_y / $found - $centre_y}]
        if {abs($dx) > 0.5 + 1e-9 || abs($dy) > 0.5 + 1e-9} {
            error "array map puts the centroid of $letter at ($dx, $dy) pitches from the centre of its half"
        }
        dict set offsets $letter [list $dx $dy]
    }
    return $offsets
}

# coefficient mismatch
# each coefficient is X / T per half with X the group and T the island; the
# units are independent with an absolute sigma that grows as the root of the
# area, and the two halves average in the differential sum

proc ::sizing::coefficientSigma {units u sigmaUnit cpFf fixedFf group} {
    set variance_unit [expr {pow($sigmaUnit * $u, 2)}]
    set x [expr {[dict get $units $group] * $u}]
    set total [expr {$fixedFf + $cpFf}]
    set others [expr {$variance_unit * $cpFf / $u}]
    foreach name {cf1 cf2 cf3} {
        set total [expr {$total + [dict get $units $name] * $u}]
        if {$name ne $group} {
            set others [expr {$others + [dict get $units $name] * $variance_unit}]
        }
    }
    set own [expr {[dict get $units $group] * $variance_unit}]
    set half [expr {sqrt($own * pow(1.0 / $x - 1.0 / $total, 2) + $others / pow($total, 2))}]
    expr {$half / sqrt(2.0)}
}

proc ::sizing::judgeMismatch {threeSigma limit} {
    dict create figure $threeSigma verdict [expr {$threeSigma <= $limit ? "pass" : "fail"}]
}

# the whole sizing

proc ::sizing::run {inputs devices} {
    if {abs([dict get $inputs l_um] - [dict get $devices l_um]) > 1e-9} {
        error "devices are characterized at L = [dict get $devices l_um] um, the inputs ask for [dict get $inputs l_um] um"
    }
    set reference tt,3.3,27
    if {[lsearch -exact [dict get $devices conditions] $reference] < 0} {
        error "devices hold no $reference condition"
    }
    set all [dict get $devices conditions]
    set slow [conditionsOf $devices ss]
    set fast [conditionsOf $devices ff]
    set u [dict get $inputs u_ff]
    set cq [dict get $inputs cq_ff]
    set length [dict get $inputs l_um]
    set units {}
    foreach name {cf1 cf2 cf3 cp} {
        dict set units $name [dict get $inputs $name.units]
    }
    set r [dict create inputs $inputs units $units reference $reference]

    # unit capacitor
    set side [mimSide $devices $u $inputs]
    dict set r mim_side $side
    foreach corner {nom high low} {
        dict set r mim_ff $corner [mimCap $devices $corner $side $side]
    }
    set drawn [expr {$side + [dict get $devices mim,nom,dw_um]}]
    dict set r mim_sigma [expr {[dict get $devices mim,mm] / $drawn}]
    dict set r map [dict get $inputs array.map]
    dict set r centroids [checkMap [dict get $inputs array.map] $units]

    # switches and drivers
    set sizes [sizeSwitches $devices $inputs]
    dict set r sizes $sizes
    set driver [sizeDriver $devices $inputs $sizes]
    dict set r driver $driver
    dict set r edge_ns [edgeNs $devices $slow $inputs $sizes $driver]

    # island at tt and the drawn capacitors
    set isle [island $devices $reference $inputs $sizes]
    set handIsle $isle
    dict set r cpar_hand [dict get $isle cpar]
    set unitNom [mimCap $devices nom $side $side]
    if {[trimmed $inputs]} {
        set trim [trim $devices $inputs $side]
        dict set r trim $trim
        set plate [dict get $inputs table.plate]
        set cf1 [dict get $trim cf1]
        set cf3 [dict get $trim cf3]
        set cp [dict get $trim cp]
        set sides [dict create cf2 [dict get $trim cf2_side] cf3 [dict get $trim cf3_side] cp [dict get $trim cp_side]]
        set base [dict create ct1 [dict get $inputs table.x_in_ff] ct2 [dict get $inputs table.x_l1_ff] \
            ct3 [dict get $inputs table.x_l2_ff]]

        # the table's island beyond the groups, cp and Cq replaces the hand
        # Cpar, and what it holds beyond the hand devices goes to every corner
        # as wiring
        set excess [expr {[dict get $inputs table.y_ff] - $cq - [dict get $isle cpar]}]
    } else {
        set plate 0.0
        set cf1 [expr {[dict get $units cf1] * $u}]
        set cf3 [expr {[dict get $units cf3] * $u}]
        set cp [expr {$u - [dict get $isle cpar] - $cq}]
        if {$cp <= 0} {
            error "Cpar [format %.1f [dict get $isle cpar]] fF and Cq $cq fF leave no room for Cp in u = $u fF"
        }
        set sides [dict create cf2 $side cf3 $side cp [mimSide $devices $cp $inputs]]
        set base [dict create ct1 [dict get $isle ct1] ct2 [dict get $isle ct2] ct3 0.0]
        set excess 0.0
    }
    dict set r plate $plate
    dict set r cpar_excess $excess
    dict set isle cpar [expr {[dict get $isle cpar] + $excess}]
    dict set r island $isle
    dict set r cp_ff $cp
    dict set r sides $sides
    dict set r cp_side [dict get $sides cp]

    # drawn capacitors at one mim corner, with the plate wiring of the nominal
    # ones, which the mim corner leaves alone
    set drawn [dict create]
    foreach corner {nom high low} {
        set unit [mimCap $devices $corner $side $side]
        dict set drawn $corner cf1 [expr {[dict get $units cf1] * $unit}]
        foreach group {cf2 cf3} {
            set groupSide [dict get $sides $group]
            dict set drawn $corner $group [expr {[dict get $units $group] * [mimCap $devices $corner $groupSide $groupSide]}]
        }
        dict set drawn $corner cp [mimCap $devices $corner [dict get $sides cp] [dict get $sides cp]]
    }
    foreach group {cf2 cf3} {
        dict set r unit_ff $group [expr {[dict get $drawn nom $group] / [dict get $units $group]}]
    }
    set groups [dict create]
    foreach corner {nom high low} {
        foreach group {cf1 cf2 cf3 cp} {
            dict set groups $corner $group [expr {[dict get $drawn $corner $group]
                + $plate * [dict get $drawn nom $group]}]
        }
    }

    # coefficient mismatch from the mim units
    # the trimmed groups count as units of their own area, since the variance
    # of a mim grows with its area
    set fixed [expr {[dict get $isle cpar] + $cq + $plate * ([dict get $drawn nom cf1] + [dict get $drawn nom cf2]
        + [dict get $drawn nom cf3] + [dict get $drawn nom cp])}]
    set areaUnits [dict create cf1 [dict get $units cf1]]
    foreach group {cf2 cf3} {
        dict set areaUnits $group [expr {[dict get $drawn nom $group] / $unitNom}]
    }
    foreach group {cf1 cf2 cf3} coefficient {a_in a_l1 a_l2} {
        set sigma [coefficientSigma $areaUnits $unitNom [dict get $r mim_sigma] [dict get $drawn nom cp] $fixed $group]
        dict set r mismatch $coefficient [judgeMismatch [expr {3.0 * $sigma}] [dict get $inputs mismatch.limit]]
    }

    # coefficients at tt
    dict set r ideal [coefficients [expr {[dict get $units cf1] * $u}] [expr {[dict get $units cf2] * $u}] \
        [expr {[dict get $units cf3] * $u}] [expr {[dict get $units cp] * $u}] 0 0 0 0]
    if {[trimmed $inputs]} {
        set nominal [dict get $groups nom]
        dict set r coefficients [coefficients {*}[lmap group {cf1 cf2 cf3 cp} {dict get $nominal $group}] \
            [dict get $isle cpar] $cq [dict get $base ct1] [dict get $base ct2] switched [dict get $base ct3]]
    } else {
        dict set r coefficients [coefficients [expr {[dict get $units cf1] * $u}] [expr {[dict get $units cf2] * $u}] \
            [expr {[dict get $units cf3] * $u}] $cp [dict get $isle cpar] $cq [dict get $isle ct1] [dict get $isle ct2]]
    }

    # spread with the capacitors fixed at the tt trim
    set spread {a_in {} a_l1 {} a_l2 {}}
    set parasitics {cpar {} ct1 {} ct2 {}}
    foreach condition $all {
        set here [island $devices $condition $inputs $sizes]
        dict set here cpar [expr {[dict get $here cpar] + $excess}]
        foreach name {ct1 ct2} {
            dict set here $name [expr {[dict get $base $name] + [dict get $here $name] - [dict get $handIsle $name]}]
        }
        foreach name {cpar ct1 ct2} {
            dict lappend parasitics $name [dict get $here $name]
        }
        foreach corner {nom high low} {
            set coefficients [coefficients {*}[lmap group {cf1 cf2 cf3 cp} {dict get $groups $corner $group}] \
                [dict get $here cpar] $cq [dict get $here ct1] [dict get $here ct2] switched [dict get $base ct3]]
            foreach name {a_in a_l1 a_l2} {
                dict lappend spread $name [dict get $coefficients $name]
            }
        }
    }
    foreach name {cpar ct1 ct2} {
        set values [dict get $parasitics $name]
        dict set r ranges $name [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    set window [dict get $inputs window]
    foreach name {a_in a_l1 a_l2} {
        dict set r spread $name [judgeSpread [dict get $spread $name] \
            [dict get $r ideal $name] $window]
    }

    # settling
    set branches [worstBranches $devices $slow $inputs $sizes]
    dict set r branches $branches
    set taus {}
    dict for {name branch} $branches {
        lappend taus [dict get $branch tau_ns]
    }
    dict set r settle [judgeSettle $taus [dict get $inputs settle.error] [dict get $inputs settle.ns]]

    # tenth-width fault
    set fault [worstBranches $devices $slow $inputs [faultSizes $sizes $inputs]]
    dict set r fault_sizes [faultSizes $sizes $inputs]
    dict set r fault_tau_ns [dict get $fault sum1 tau_ns]
    dict set r fault_error [expr {exp(-[dict get $inputs settle.limit_ns] / [dict get $fault sum1 tau_ns])}]

    # floor
    set widths [list [dict get $sizes s1_sum wn] [dict get $sizes s1_sum wp] [dict get $sizes s1_cm wn]]
    dict set r floor [judgeFloor $widths [dict get $inputs floor_um]]

    # injection of the sampling edge
    set kTop [slope $devices $all [dict get $sizes s1_in] $inputs]
    set kBottom [slope $devices $all [dict get $sizes s1_bot] $inputs]
    dict set r k_top $kTop
    dict set r k_bottom $kBottom
    dict set r injection [judgeInjection [injectionError $kTop $kBottom $cf1] [dict get $inputs injection.budget]]

    # injection of the ph1d edge at tt
    # sump is held by cp, cq and its own junctions, since the bottom plates of
    # cf1 and cf2 float and s3_sum lets go of cf3 on the same edge. a summing
    # switch cuts off before its two sides can share charge, so each side takes
    # half its channel, as at the sampling edge, however small t1p and t2p are.
    # on the l2 path the b3p half of s3_sum follows l2p, at 1 / a_l2 times the
    # held value, and reaches sump through cf3.
    set hold [expr {$cp + $cq + [dict get $isle sump_open]}]
    set moved 0.0
    foreach pos {s1_sum s2_sum} {
        set moved [expr {$moved + [slope $devices [list $reference] [dict get $sizes $pos] $inputs]}]
    }
    set l2Moved [slope $devices [list $reference] [dict get $sizes s3_sum] $inputs]
    dict set r ph1d_injection [expr {$moved / $hold}]
    dict set r ph1d_injection_l2 [expr {($moved + $l2Moved / [dict get $r coefficients a_l2]) / $hold}]
    dict set r hold_ff $hold

    # noise
    set temps {}
    foreach condition $all {
        lappend temps [dict get $devices $condition,temp]
    }
    set islandCap [expr {$cp + [dict get $isle cpar] + $cq}]
    dict set r noise [judgeNoise $islandCap $temps [dict get $inputs noise.limit_uv]]
    dict set r noise_cap_ff $islandCap
    dict set r noise_u_ff [capForNoiseFf [dict get $inputs noise.limit_uv] [dict get $r noise temp]]

    # power at the fast corner
    lassign [greatestSwitchedCap $devices $fast $inputs $sizes $driver] worstCap condition
    dict set r power_condition $condition
    dict set r nets [phaseNets $devices $condition $inputs $sizes $driver]
    dict set r switched_ff $worstCap
    dict set r power [judgePower $worstCap [dict get $inputs power.vdd] \
        [dict get $inputs power.f_hz] [dict get $inputs power.limit_uw]]
    dict set r power_target_uw [powerUw [dict get $inputs power.target_ff] \
        [dict get $inputs power.vdd] [dict get $inputs power.f_hz]]

    # ph1 to ph1d window gain
    dict set r window_gain [expr {$cf3 / ($cf3 + $cp + [dict get $isle cpar] + $cq)}]

    # s1_sum reference resistance
    set size [dict get $sizes s1_sum]
    dict set r s1_sum_ron [resistance $devices $reference [dict get $size wn] [dict get $size wp] \
        [vcm $devices $reference]]
    return $r
}

# report

proc ::sizing::report {r} {
    variable positions
    set inputs [dict get $r inputs]
    set sizes [dict get $r sizes]
    set lines {}
    set u [dict get $inputs u_ff]
    lappend lines "unit capacitor"
    lappend lines [format "  u %.0f fF, mim %.2f x %.2f um: %.2f fF tt, %.2f fF high, %.2f fF low" \
        $u [dict get $r mim_side] [dict get $r mim_side] \
        [dict get $r mim_ff nom] [dict get $r mim_ff high] [dict get $r mim_ff low]]
    lappend lines [format "  mismatch sigma %.3f %% a unit" [expr {[dict get $r mim_sigma] * 100}]]
    lappend lines [format "  units cf1:cf2:cf3:cp %s:%s:%s:%s" \
        {*}[lmap name {cf1 cf2 cf3 cp} {dict get $r units $name}]]
    lappend lines "  array map, top row first, inside the dummy ring"
    foreach row [dict get $r map] {
        lappend lines "    [join $row { }]"
    }
    set offsets {}
    dict for {letter offset} [dict get $r centroids] {
        lappend offsets [format "%s %+.2f %+.2f" $letter {*}$offset]
    }
    lappend lines "  centroid offsets in pitches: [join $offsets {, }]"
    set spread {}
    dict for {coefficient judged} [dict get $r mismatch] {
        lappend spread [format "%s %.3f %%" $coefficient [expr {[dict get $judged figure] * 100}]]
    }
    lappend lines [format "  3 sigma from the mim mismatch: %s, max %.1f %%" [join $spread {, }] \
        [expr {[dict get $inputs mismatch.limit] * 100}]]
    lappend lines ""

    lappend lines "coefficients (equation 5)"
    set ideal [dict get $r ideal]
    set actual [dict get $r coefficients]
    lappend lines [format "  %-34s %7s %7s %7s" "" a_in a_l1 a_l2]
    lappend lines [format "  %-34s %7.4f %7.4f %7.4f" "Ct1 = Ct2 = 0" \
        [dict get $ideal a_in] [dict get $ideal a_l1] [dict get $ideal a_l2]]
    set label [expr {[dict exists $r trim] ? "tt from the table, drawn sides" : "tt with Cpar, Ct1, Ct2, Cq"}]
    lappend lines [format "  %-34s %7.4f %7.4f %7.4f" $label \
        [dict get $actual a_in] [dict get $actual a_l1] [dict get $actual a_l2]]
    lappend lines ""

    lappend lines "switches (p half; the n half mirrors it)"
    lappend lines [format "  %-7s %-9s %-5s %-5s %6s %6s %5s" pos joins phase kind wn_um wp_um l_um]
    foreach {pos joins phase kind} $positions {
        set size [dict get $sizes $pos]
        lappend lines [format "  %-7s %-9s %-5s %-5s %6.2f %6.2f %5.2f" $pos $joins $phase $kind \
            [dict get $size wn] [dict get $size wp] [dict get $inputs l_um]]
    }
    set driver [dict get $r driver]
    lappend lines [format "  %-7s %-9s %-5s %-5s %6.2f %6.2f %5.2f" drv inverter all inv \
        [dict get $driver wn] [dict get $driver wp] [dict get $inputs l_um]]
    lappend lines [format "  driver edge %.2f ns on the heaviest net at ss" [dict get $r edge_ns]]
    lappend lines ""

    lappend lines [format "settling to %.1f %% (%.2f tau) at ss, worst of -40 C and 125 C" \
        [expr {[dict get $inputs settle.error] * 100}] [expr {log(1.0 / [dict get $inputs settle.error])}]]
    lappend lines [format "  %-6s %-5s %8s %8s %7s %9s  %s" branch phase r_kohm c_ff tau_ns settle_ns worst]
    dict for {name branch} [dict get $r branches] {
        lappend lines [format "  %-6s %-5s %8.2f %8.1f %7.2f %9.1f  %s" $name [dict get $branch phase] \
            [expr {[dict get $branch r_ohm] / 1e3}] [dict get $branch c_ff] [dict get $branch tau_ns] \
            [settleNs [dict get $branch tau_ns] [dict get $inputs settle.error]] [dict get $branch condition]]
    }
    lappend lines [format "  in and l1 include %.0f kOhm of sources, since each source feeds both halves" \
        [expr {4.0 * [dict get $inputs rsource_ohm] / 1e3}]]
    set sum1 [dict get $r branches sum1]
    lappend lines [format "  cf1 summing branch tau %.2f ns; ph1 and ph1d gates at a tenth: %.1f ns, %.2f %% left at %.0f ns" \
        [dict get $sum1 tau_ns] [dict get $r fault_tau_ns] [expr {[dict get $r fault_error] * 100}] \
        [dict get $inputs settle.limit_ns]]
    lappend lines ""

    set isle [dict get $r island]
    lappend lines "island per half at tt"
    if {[dict exists $r trim]} {
        lappend lines [format "  Cpar by hand %.1f fF, from the table (y less Cq) %.1f fF" \
            [dict get $r cpar_hand] [dict get $isle cpar]]
    }
    set handTerms [expr {[dict exists $r trim] ? " by hand" : ""}]
    lappend lines [format "  Cpar %.1f fF, Ct1 %.1f fF and Ct2 %.1f fF%s, Cq %.1f fF" \
        [dict get $isle cpar] [dict get $isle ct1] [dict get $isle ct2] $handTerms [dict get $inputs cq_ff]]
    if {[dict exists $r trim]} {
        lappend lines [format "  over the corners: Cpar %.1f to %.1f fF, x_in %.1f to %.1f fF, x_l1 %.1f to %.1f fF in place of Ct1 and Ct2" \
            {*}[dict get $r ranges cpar] {*}[dict get $r ranges ct1] {*}[dict get $r ranges ct2]]
    } else {
        lappend lines [format "  over the corners: Cpar %.1f to %.1f fF, Ct1 %.1f to %.1f fF, Ct2 %.1f to %.1f fF" \
            {*}[dict get $r ranges cpar] {*}[dict get $r ranges ct1] {*}[dict get $r ranges ct2]]
    }
    lappend lines [format "  wiring sump %.0f fF, t1p %.0f fF, t2p %.0f fF" \
        [dict get $inputs wire.sump_ff] [dict get $inputs wire.t1p_ff] [dict get $inputs wire.t2p_ff]]
    if {![dict exists $r trim]} {
        lappend lines [format "  drawn Cp = u - Cpar - Cq = %.1f fF, mim %.2f x %.2f um" \
            [dict get $r cp_ff] [dict get $r cp_side] [dict get $r cp_side]]
    }
    lappend lines ""

    if {[dict exists $r trim]} {
        set trim [dict get $r trim]
        lappend lines "ratio trim from the capacitance table"
        lappend lines [format "  x_in %.2f fF, x_l1 %.2f fF, x_l2 %.2f fF, y %.2f fF, plate wiring e %.3f %%" \
            [dict get $inputs table.x_in_ff] [dict get $inputs table.x_l1_ff] [dict get $inputs table.x_l2_ff] \
            [dict get $inputs table.y_ff] [expr {[dict get $inputs table.plate] * 100}]]
        lappend lines [format "  T' = 2 Cf1 (1 + e) + x_in = %.2f fF with Cf1 %.2f fF, %s units of %.2f fF" \
            [dict get $trim total] [dict get $trim cf1] [dict get $r units cf1] [dict get $trim unit]]
        foreach group {cf2 cf3} {
            lappend lines [format "  %s %.2f fF: %s x %.2f um, unit %+.2f %% off, drawn %.2f fF" $group \
                [dict get $trim $group] [dict get $r units $group] [dict get $trim ${group}_side] \
                [expr {[dict get $trim ${group}_off] * 100}] [dict get $trim ${group}_drawn]]
        }
        lappend lines [format "  cp %.2f fF: 1 x %.2f um, drawn %.2f fF" [dict get $trim cp] \
            [dict get $trim cp_side] [dict get $trim cp_drawn]]
        set predicted [dict get $trim predicted]
        lappend lines [format "  predicted with the drawn sides: a_in %.5f, a_l1 %.5f, a_l2 %.5f, T %.2f fF" \
            [dict get $predicted a_in] [dict get $predicted a_l1] [dict get $predicted a_l2] [dict get $predicted ctot]]
        lappend lines ""
    }

    lappend lines [format "coefficient spread, device corners by mim corners, against the %.0f %% window" \
        [expr {[dict get $inputs window] * 100}]]
    foreach name {a_in a_l1 a_l2} {
        set spread [dict get $r spread $name]
        lappend lines [format "  %-5s %.4f to %.4f, worst %.2f %%" $name \
            [dict get $spread low] [dict get $spread high] [expr {[dict get $spread figure] * 100}]]
    }
    lappend lines ""

    lappend lines "injection"
    lappend lines [format "  sampling edge: k_top %.2f fF/V, k_bottom %.2f fF/V, gain error %.3f %%" \
        [dict get $r k_top] [dict get $r k_bottom] [expr {[dict get $r injection figure] * 100}]]
    lappend lines [format "  ph1d edge at tt: %+.1f %% of the held value on the in and l1 paths, %+.1f %% on l2 (sump held by %.0f fF), after the read point" \
        [expr {[dict get $r ph1d_injection] * 100}] [expr {[dict get $r ph1d_injection_l2] * 100}] [dict get $r hold_ff]]
    lappend lines ""

    set noise [dict get $r noise]
    lappend lines "noise"
    lappend lines [format "  2kT/C with C = %.0f fF at %.0f C: %.0f uV rms; %.0f uV needs u = %.2f pF" \
        [dict get $r noise_cap_ff] [dict get $noise temp] [dict get $noise figure] \
        [dict get $inputs noise.limit_uv] [expr {[dict get $r noise_u_ff] / 1e3}]]
    lappend lines ""

    lappend lines [format "power at %s, %.1f V, %.1f MHz" [dict get $r power_condition] \
        [dict get $inputs power.vdd] [expr {[dict get $inputs power.f_hz] / 1e6}]]
    set nets [dict get $r nets]
    set text {}
    foreach net [lsort [dict keys $nets]] {
        lappend text [format "%s %.1f" $net [dict get $nets $net]]
    }
    lappend lines "  nets (fF): [join $text {, }]"
    lappend lines [format "  switched %.1f fF, %.2f uW (target %.0f fF, %.2f uW)" \
        [dict get $r switched_ff] [dict get $r power figure] [dict get $inputs power.target_ff] \
        [dict get $r power_target_uw]]
    lappend lines ""

    lappend lines [format "l2p to sump between the falls of ph1 and ph1d: gain %.3f" [dict get $r window_gain]]
    lappend lines [format "s1_sum on-resistance at tt, 3.3 V, 27 C, 1.65 V: %.0f ohm" [dict get $r s1_sum_ron]]
    lappend lines ""

    lappend lines "judgements"
    lappend lines [format "  %-10s %-28s %s" settling \
        [format "%.1f ns, max %.0f ns" [dict get $r settle figure] [dict get $inputs settle.ns]] \
        [dict get $r settle verdict]]
    lappend lines [format "  %-10s %-28s %s" floor \
        [format "%.2f um, min %.2f um" [dict get $r floor figure] [dict get $inputs floor_um]] \
        [dict get $r floor verdict]]
    lappend lines [format "  %-10s %-28s %s" injection \
        [format "%.3f %%, max %.1f %%" [expr {[dict get $r injection figure] * 100}] \
            [expr {[dict get $inputs injection.budget] * 100}]] \
        [dict get $r injection verdict]]
    lappend lines [format "  %-10s %-28s %s" power \
        [format "%.2f uW, max %.0f uW" [dict get $r power figure] [dict get $inputs power.limit_uw]] \
        [dict get $r power verdict]]
    set worst 0.0
    set verdict pass
    foreach name {a_in a_l1 a_l2} {
        set worst [expr {max($worst, [dict get $r spread $name figure])}]
        if {[dict get $r spread $name verdict] ne "pass"} {
            set verdict fail
        }
    }
    lappend lines [format "  %-10s %-28s %s" spread \
        [format "%.2f %%, max %.0f %%" [expr {$worst * 100}] [expr {[dict get $inputs window] * 100}]] $verdict]
    set worst [lindex [lsort -real -decreasing [lmap {name judged} [dict get $r mismatch] {dict get $judged figure}]] 0]
    lappend lines [format "  %-10s %-28s %s" mismatch \
        [format "%.3f %%, max %.1f %%" [expr {$worst * 100}] [expr {[dict get $inputs mismatch.limit] * 100}]] \
        [expr {$worst <= [dict get $inputs mismatch.limit] ? "pass" : "fail"}]]
    lappend lines [format "  %-10s %-28s %s" noise \
        [format "%.0f uV, max %.0f uV" [dict get $noise figure] [dict get $inputs noise.limit_uv]] \
        [dict get $noise verdict]]
    return [join $lines \n]
}

# params

proc ::sizing::paramsText {r} {
    variable positions
    set inputs [dict get $r inputs]
    set isle [dict get $r island]
    set values [list \
        u_ff [format %.2f [dict get $inputs u_ff]] \
        mim.w_um [format %.2f [dict get $r mim_side]] \
        mim.l_um [format %.2f [dict get $r mim_side]] \
        cf2.w_um [format %.2f [dict get $r sides cf2]] \
        cf2.l_um [format %.2f [dict get $r sides cf2]] \
        cf3.w_um [format %.2f [dict get $r sides cf3]] \
        cf3.l_um [format %.2f [dict get $r sides cf3]] \
        cf2.unit_ff [format %.2f [dict get $r unit_ff cf2]] \
        cf3.unit_ff [format %.2f [dict get $r unit_ff cf3]] \
        cf1.units [dict get $r units cf1] \
        cf2.units [dict get $r units cf2] \
        cf3.units [dict get $r units cf3] \
        cpar_ff [format %.2f [dict get $isle cpar]] \
        cpar_hand_ff [format %.2f [dict get $r cpar_hand]] \
        ct1_ff [format %.2f [dict get $isle ct1]] \
        ct2_ff [format %.2f [dict get $isle ct2]] \
        cq_ff [format %.2f [dict get $inputs cq_ff]] \
        cp_ff [format %.2f [dict get $r cp_ff]] \
        cp.w_um [format %.2f [dict get $r cp_side]] \
        cp.l_um [format %.2f [dict get $r cp_side]] \
        array.map [dict get $r map]]
    foreach {pos joins phase kind} $positions {
        set size [dict get $r sizes $pos]
        set wp 0
        if {[dict get $size wp] > 0} {
            set wp [format %.2f [dict get $size wp]]
        }
        lappend values $pos.wn [format %.2f [dict get $size wn]] $pos.wp $wp \
            $pos.l [format %.2f [dict get $inputs l_um]]
    }
    lappend values drv.wn [format %.2f [dict get $r driver wn]] \
        drv.wp [format %.2f [dict get $r driver wp]] \
        s1_sum.ron_tt_ohm [format %.0f [dict get $r s1_sum_ron]] \
        ph1d_injection [format %.4f [dict get $r ph1d_injection]] \
        ph1d_injection.l2 [format %.4f [dict get $r ph1d_injection_l2]]
    set text "# generated by sizing/sizing.tcl, do not edit\n"
    foreach {key value} $values {
        append text [list set param($key) $value]\n
    }
    return $text
}

# command line

proc ::sizing::main {arguments} {
    variable here
    set options [dict create -inputs [file join $here inputs.tcl] \
        -devices [file join $here devices.tcl] -params [file join $here params.tcl]]
    if {[llength $arguments] % 2} {
        error "usage: tclsh sizing.tcl ?-inputs FILE? ?-devices FILE? ?-params FILE?"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "unknown option $option; usage: tclsh sizing.tcl ?-inputs FILE? ?-devices FILE? ?-params FILE?"
        }
        dict set options $option $value
    }
    set inputs [readInputs [dict get $options -inputs]]
    set devices [readDevices [dict get $options -devices]]
    set r [run $inputs $devices]
    puts [report $r]
    set channel [open [dict get $options -params] w]
    puts -nonewline $channel [paramsText $r]
    close $channel
    return $r
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {::sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
    exit 0
}
