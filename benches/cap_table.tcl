namespace eval ::cap_table {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable islands {p {t1p t2p sump} n {t1n t2n sumn}}
    variable shown {t1p t2p sump t1n t2n sumn b3p b3n}
    variable summingGates {ph1d_on ph1d_off}
    variable samplingGates {ph2_on ph2_off ph2d_on ph2d_off}
    variable plates {
        in {t1p {p top} t1n {n top} b1p {p bottom} b1n {n bottom}}
        l1 {t2p {p top} t2n {n top} b2p {p bottom} b2n {n bottom}}
    }
    variable mimModel sky130_fd_pr__cap_mim_m3_1
    variable fetModels {sky130_fd_pr__nfet_g5v0d10v5 nfet sky130_fd_pr__pfet_g5v0d10v5 pfet}
    variable condition tt,3.3,27
    variable mimCorner nom
    variable paths {in l1 l2}
    variable window 0.005
    variable windowRange {0.85 1.0}
    variable inputTolerances {x_in_ff 0.5 x_l1_ff 0.5 x_l2_ff 0.5 y_ff 0.5 plate 0.0005}
    variable groups {
        cf1 {t1p b1p t1n b1n}
        cf2 {t2p b2p t2n b2n}
        cf3 {sump b3p sumn b3n}
        cp {sump vss sumn vss}
    }
}

source [file join $::cap_table::here onepoint.tcl]
source [file join $::cap_table::here coef.tcl]
source [file join $::cap_table::root sizing sizing.tcl]

# statements of a netlist
# a statement is its first line and the "+" lines that continue it, kept with the number of its first line.
proc ::cap_table::statements {text} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[llength $statements] && [regexp {^\s*\+} $line]} {
            lset statements end 1 "[lindex $statements end 1] [string range [string trimleft $line] 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }
    return $statements
}

proc ::cap_table::words {line} {
    regsub -all {\s*=\s*} $line = line
    regexp -all -inline {\S+} $line
}

proc ::cap_table::baseNet {node} {
    regsub {__.*$} [string tolower $node] {} base
    return $base
}

# values
# a value is a plain number or a number with a SPICE scale letter, in farads.
proc ::cap_table::farads {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set word [string tolower $word]
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum])[a-z]*$} $word -> number unit]
            && [::onepoint::isNumber $number]} {
        set value [expr {$number * [dict get $scales $unit]}]
    } else {
        set value $word
    }
    if {![::onepoint::isPositive $value]} {
        error "value \"$word\" is not a positive finite number"
    }
    return $value
}

proc ::cap_table::parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
            error "\"$word\" is not a parameter"
        }
        dict set values [string tolower $key] $value
    }
    return $values
}

proc ::cap_table::positiveParameter {values key} {
    if {![dict exists $values $key]} {
        error "no $key="
    }
    set value [dict get $values $key]
    if {![::onepoint::isPositive $value]} {
        error "$key=$value is not a positive finite number"
    }
    return $value
}

# one element of the summer
# returns {wire a b farads}, {mim top bottom w l}, {fet kind d g s b w l} or {}
proc ::cap_table::element {words} {
    variable mimModel
    variable fetModels
    set name [lindex $words 0]
    switch -glob -- [string tolower $name] {
        c* {
            if {[llength $words] != 4} {
                error "a capacitor takes two nodes and a value"
            }
            lassign $words name a b value
            return [list wire [baseNet $a] [baseNet $b] [farads $value]]
        }
        r* {
            if {[llength $words] != 4} {
                error "a resistor takes two nodes and a value"
            }
            lassign $words name a b
            if {[baseNet $a] ne [baseNet $b]} {
                error "a resistor joins [baseNet $a] and [baseNet $b]"
            }
            return {}
        }
        x* {
            set first [lsearch -glob $words *=*]
            if {$first < 0} {
                set first [llength $words]
            }
            set model [string tolower [lindex $words [expr {$first - 1}]]]
            set nodes [lmap node [lrange $words 1 [expr {$first - 2}]] {baseNet $node}]
            set values [parameters [lrange $words $first end]]
            if {$model eq $mimModel} {
                if {[llength $nodes] != 2} {
                    error "a MiM takes two nodes"
                }
                return [list mim {*}$nodes [positiveParameter $values w] [positiveParameter $values l]]
            }
            if {[dict exists $fetModels $model]} {
                if {[llength $nodes] != 4} {
                    error "a transistor takes four nodes"
                }
                return [list fet [dict get $fetModels $model] {*}$nodes [positiveParameter $values w] \
                    [positiveParameter $values l]]
            }
            error "unknown model \"$model\""
        }
        default {
            error "not a capacitor, resistor or known device"
        }
    }
}

# the summer's elements
proc ::cap_table::parse {text} {
    variable islands
    set elements {}
    set headers 0
    set inside 0
    set nets [dict create]
    foreach statement [statements $text] {
        lassign $statement number line
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] summer]} {
                incr headers
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[catch {element $words} found]} {
            error "line $number \"[string trim $line]\": $found"
        }
        if {$found eq ""} {
            continue
        }
        switch -- [lindex $found 0] {
            wire - mim {
                set ends [lrange $found 1 2]
            }
            fet {
                set ends [lrange $found 2 5]
            }
        }
        foreach net $ends {
            dict set nets $net 1
        }
        lappend elements $found
    }

    if {$headers == 0} {
        error "no .subckt summer"
    }
    if {$headers > 1} {
        error "summer is defined $headers times"
    }
    set missing {}
    foreach net [concat {*}[dict values $islands]] {
        if {![dict exists $nets $net]} {
            lappend missing $net
        }
    }
    if {[llength $missing]} {
        error "no island net [join $missing {, }]"
    }
    return $elements
}

proc ::cap_table::islandOf {net} {
    variable islands
    dict for {half nets} $islands {
        if {$net in $nets} {
            return $half
        }
    }
    return ""
}

# the channel of a summing switch is listed under its terminal that comes first in the island
proc ::cap_table::byIsland {island a b} {
    expr {[lsearch $island $a] - [lsearch $island $b]}
}

# device rows of a net: terms on in both phases, then terms in ph2, then channels
proc ::cap_table::byDevice {keys} {
    set order {term,1 term,2 channel,1}
    set decorated [lmap key $keys {
        lassign $key net type part phases
        list [lsearch $order $part,[lindex $phases 0]] $type $key
    }]
    lmap entry [lsort $decorated] {lindex $entry 2}
}

# capacitors from the elements
# each capacitor is {a b ff phases source note}, with b "fixed" for a device capacitance to a node
# that does not move. a summing switch puts its channel on the island in ph1 and its two terminals
# in ph2, as ::sizing::island takes it.
proc ::cap_table::capacitors {elements devices cqFf} {
    variable islands
    variable condition
    variable mimCorner
    variable summingGates
    set capacitors {}
    set fets [dict create]
    foreach element $elements {
        switch -- [lindex $element 0] {
            wire {
                lassign $element kind a b value
                lappend capacitors [list $a $b [expr {$value * 1e15}] {1 2} wiring ""]
            }
            mim {
                lassign $element kind top bottom width length
                set value [::sizing::mimCap $devices $mimCorner $width $length]
                lappend capacitors [list $top $bottom $value {1 2} mim [format "w %.2f l %.2f" $width $length]]
            }
            fet {
                lassign $element kind type drain gate source bulk width
                set halves [lmap net [list $drain $source] {islandOf $net}]
                set summing [expr {$gate in $summingGates && [lindex $halves 0] ne ""
                    && [lindex $halves 0] eq [lindex $halves 1]}]
                if {$summing} {
                    set island [dict get $islands [lindex $halves 0]]
                    set first [lindex [lsort -command [list ::cap_table::byIsland $island] [list $drain $source]] 0]
                    dict lappend fets [list $drain $type term {2}] $width
                    dict lappend fets [list $source $type term {2}] $width
                    dict lappend fets [list $first $type channel {1}] $width
                    continue
                }
                foreach net [list $drain $source] half $halves {
                    if {$half ne ""} {
                        dict lappend fets [list $net $type term {1 2}] $width
                    }
                }
            }
        }
    }

    foreach key [byDevice [dict keys $fets]] {
        set widths [dict get $fets $key]
        lassign $key net type part phases
        set perUm [dict get $devices $type,$condition,c${part}_ff_um]
        set width [::tcl::mathop::+ {*}$widths]
        lappend capacitors [list $net fixed [expr {$perUm * $width}] $phases "$type $part" \
            [format "W %.2f um x %g fF/um" $width $perUm]]
    }

    foreach net {sump sumn} {
        lappend capacitors [list $net vss $cqFf {1 2} quantizer "param cq_ff"]
    }
    return $capacitors
}

# injection of the sampling switches
# each is {path net gate type slope half plate note}. a switch that opens on a plate of cf1 or cf2 leaves
# k = 0.5 L W Cgate per volt of the plate on it, as ::sizing::slope takes it, and the charge left on a
# bottom plate reappears with its sign turned on the top plate once the bottom plate floats.
proc ::cap_table::injections {elements devices} {
    variable plates
    variable samplingGates
    variable condition
    set areas [dict create]
    foreach element $elements {
        if {[lindex $element 0] ne "fet"} {
            continue
        }
        lassign $element kind type drain gate source bulk width length
        if {$gate ni $samplingGates} {
            continue
        }
        foreach net [list $drain $source] {
            dict for {path nets} $plates {
                if {[dict exists $nets $net]} {
                    set key [list $path $net $gate $type]
                    if {![dict exists $areas $key]} {
                        dict set areas $key 0.0
                    }
                    dict set areas $key [expr {[dict get $areas $key] + $width * $length}]
                }
            }
        }
    }

    set injections {}
    dict for {path nets} $plates {
        dict for {net place} $nets {
            foreach key [lsort [dict keys $areas [list $path $net *]]] {
                lassign $key path net gate type
                set area [dict get $areas $key]
                set perUm2 [dict get $devices $type,$condition,cgate_ff_um2]
                lappend injections [list $path $net $gate $type [expr {0.5 * $area * $perUm2}] {*}$place \
                    [format "path %s, 0.5 x WL %.3f um2 x %g fF/um2" $path $area $perUm2]]
            }
        }
    }
    return $injections
}

# unit-input voltages relative to vcm
proc ::cap_table::voltages {phase path} {
    set inputs [dict create \
        in {inp 0.5 inn -0.5} \
        l1 {l1p 0.5 l1n -0.5} \
        l2 {l2p 0.5 l2n -0.5}]
    set sampled [dict create \
        in {t1p 0.5 t1n -0.5 b1p -0.5 b1n 0.5} \
        l1 {t2p 0.5 t2n -0.5 b2p -0.5 b2n 0.5} \
        l2 {}]
    set voltages [dict get $inputs $path]
    if {$phase == 2} {
        return [dict merge $voltages [dict get $sampled $path]]
    }
    if {$path eq "l2"} {
        dict set voltages b3p 0.5
        dict set voltages b3n -0.5
    }
    return $voltages
}

proc ::cap_table::voltage {voltages net} {
    if {[dict exists $voltages $net]} {
        return [dict get $voltages $net]
    }
    return 0.0
}

# the two islands in ph1
# matrix holds the ph1 capacitance of each island to everything outside it, and the part of it
# that runs to the other island.
proc ::cap_table::matrix {capacitors} {
    set totals [dict create p 0.0 n 0.0]
    set between 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b value phases
        if {1 ni $phases} {
            continue
        }
        set first [islandOf $a]
        set second [islandOf $b]
        if {$first eq $second} {
            continue
        }
        foreach half [list $first $second] {
            if {$half ne ""} {
                dict set totals $half [expr {[dict get $totals $half] + $value}]
            }
        }
        if {$first ne "" && $second ne ""} {
            set between [expr {$between + $value}]
        }
    }
    dict create p [dict get $totals p] n [dict get $totals n] between $between
}

# right-hand side of each island's balance: its charge at the end of ph2, plus the ph1 charge drawn
# by nodes outside both islands, plus the charge that the sampling switches leave
proc ::cap_table::charges {capacitors path {injections {}}} {
    set before [voltages 2 $path]
    set after [voltages 1 $path]
    set charges [dict create p 0.0 n 0.0]
    foreach capacitor $capacitors {
        lassign $capacitor a b value phases
        foreach {x y} [list $a $b $b $a] {
            set half [islandOf $x]
            set other [islandOf $y]
            if {$half eq "" || $half eq $other} {
                continue
            }
            set charge 0.0
            if {2 in $phases} {
                set charge [expr {$value * ([voltage $before $x] - [voltage $before $y])}]
            }
            if {1 in $phases && $other eq ""} {
                set charge [expr {$charge + $value * [voltage $after $y]}]
            }
            dict set charges $half [expr {[dict get $charges $half] + $charge}]
        }
    }
    foreach injection $injections {
        lassign $injection where net gate type slope half plate
        if {$where ne $path} {
            continue
        }
        set charge [expr {$slope * [voltage $before $net]}]
        if {$plate eq "bottom"} {
            set charge [expr {-$charge}]
        }
        dict set charges $half [expr {[dict get $charges $half] + $charge}]
    }
    return $charges
}

proc ::cap_table::solve {matrix charges} {
    set pp [dict get $matrix p]
    set nn [dict get $matrix n]
    set pn [expr {-[dict get $matrix between]}]
    set determinant [expr {$pp * $nn - $pn * $pn}]
    if {!($determinant > 0)} {
        error "the islands hold no charge (determinant $determinant)"
    }
    set qp [dict get $charges p]
    set qn [dict get $charges n]
    set sp [expr {($qp * $nn - $pn * $qn) / $determinant}]
    set sn [expr {($pp * $qn - $pn * $qp) / $determinant}]
    list $sp $sn
}

proc ::cap_table::coefficients {capacitors {injections {}}} {
    variable paths
    set matrix [matrix $capacitors]
    set coefficients [dict create]
    foreach path $paths {
        lassign [solve $matrix [charges $capacitors $path $injections]] sp sn
        dict set coefficients $path [expr {$sp - $sn}]
    }
    return $coefficients
}

# table
proc ::cap_table::phaseText {phases} {
    expr {[llength $phases] == 2 ? "both" : "ph[lindex $phases 0]"}
}

proc ::cap_table::rows {capacitors} {
    variable shown
    set rows {}
    foreach net $shown {
        set sums [dict create]
        set notes [dict create]
        foreach capacitor $capacitors {
            lassign $capacitor a b value phases source note
            if {$source ni {wiring mim}} {
                continue
            }
            foreach {x y} [list $a $b $b $a] {
                if {$x eq $net && $y ne $net} {
                    set key [list $y $source]
                    if {![dict exists $sums $key]} {
                        dict set sums $key 0.0
                    }
                    dict set sums $key [expr {[dict get $sums $key] + $value}]
                    dict lappend notes $key $note
                }
            }
        }
        foreach key [lsort -index 0 [dict keys $sums]] {
            lassign $key other source
            set note ""
            set origin extracted
            if {$source eq "mim"} {
                set sizes [dict get $notes $key]
                if {[llength [lsort -unique $sizes]] == 1} {
                    set note "[llength $sizes] x [lindex $sizes 0]"
                } else {
                    set note "[llength $sizes] units"
                }
                set origin "extracted w, l, mim figures"
            }
            lappend rows [list $net $other $source [dict get $sums $key] both $origin $note]
        }
        foreach capacitor $capacitors {
            lassign $capacitor a b value phases source note
            if {$a eq $net && $source ni {wiring mim}} {
                lappend rows [list $net $b $source $value [phaseText $phases] hand $note]
            }
        }
    }
    return $rows
}

proc ::cap_table::injectionRows {injections} {
    lmap injection $injections {
        lassign $injection path net gate type slope half plate note
        list $net $gate "$type injection" $slope ph2 hand $note
    }
}

proc ::cap_table::table {rows} {
    set format "%-5s %-9s %-14s %10s  %-5s  %-28s %s"
    set lines [list [format $format net to part fF phase source note]]
    foreach row $rows {
        lassign $row net other source value phase origin note
        lappend lines [format $format $net $other $source [format %.3f $value] $phase $origin $note]
    }
    return [join $lines \n]
}

proc ::cap_table::summary {capacitors coefficients {injections {}}} {
    variable plates
    set matrix [matrix $capacitors]
    set lines {}
    foreach half {p n} {
        lappend lines [format "island %s in ph1: %.2f fF, of which %.2f fF to the other island" \
            $half [dict get $matrix $half] [dict get $matrix between]]
    }
    foreach path [dict keys $plates] {
        set total 0.0
        foreach injection $injections {
            if {[lindex $injection 0] eq $path} {
                set total [expr {$total + [lindex $injection 4]}]
            }
        }
        lappend lines [format "injection on path %s: k_top + k_bottom %.2f fF a half" $path [expr {$total / 2.0}]]
    }
    dict for {path value} $coefficients {
        lappend lines [format "a_%s = %.5f" $path $value]
    }
    return [join $lines \n]
}

# figures for the hand sizing
# every figure is in fF and the mean of the two halves. T is the island total that the difference of
# the halves sees, so a coefficient is its numerator over T.
proc ::cap_table::between {capacitors a b sources} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor x y value phases source
        if {$source in $sources && (($x eq $a && $y eq $b) || ($x eq $b && $y eq $a))} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc ::cap_table::decomposition {capacitors coefficients} {
    variable groups
    set matrix [matrix $capacitors]
    set total [expr {([dict get $matrix p] + [dict get $matrix n]) / 2.0 + [dict get $matrix between]}]
    set figures [dict create table_total_ff $total]
    foreach path {in l1 l2} {
        dict set figures table_n_${path}_ff [expr {[dict get $coefficients $path] * $total}]
    }

    set mims [dict create]
    set totals [dict create]
    foreach {group nets} $groups {
        lassign $nets topP bottomP topN bottomN
        foreach {top bottom} $nets {
            if {!([between $capacitors $top $bottom mim] > 0)} {
                error "no MiM of $group between $top and $bottom"
            }
        }
        set mim [expr {([between $capacitors $topP $bottomP mim] + [between $capacitors $topN $bottomN mim]) / 2.0}]
        set all [expr {([between $capacitors $topP $bottomP {mim wiring}]
            + [between $capacitors $topN $bottomN {mim wiring}]) / 2.0}]
        dict set mims $group $mim
        dict set totals $group $all
    }
    foreach group {cf1 cf2 cf3} {
        dict set figures table_g_${group}_ff [dict get $totals $group]
    }
    foreach group {cf1 cf2 cf3 cp} {
        dict set figures table_m_${group}_ff [dict get $mims $group]
    }
    set sum 0.0
    foreach group {cf1 cf2 cf3} {
        set fraction [expr {([dict get $totals $group] - [dict get $mims $group]) / [dict get $mims $group]}]
        dict set figures table_plate_$group $fraction
        set sum [expr {$sum + $fraction}]
    }
    set plate [expr {$sum / 3.0}]
    dict set figures table_plate $plate

    dict set figures table_x_in_ff [expr {[dict get $figures table_n_in_ff] - 2.0 * [dict get $totals cf1]}]
    dict set figures table_x_l1_ff [expr {[dict get $figures table_n_l1_ff] - 2.0 * [dict get $totals cf2]}]
    dict set figures table_x_l2_ff [expr {[dict get $figures table_n_l2_ff] - [dict get $totals cf3]}]
    dict set figures table_y_ff [expr {$total - [dict get $totals cf1] - [dict get $totals cf2]
        - [dict get $totals cf3] - [dict get $mims cp] * (1.0 + $plate)}]
    return $figures
}

proc ::cap_table::decompositionText {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %s" $name [format [expr {[string match *_ff $name] ? "%.3f" : "%.5f"}] $value]]
    }
    return [join $lines \n]
}

# comparison with the coef bench at tt
proc ::cap_table::coefRead {netlist params folder} {
    variable paths
    lassign [::coef::measure $netlist [::onepoint::header tt] $folder 1 $params] values faults
    if {[llength $faults]} {
        error "the coef bench failed: [join $faults {, }]"
    }
    set read [dict create]
    foreach path $paths {
        if {![dict exists $values a_$path]} {
            error "the coef bench read no a_$path"
        }
        dict set read $path [dict get $values a_$path]
    }
    dict set read window [dict get $values l2_window_gain]
    return $read
}

# l2 stepped in the decision window reaches the island through Cf3 while the
# bottom plates of Cf1 and Cf2 float; with those plates open the table gives
# an upper bound, and their own capacitance to fixed nets can only lower the
# gain, which the table does not list
proc ::cap_table::windowBound {figures} {
    set rest [expr {[dict get $figures table_total_ff] - [dict get $figures table_g_cf1_ff]
        - [dict get $figures table_g_cf2_ff]}]
    expr {[dict get $figures table_n_l2_ff] / $rest}
}

proc ::cap_table::judgeWindow {bound read} {
    variable windowRange
    lassign $windowRange low high
    if {![::onepoint::isPositive $read] || ![::onepoint::isPositive $bound]} {
        return [list "" fail]
    }
    set ratio [expr {double($read) / $bound}]
    list $ratio [expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}]
}

proc ::cap_table::windowText {bound read} {
    variable windowRange
    lassign [judgeWindow $bound $read] ratio outcome
    set verdict [expr {$outcome eq "pass" ? "PASS" : "FAIL"}]
    if {$ratio eq ""} {
        return "cap_table: window gain $read from the coef bench against the bound $bound, not a positive figure, FAIL"
    }
    format "cap_table: window gain %.5f from the coef bench, %.5f the open-plate bound from the table, ratio %.3f, limit %.2f to %.2f, %s" \
        $read $bound $ratio {*}$windowRange $verdict
}

proc ::cap_table::compare {table coef} {
    variable paths
    variable window
    set rows {}
    foreach path $paths {
        set value [dict get $table $path]
        set read [dict get $coef $path]
        if {![::onepoint::isPositive $value] || ![::onepoint::isPositive $read]} {
            lappend rows [dict create path $path table $value read $read off "" outcome fail]
            continue
        }
        set off [expr {double($value) / $read - 1.0}]
        lappend rows [dict create path $path table $value read $read off $off \
            outcome [expr {abs($off) <= $window ? "pass" : "fail"}]]
    }
    return $rows
}

proc ::cap_table::distance {row} {
    set off [dict get $row off]
    expr {$off eq "" ? Inf : abs($off)}
}

proc ::cap_table::worst {rows} {
    set found {}
    foreach row $rows {
        if {$found eq "" || [distance $row] > [distance $found]} {
            set found $row
        }
    }
    return $found
}

proc ::cap_table::compareTable {rows} {
    variable window
    set format "%-4s %-5s %10s %11s %9s %7s  %s"
    set lines [list [format $format path figure table "coef" deviation limit result]]
    foreach row $rows {
        set off [dict get $row off]
        lappend lines [format $format [dict get $row path] a_[dict get $row path] \
            [format %.5f [dict get $row table]] [format %.5f [dict get $row read]] \
            [expr {$off eq "" ? "-" : [format "%+.3f %%" [expr {$off * 100}]]}] \
            [format "%.1f %%" [expr {$window * 100}]] [dict get $row outcome]]
    }
    return [join $lines \n]
}

proc ::cap_table::closing {rows} {
    variable window
    set row [worst $rows]
    if {$row eq ""} {
        return "cap_table: no coefficients compared, FAIL"
    }
    set verdict PASS
    foreach other $rows {
        if {[dict get $other outcome] ne "pass"} {
            set verdict FAIL
        }
    }
    set path [dict get $row path]
    set off [dict get $row off]
    if {$off eq ""} {
        set how "not a positive coefficient"
    } else {
        set how [format "%+.3f %%, limit %.1f %%" [expr {$off * 100}] [expr {$window * 100}]]
    }
    format "cap_table: worst path %s, a_%s %.5f from the table and %.5f from the coef bench, %s, %s" \
        $path $path [dict get $row table] [dict get $row read] $how $verdict
}

# committed inputs of the ratio trim against this extraction
# the sizing input table.NAME is compared with the figure table_NAME, so
# that a trim made on an older layout is found
proc ::cap_table::staleRows {figures path} {
    variable inputTolerances
    if {![file isfile $path]} {
        error "no sizing inputs $path"
    }
    set child [interp create -safe]
    set status [catch {$child eval [::onepoint::readFile $path]} message]
    set rows {}
    if {!$status} {
        foreach {name tolerance} $inputTolerances {
            if {![$child eval [list info exists input(table.$name)]]} {
                set status 1
                set message "$path sets no input(table.$name)"
                break
            }
            set committed [$child eval [list set input(table.$name)]]
            if {![::onepoint::isNumber $committed]} {
                set status 1
                set message "input(table.$name) in $path is \"$committed\", not a number"
                break
            }
            set measured [dict get $figures table_$name]
            set off [expr {$measured - $committed}]
            lappend rows [dict create name $name committed $committed measured $measured off $off \
                tolerance $tolerance outcome [expr {abs($off) <= $tolerance ? "pass" : "fail"}]]
        }
    }
    interp delete $child
    if {$status} {
        error $message
    }
    return $rows
}

proc ::cap_table::staleText {rows} {
    set lines {}
    set failed {}
    foreach row $rows {
        lappend lines [format "input %-6s committed %10.5f measured %10.5f off %+.5f limit %g  %s" \
            [dict get $row name] [dict get $row committed] [dict get $row measured] [dict get $row off] \
            [dict get $row tolerance] [dict get $row outcome]]
        if {[dict get $row outcome] ne "pass"} {
            lappend failed [dict get $row name]
        }
    }
    if {[llength $failed]} {
        lappend lines "cap_table: sizing inputs [join $failed {, }] are not this extraction's, FAIL"
    } else {
        lappend lines "cap_table: sizing inputs are this extraction's, PASS"
    }
    join $lines \n
}

# whole run
proc ::cap_table::build {netlist params devices} {
    variable condition
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set cq [dict get [::onepoint::params $params cq_ff] cq_ff]
    set devices [::sizing::readDevices $devices]
    foreach type {nfet pfet} {
        foreach part {term channel} {
            if {![dict exists $devices $type,$condition,c${part}_ff_um]} {
                error "no device($type,$condition,c${part}_ff_um)"
            }
        }
    }
    foreach type {nfet pfet} {
        if {![dict exists $devices $type,$condition,cgate_ff_um2]} {
            error "no device($type,$condition,cgate_ff_um2)"
        }
    }
    if {[catch {parse [::onepoint::readFile $netlist]} message]} {
        error "$netlist: $message"
    }
    list [capacitors $message $devices $cq] [injections $message $devices]
}

proc ::cap_table::usage {} {
    puts stderr "usage: tclsh $::argv0 ?-netlist FILE? ?-params FILE? ?-devices FILE? ?-dir RUNDIR? ?-coef yes|no? ?-sizing yes|no? ?-inputs FILE?"
    exit 2
}

proc ::cap_table::main {arguments} {
    variable root
    set options [dict create \
        -netlist [file join $root build extracted summer.spice] \
        -params [file join $root sizing params.tcl] \
        -devices [file join $root sizing devices.tcl] \
        -dir [file join $root build cap_table] \
        -coef yes \
        -sizing no \
        -inputs ""]
    if {[llength $arguments] % 2} {
        usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            usage
        }
        dict set options $option $value
    }
    set compare [dict get $options -coef]
    set sizing [dict get $options -sizing]
    if {$compare ni {yes no} || $sizing ni {yes no}} {
        usage
    }

    # an exit status of 2 means nothing was judged
    if {[catch {
        lassign [build [dict get $options -netlist] [dict get $options -params] [dict get $options -devices]] \
            capacitors injections
        set coefficients [coefficients $capacitors $injections]
        set stale ""
        if {$sizing eq "yes"} {
            set figures [decomposition $capacitors $coefficients]
            if {[dict get $options -inputs] ne ""} {
                set stale [staleText [staleRows $figures [dict get $options -inputs]]]
            }
        }
    } message]} {
        puts "cap_table: FAIL cannot run: $message"
        exit 2
    }
    puts [table [concat [rows $capacitors] [injectionRows $injections]]]
    puts [summary $capacitors $coefficients $injections]
    if {$sizing eq "yes"} {
        puts [decompositionText $figures]
    }
    set fresh 1
    if {$stale ne ""} {
        puts $stale
        set fresh [string match *PASS $stale]
    }
    if {$compare eq "no"} {
        puts "cap_table: table only, coef bench not run"
        exit [expr {!$fresh}]
    }

    if {[catch {
        coefRead [dict get $options -netlist] [dict get $options -params] \
            [file join [dict get $options -dir] coef]
    } read]} {
        puts "cap_table: FAIL cannot run the coef bench: $read"
        exit 2
    }
    set rows [compare $coefficients $read]
    puts [compareTable $rows]
    set verdict [closing $rows]
    puts $verdict
    set windowed 1
    if {$sizing eq "yes"} {
        set window [windowText [windowBound $figures] [dict get $read window]]
        puts $window
        set windowed [string match *PASS $window]
    }
    exit [expr {[string match *PASS $verdict] && $fresh && $windowed ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::cap_table::main $::argv
}
