namespace eval ::noise {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable opDeck [file join $here noise_op.spice]
    variable tranDeck [file join $here noise_tran.spice]
    variable boltzmann 1.380649e-23
    variable sourceOhm 1000.0
    variable islandNets {t1p t1n t2p t2n sump sumn}
    variable nodes {t1p t1n t2p t2n b1p b1n b2p b2n b3p b3n sump sumn inp inn l1p l1n l2p l2n}
    variable inputs {inp inn l1p l1n l2p l2n}
    variable switches {
        s1_in  ph2d {inp t1p}  {inn t1n}
        s1_bot ph2  {inn b1p}  {inp b1n}
        s2_in  ph2d {l1p t2p}  {l1n t2n}
        s2_bot ph2  {l1n b2p}  {l1p b2n}
        s3_cm  ph2  {b3p vcm}  {b3n vcm}
        rst    ph2  {sump vcm} {sumn vcm}
        s1_cm  ph1  {b1p vcm}  {b1n vcm}
        s2_cm  ph1  {b2p vcm}  {b2n vcm}
        s1_sum ph1d {t1p sump} {t1n sumn}
        s2_sum ph1d {t2p sump} {t2n sumn}
        s3_sum ph1d {l2p b3p}  {l2n b3n}
    }
    variable gates {
        nfet {ph1_on ph1 ph1d_on ph1d ph2_on ph2 ph2d_on ph2d}
        pfet {ph1d_off ph1d ph2_off ph2 ph2d_off ph2d}
    }
    variable states {
        ph2 {levels {ph1 0 ph1d 0 ph2 1 ph2d 1} probe {sump sumn} switch rst}
        ph1 {levels {ph1 1 ph1d 1 ph2 0 ph2d 0} probe {b1p b1n} switch s1_cm}
    }
    variable densityHz 10000
    variable readDelay 10
    variable grid 1
    variable edge 0.1
    # the slowest mode of the reduced network is about 13 ns (ss, 3.0 V), so its phases are cut to 40 ns
    # to keep a point near 12 s of one core; full runs the generator's own 170 ns phases
    variable timings {short {-width1 40 -width2 40 -period 140} full {}}
    variable defaults {-cycles 50 -step 0.1 -scale 1 -source trrandom -timing short}
    variable leastCycles 50
    variable spread 3.0
    variable handRange {0.8 1.25}
}

source [file join $::noise::here onepoint.tcl]
source [file join $::noise::here cap_table.tcl]
source [file join $::noise::root models phasegen.tcl]

# header
proc ::noise::temperature {header} {
    if {![regexp -line {^\s*\.temp\s+(\S+)\s*$} $header -> value] || ![::onepoint::isNumber $value]} {
        error "the header sets no temperature"
    }
    return $value
}

proc ::noise::seed {header} {
    if {![regexp -line {^\s*\.options?\s.*\mseed\s*=\s*(\d+)} $header -> value]} {
        error "the header sets no seed"
    }
    return $value
}

# the capacitor corner, from the resistor and capacitor models the header includes
proc ::noise::mimCorner {header} {
    set found [regexp -all -inline -line {^\s*\.include\s+\S*res_[a-z]+__cap_([a-z]+)\.spice} $header]
    set corners [lsort -unique [lmap {match cap} $found {set cap}]]
    if {[llength $corners] != 1} {
        error "the header includes no single capacitor corner"
    }
    set corner [lindex $corners 0]
    if {![dict exists {typical nom high high low low} $corner]} {
        error "unknown capacitor corner \"$corner\""
    }
    dict get {typical nom high high low low} $corner
}

# transistors of the summer, each {name model kind drain gate source bulk width length}, with the
# summer's ports and every node name as written
proc ::noise::transistors {text} {
    set found {}
    set ports {}
    set nets [dict create]
    set inside 0
    foreach statement [::cap_table::statements $text] {
        lassign $statement number line
        set words [::cap_table::words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] summer]
            if {$inside} {
                set ports [lmap net [lrange $words 2 end] {string tolower $net}]
                foreach net $ports {
                    dict set nets $net 1
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {[catch {::cap_table::element $words} element]} {
            error "line $number \"[string trim $line]\": $element"
        }
        set last [lsearch -glob $words *=*]
        if {$last < 0} {
            set last [llength $words]
        }
        foreach net [lrange $words 1 [expr {$last - 2}]] {
            dict set nets [string tolower $net] 1
        }
        if {[lindex $element 0] eq "fet"} {
            lappend found [list $first [string tolower [lindex $words [expr {$last - 1}]]] {*}[lrange $element 1 end]]
        }
    }
    list $found $ports $nets
}

# switch positions
proc ::noise::positions {} {
    variable switches
    set positions {}
    foreach {name phase p n} $switches {
        foreach half {p n} ends [list $p $n] {
            lappend positions [list $name $half $phase {*}$ends]
        }
    }
    return $positions
}

# the transistors of every switch position
# a transistor with both ends on the island, its plates, its inputs or vcm must belong to one position.
proc ::noise::switchDevices {transistors} {
    variable gates
    variable nodes
    set signal [concat $nodes vcm]
    set byEnds [dict create]
    foreach position [positions] {
        lassign $position name half phase a b
        dict set byEnds [list [lsort [list $a $b]] $phase] [list $name $half]
    }
    set devices [dict create]
    foreach transistor $transistors {
        lassign $transistor instance model kind drain gate source
        if {$drain ni $signal || $source ni $signal} {
            continue
        }
        if {![dict exists $gates $kind $gate]} {
            error "$instance joins $drain and $source with its gate on $gate, which drives no $kind switch"
        }
        set key [list [lsort [list $drain $source]] [dict get $gates $kind $gate]]
        if {![dict exists $byEnds $key]} {
            error "$instance joins $drain and $source in [lindex $key 1], where the summer has no switch"
        }
        dict lappend devices [dict get $byEnds $key] $transistor
    }
    foreach position [positions] {
        lassign $position name half phase a b
        if {![dict exists $devices [list $name $half]]} {
            error "no transistor for $name $half ($a to $b in $phase)"
        }
    }
    return $devices
}

# the transistors that conduct in a state, ph2 holding ph2 and ph2d and ph1 holding ph1 and ph1d
proc ::noise::conducting {state devices} {
    set found {}
    foreach position [positions] {
        lassign $position name half phase
        if {[string range $phase 0 2] eq $state} {
            lappend found {*}[dict get $devices [list $name $half]]
        }
    }
    return $found
}

# op and noise deck of one state
proc ::noise::vector {transistor} {
    lassign $transistor instance model
    return "@m.xdut.$instance.m$model\[gds\]"
}

proc ::noise::probeNode {net ports} {
    expr {$net in $ports ? $net : "xdut.$net"}
}

proc ::noise::stateText {state devices cqFf ports} {
    variable states
    variable densityHz
    set text ""
    dict for {phase level} [dict get $states $state levels] {
        append text ".param level_$phase=$level\n"
    }
    append text ".param cq=${cqFf}f\n\n.control\nop\n"
    set transistors [conducting $state $devices]
    foreach transistor $transistors {
        append text "let g_[lindex $transistor 0] = [vector $transistor]\n"
    }
    foreach name [stateFigures $state $devices] {
        append text "print $name\n"
    }
    lassign [dict get $states $state probe] plus minus
    append text "\n* the noise analysis refuses KLU, which the header selects\noption sparse\n"
    append text "noise v([probeNode $plus $ports], [probeNode $minus $ports]) vinp dec 1 $densityHz [expr {10 * $densityHz}]\n"
    append text "setplot noise1\nlet kit_density = onoise_spectrum\[0\]\nprint kit_density\n.endc\n"
    return $text
}

proc ::noise::stateFigures {state devices} {
    lmap transistor [conducting $state $devices] {string cat g_ [lindex $transistor 0]}
}

# the kit's reading may be nan, and is shown as read
proc ::noise::kitDensity {log} {
    set values [regexp -all -inline -line {^\s*kit_density\s*=\s*(\S+)\s*$} $log]
    if {[llength $values] != 2} {
        error "ngspice printed kit_density [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![::onepoint::isNumber $value] && ![string equal -nocase $value nan]} {
        error "ngspice printed kit_density = \"$value\", not a number"
    }
    return $value
}

# conductance of every switch position in S, the sum of its transistors'
proc ::noise::conductances {devices measured} {
    set values [dict create]
    dict for {key transistors} $devices {
        set sum 0.0
        foreach transistor $transistors {
            set sum [expr {$sum + [dict get $measured g_[lindex $transistor 0]]}]
        }
        dict set values $key $sum
    }
    return $values
}

# capacitances of the reduced network
# each capacitor of the table as it stands in ph1 is merged by its two nodes, with every net outside the
# network at 0. The table holds device capacitance on the island only, so the terminals of the switches
# on the plates and the inputs are added here.
proc ::noise::accumulate {name key value} {
    upvar 1 $name sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

proc ::noise::network {capacitors transistors devices} {
    variable nodes
    variable islandNets
    set merged [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b ff phases
        if {1 ni $phases} {
            continue
        }
        set ends [lmap net [list $a $b] {expr {$net in $nodes ? $net : 0}}]
        if {[lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        accumulate merged [lsort $ends] $ff
    }
    set condition $::cap_table::condition
    foreach transistor $transistors {
        lassign $transistor instance model kind drain gate source bulk width
        foreach net [list $drain $source] {
            if {$net in $nodes && $net ni $islandNets} {
                accumulate merged [list 0 $net] [expr {[dict get $devices $kind,$condition,cterm_ff_um] * $width}]
            }
        }
    }
    return $merged
}

# the island subcircuit
proc ::noise::sourceText {name plus minus ohm temperature step source} {
    variable boltzmann
    set sigma [expr {sqrt(2.0 * $boltzmann * ($temperature + 273.15) * $ohm / ($step * 1e-9))}]
    if {$source eq "trnoise"} {
        return "$name $plus $minus dc 0 trnoise([format %.6g $sigma] ${step}n 0 0)"
    }
    return "$name $plus $minus dc 0 trrandom(2 ${step}n 0 [format %.6g $sigma] 0)"
}

proc ::noise::node {net} {
    expr {$net eq "vcm" ? 0 : $net}
}

proc ::noise::islandText {network resistances temperature step source} {
    variable inputs
    variable sourceOhm
    set lines [list ".subckt island ph1 ph1d ph2 ph2d" "" "* capacitances"]
    set k 0
    dict for {key ff} $network {
        lassign $key a b
        lappend lines [format "c%d %s %s %.6gf" [incr k] $a $b $ff]
    }
    lappend lines "" "* switches, each after its source"
    foreach position [positions] {
        lassign $position name half phase a b
        set ohm [dict get $resistances [list $name $half]]
        set middle ${name}_$half
        lappend lines [sourceText vn_$middle [node $a] $middle $ohm $temperature $step $source]
        lappend lines "s_$middle $middle [node $b] $phase 0 sw_$middle"
        lappend lines [format ".model sw_%s sw vt=0.5 vh=0 ron=%.6g roff=1e12" $middle $ohm]
    }
    lappend lines "" "* input sources"
    foreach net $inputs {
        lappend lines [sourceText vn_$net 0 ${net}_source $sourceOhm $temperature $step $source]
        lappend lines "r_$net ${net}_source $net [format %g $sourceOhm]"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# phases, seed and read settings
proc ::noise::driveText {edges seed cycles step} {
    variable readDelay
    variable grid
    variable edge
    set period [dict get $edges period]
    set lines [list ".option seed=$seed"]
    foreach phase {ph1 ph1d ph2 ph2d} {
        lassign [dict get $edges $phase] rise fall
        lappend lines [format "v%s %s 0 pulse(0 1 %gn %gn %gn %gn %gn)" $phase $phase $rise $edge $edge \
            [expr {$fall - $rise - $edge}] $period]
    }
    lappend lines "x1 ph1 ph1d ph2 ph2d island"
    set read [expr {[lindex [dict get $edges ph1] 1] + $readDelay}]
    lappend lines ".param grid=${grid}n" ".param stop=[expr {($cycles + 1) * $period}]n" ".param step=${step}n" \
        ".csparam period=${period}n" ".csparam read=${read}n" ".csparam grid=${grid}n"
    return "[join $lines \n]\n"
}

# equilibrium of the reduced network
# Every state of the phases is taken as settled. The nets that reach 0 through resistors take fresh
# kT/C noise, and a group of nets that floats keeps its charge, so the covariance of the node
# voltages passes from state to state by charge conservation alone.
proc ::noise::transpose {matrix} {
    set rows {}
    set count [llength [lindex $matrix 0]]
    for {set j 0} {$j < $count} {incr j} {
        lappend rows [lmap row $matrix {lindex $row $j}]
    }
    return $rows
}

proc ::noise::product {a b} {
    set columns [transpose $b]
    lmap row $a {
        lmap column $columns {
            set sum 0.0
            foreach x $row y $column {
                set sum [expr {$sum + $x * $y}]
            }
            set sum
        }
    }
}

proc ::noise::combine {a b scale} {
    lmap first $a second $b {
        lmap x $first y $second {expr {$x + $scale * $y}}
    }
}

proc ::noise::inverse {matrix} {
    set n [llength $matrix]
    set largest 0.0
    foreach row $matrix {
        foreach x $row {
            set largest [expr {max($largest, abs($x))}]
        }
    }
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set unit [lrepeat $n 0.0]
        lset unit $i 1.0
        lappend rows [concat [lindex $matrix $i] $unit]
    }
    for {set i 0} {$i < $n} {incr i} {
        set best $i
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            if {abs([lindex $rows $k $i]) > abs([lindex $rows $best $i])} {
                set best $k
            }
        }
        set pivot [lindex $rows $best $i]
        if {!(abs($pivot) > 1e-12 * $largest)} {
            error "the capacitance matrix is singular"
        }
        set swap [lindex $rows $i]
        lset rows $i [lmap x [lindex $rows $best] {expr {$x / $pivot}}]
        if {$best != $i} {
            lset rows $best $swap
        }
        for {set k 0} {$k < $n} {incr k} {
            set factor [lindex $rows $k $i]
            if {$k != $i && $factor != 0.0} {
                lset rows $k [lmap x [lindex $rows $k] y [lindex $rows $i] {expr {$x - $factor * $y}}]
            }
        }
    }
    lmap row $rows {lrange $row $n end}
}

# capacitance matrix in fF over the nodes of the network, 0 left out
proc ::noise::capacitanceMatrix {network names} {
    set n [llength $names]
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    dict for {key ff} $network {
        set ends [lmap net $key {lsearch -exact $names $net}]
        foreach i $ends j [lreverse $ends] {
            if {$i < 0} {
                continue
            }
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $ff}]
            if {$j >= 0} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $ff}]
            }
        }
    }
    return $matrix
}

# groups of nodes that no resistor joins to 0 while the phases in on conduct
proc ::noise::rootOf {parents net} {
    while {[dict get $parents $net] ne $net} {
        set net [dict get $parents $net]
    }
    return $net
}

proc ::noise::floating {names on} {
    variable inputs
    set parents [dict create 0 0]
    foreach net $names {
        dict set parents $net $net
    }
    set joins [lmap net $inputs {list $net 0}]
    foreach position [positions] {
        lassign $position name half phase a b
        if {$phase in $on} {
            lappend joins [list [node $a] [node $b]]
        }
    }
    foreach join $joins {
        lassign $join a b
        dict set parents [rootOf $parents $a] [rootOf $parents $b]
    }
    set ground [rootOf $parents 0]
    set groups [dict create]
    foreach net $names {
        set top [rootOf $parents $net]
        if {$top ne $ground} {
            dict lappend groups $top $net
        }
    }
    dict values $groups
}

# one settled state, in which carry moves the charge of every floating group and the rest is fresh noise
proc ::noise::settle {covariance capacitance inverse names on kT} {
    set groups [floating $names $on]
    set fresh [lmap row $inverse {lmap x $row {expr {$kT * $x}}}]
    if {![llength $groups]} {
        return $fresh
    }
    set select [lmap group $groups {
        lmap net $names {expr {$net in $group ? 1.0 : 0.0}}
    }]
    set spread [product [transpose $select] [inverse [product [product $select $capacitance] [transpose $select]]]]
    set carry [product [product $spread $select] $capacitance]
    set kept [product [product $carry $covariance] [transpose $carry]]
    combine $kept [combine $fresh [product $spread $select] [expr {-$kT}]] 1.0
}

# states of a period in order, each the phases that conduct from its edge on, and the one the read falls in
proc ::noise::sequence {edges} {
    variable readDelay
    set phases {ph1 ph1d ph2 ph2d}
    set times [lsort -real -unique [concat {*}[lmap phase $phases {dict get $edges $phase}]]]
    set read [expr {[lindex [dict get $edges ph1] 1] + $readDelay}]
    set states {}
    set readIndex -1
    foreach time $times {
        set on {}
        foreach phase $phases {
            lassign [dict get $edges $phase] rise fall
            if {$rise <= $time && $time < $fall} {
                lappend on $phase
            }
        }
        if {$time <= $read} {
            set readIndex [llength $states]
        }
        lappend states $on
    }
    list $states $readIndex
}

# variance in V^2 of the held sum and of each half at the read point
proc ::noise::equilibrium {network edges temperature {cycles 3}} {
    variable boltzmann
    variable nodes
    set names [lsort -unique [concat {*}[lmap key [dict keys $network] {lsearch -all -inline -not $key 0}]]]
    foreach net $nodes {
        if {$net ni $names} {
            error "the network has no capacitance on $net"
        }
    }
    set capacitance [capacitanceMatrix $network $names]
    set inverse [inverse $capacitance]
    set kT [expr {$boltzmann * ($temperature + 273.15) * 1e15}]
    lassign [sequence $edges] states readIndex
    set size [llength $names]
    set covariance [lrepeat $size [lrepeat $size 0.0]]
    for {set k 0} {$k < $cycles} {incr k} {
        set index 0
        foreach on $states {
            set covariance [settle $covariance $capacitance $inverse $names $on $kT]
            if {$index == $readIndex} {
                set held $covariance
            }
            incr index
        }
    }
    set p [lsearch -exact $names sump]
    set n [lsearch -exact $names sumn]
    dict create variance [expr {[lindex $held $p $p] + [lindex $held $n $n] - 2.0 * [lindex $held $p $n]}] \
        variance_p [lindex $held $p $p] variance_n [lindex $held $n $n]
}

# statistics of the reads
proc ::noise::statistics {measured cycles} {
    set count [dict get $measured reads_count]
    if {abs($count - $cycles) > 0.01} {
        error [format "the run read %g cycles, not %d" $count $cycles]
    }
    set n $cycles
    if {$n < 2} {
        error "$n read gives no variance"
    }
    set mean [expr {[dict get $measured total] / $n}]
    set variance [expr {([dict get $measured squares] - $n * $mean * $mean) / ($n - 1)}]
    if {!($variance > 0)} {
        error "the reads have no variance"
    }
    dict create count $n mean $mean variance $variance \
        variance_p [expr {[dict get $measured squares_p] / $n}] \
        variance_n [expr {[dict get $measured squares_n] / $n}]
}

# hand figure
# Cp is everything on the island that is not Cf1, Cf2 or Cf3 with their plate wiring, and the
# difference of the halves holds 2kT/Cp
proc ::noise::hand {capacitors injections temperature} {
    variable boltzmann
    set coefficients [::cap_table::coefficients $capacitors $injections]
    set figures [::cap_table::decomposition $capacitors $coefficients]
    set cp [expr {[dict get $figures table_total_ff] - [dict get $figures table_g_cf1_ff]
        - [dict get $figures table_g_cf2_ff] - [dict get $figures table_g_cf3_ff]}]
    if {!($cp > 0)} {
        error "the island holds no Cp ($cp fF)"
    }
    set gain [dict get $coefficients in]
    if {!($gain > 0)} {
        error "the table gives a_in $gain"
    }
    set variance [expr {2.0 * $boltzmann * ($temperature + 273.15) / ($cp * 1e-15)}]
    dict create cp_ff $cp a_in $gain vn_uv [expr {1e6 * sqrt($variance) / $gain}]
}

proc ::noise::figures {stats settled gain handFigures} {
    set rms [expr {1e6 * sqrt([dict get $stats variance]) / $gain}]
    set network [expr {1e6 * sqrt([dict get $settled variance]) / $gain}]
    set hand [dict get $handFigures vn_uv]
    dict create vn_in_uv $rms vn_network_uv $network vn_hand_uv $hand \
        run_to_network [expr {$rms / $network}] network_to_hand [expr {$network / $hand}] \
        vn_p_uv [expr {1e6 * sqrt([dict get $stats variance_p])}] \
        vn_n_uv [expr {1e6 * sqrt([dict get $stats variance_n])}] \
        cp_ff [dict get $handFigures cp_ff] a_in_table $gain reads [dict get $stats count]
}

# range of the run's rms over the settled figure that n reads reach with the given spread,
# from the Wilson-Hilferty form of the chi-square distribution
proc ::noise::runRange {count} {
    variable spread
    set k [expr {$count - 1}]
    set width [expr {$spread * sqrt(2.0 / (9.0 * $k))}]
    if {$width >= 1.0} {
        error "$count reads are too few for a range"
    }
    list [expr {sqrt((1.0 - $width) ** 3)}] [expr {sqrt((1.0 + $width) ** 3)}]
}

proc ::noise::faults {values} {
    variable handRange
    set faults {}
    lassign [runRange [dict get $values reads]] low high
    set ratio [dict get $values run_to_network]
    if {![::onepoint::isNumber $ratio] || $ratio < $low || $ratio > $high} {
        lappend faults [format "the run reads %s times the settled network, outside %.3f to %.3f for %d reads" \
            $ratio $low $high [dict get $values reads]]
    }
    lassign $handRange low high
    set ratio [dict get $values network_to_hand]
    if {![::onepoint::isNumber $ratio] || $ratio < $low || $ratio > $high} {
        lappend faults [format "the settled network reads %s times the hand 2kT/Cp, outside %.2f to %.2f" \
            $ratio $low $high]
    }
    return $faults
}

# the kit's reading against 4kT/g of the switch that holds the probe pair
proc ::noise::trapLine {state density conductances temperature} {
    variable states
    variable boltzmann
    set name [dict get $states $state switch]
    set ohm 0.0
    foreach half {p n} {
        set ohm [expr {$ohm + 1.0 / [dict get $conductances [list $name $half]]}]
    }
    set expected [expr {sqrt(4.0 * $boltzmann * ($temperature + 273.15) * $ohm)}]
    lassign [dict get $states $state probe] plus minus
    if {[::onepoint::isNumber $density]} {
        set power [format "%.3g" [expr {($density / $expected) ** 2}]]
    } else {
        set power $density
    }
    format "noise: kit .noise in %s reads %s V/rtHz at %s - %s, and 4kT/g of %s gives %.4g V/rtHz (power ratio %s)" \
        $state $density $plus $minus $name $expected $power
}

proc ::noise::switchTable {conductances} {
    set lines [list [format "%-7s %-4s %-5s %10s" switch half phase ohm]]
    foreach position [positions] {
        lassign $position name half phase
        lappend lines [format "%-7s %-4s %-5s %10.1f" $name $half $phase \
            [expr {1.0 / [dict get $conductances [list $name $half]]}]]
    }
    join $lines \n
}

proc ::noise::measure {netlist header folder settings {params ""} {devicesPath ""}} {
    variable root
    variable opDeck
    variable tranDeck
    variable states
    variable timings
    if {$params eq ""} {
        set params [file join $root sizing params.tcl]
    }
    if {$devicesPath eq ""} {
        set devicesPath [file join $root sizing devices.tcl]
    }
    set temperature [temperature $header]
    set seed [seed $header]
    set corner [mimCorner $header]
    set cq [dict get [::onepoint::params $params {cq_ff}] cq_ff]

    # capacitances from the netlist
    set saved $::cap_table::mimCorner
    set ::cap_table::mimCorner $corner
    try {
        lassign [::cap_table::build $netlist $params $devicesPath] capacitors injections
    } finally {
        set ::cap_table::mimCorner $saved
    }
    set text [::onepoint::readFile $netlist]
    lassign [transistors $text] transistors ports nets
    set devices [switchDevices $transistors]
    set handFigures [hand $capacitors $injections $temperature]
    set network [network $capacitors $transistors [::sizing::readDevices $devicesPath]]

    # switches held in each phase
    set runs {}
    foreach state [dict keys $states] {
        foreach net [dict get $states $state probe] {
            if {![dict exists $nets $net]} {
                error "the netlist has no node $net to probe"
            }
        }
        set files [dict create models.spice $header state.spice [stateText $state $devices $cq $ports]]
        lappend runs [list $opDeck $netlist summer.spice [file join $folder $state] "" \
            [stateFigures $state $devices] {} $files]
    }
    set measured [dict create]
    foreach values [::onepoint::simulateAll $runs] {
        set measured [dict merge $measured $values]
    }
    set conductances [conductances $devices $measured]
    set trap {}
    foreach state [dict keys $states] {
        set log [::onepoint::readFile [file join $folder $state ngspice.log]]
        lappend trap [trapLine $state [kitDensity $log] $conductances $temperature]
    }

    # the reduced network
    set resistances [dict map {key g} $conductances {expr {[dict get $settings scale] / $g}}]
    set edges [::phasegen::edges [::phasegen::settings [dict get $timings [dict get $settings timing]]]]
    set cycles [dict get $settings cycles]
    set step [dict get $settings step]
    set island [file join $folder island.spice]
    ::onepoint::writeFile $island [islandText $network $resistances $temperature $step [dict get $settings source]]
    set files [dict create models.spice "* the island holds no device of the kit\n" \
        drive.spice [driveText $edges $seed $cycles $step]]
    set read [::onepoint::simulate $tranDeck $island island.spice [file join $folder tran] "" \
        {reads_count total squares squares_p squares_n} {total} $files]
    set stats [statistics $read $cycles]
    set settled [equilibrium $network $edges $temperature]
    set values [figures $stats $settled [dict get $handFigures a_in] $handFigures]
    list $values [faults $values] $trap [switchTable $conductances]
}

proc ::noise::report {values faults trap} {
    set lines {}
    foreach name {vn_in_uv vn_network_uv vn_hand_uv run_to_network network_to_hand vn_p_uv vn_n_uv cp_ff a_in_table reads} {
        lappend lines [format "%s = %.6g" $name [dict get $values $name]]
    }
    lappend lines {*}$trap
    if {[llength $faults]} {
        lappend lines "noise: FAIL [join $faults {, }]"
    } else {
        lappend lines "noise: PASS"
    }
    join $lines \n
}

proc ::noise::settingsOf {options} {
    variable leastCycles
    variable timings
    set settings [dict create]
    set cycles [dict get $options -cycles]
    if {![string is integer -strict $cycles] || $cycles < $leastCycles} {
        error "-cycles takes a whole number of at least $leastCycles, not \"$cycles\""
    }
    dict set settings cycles $cycles
    foreach key {step scale} {
        set value [dict get $options -$key]
        if {![::onepoint::isPositive $value]} {
            error "-$key takes a positive number, not \"$value\""
        }
        dict set settings $key $value
    }
    set source [dict get $options -source]
    if {$source ni {trrandom trnoise}} {
        error "-source takes trrandom or trnoise, not \"$source\""
    }
    dict set settings source $source
    set timing [dict get $options -timing]
    if {$timing ni [dict keys $timings]} {
        error "-timing takes short or full, not \"$timing\""
    }
    dict set settings timing $timing
    return $settings
}

# under signoff the corner comes from its header and netlist; alone, from -corner and -netlist
proc ::noise::main {arguments} {
    variable root
    variable defaults
    global env
    set options [::onepoint::options $arguments [dict merge [dict create \
        -netlist [file join $root build extracted summer.spice] -corner tt \
        -dir [file join $root build noise]] $defaults]]
    if {[catch {
        set settings [settingsOf $options]
        lassign [::onepoint::benchInputs noise $arguments $options] header netlist folder
        lassign [measure $netlist $header $folder $settings] values faults trap table
        set text [report $values $faults $trap]
        ::onepoint::writeFile [file join $folder report.txt] "$text\n\n$table\n"
    } message]} {
        puts "noise: FAIL cannot run: $message"
        exit 2
    }
    puts $text
    exit [expr {[llength $faults] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::noise::main $::argv
}
