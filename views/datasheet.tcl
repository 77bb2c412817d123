package require csv

namespace eval ::datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tableColumns {Row Limit Worst Unit Where Least Greatest Status}
    variable valueColumns {row where value unit}
    variable coefficients {a_in gain_in a_l1 coef_l1 a_l2 coef_l2}
    variable width 78
}

source [file join $::datasheet::root benches onepoint.tcl]

proc ::datasheet::readFile {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc ::datasheet::writeFile {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# limits file
# only the subset of TOML that a limits file uses is read, and any other line
# is an error, so that a change of format stops the generator instead of
# dropping a row
proc ::datasheet::tomlValue {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^(true|false)\s*(?:#.*)?$} $text -> word]} {
        return [expr {$word eq "true"}]
    }
    if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)\s*(?:#.*)?$} $text -> number]} {
        set number [string map {_ ""} $number]
        if {[::onepoint::isNumber $number]} {
            return $number
        }
    }
    if {[regexp {^(\{[^#]*\}|\[[^#]*\])\s*(?:#.*)?$} $text -> raw]} {
        return $raw
    }
    error "$where: cannot read the value $text"
}

proc ::datasheet::readLimits {path} {
    set text [readFile $path "limits file"]
    set tables {}
    set current [dict create section "" keys [dict create]]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> section]
                || [regexp {^\s*\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> section]} {
            lappend tables $current
            set current [dict create section $section keys [dict create]]
            continue
        }
        if {[regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key value]} {
            if {[dict exists $current keys $key]} {
                error "$where: $key is set twice"
            }
            dict set current keys $key [tomlValue $value $where]
            continue
        }
        error "$where: cannot read the line \"[string trim $line]\""
    }
    lappend tables $current

    set corners {}
    set specs {}
    foreach table $tables {
        set keys [dict get $table keys]
        switch -- [dict get $table section] {
            corner {
                foreach key {name process} {
                    if {![dict exists $keys $key]} {
                        error "$path: a corner has no $key"
                    }
                }
                lappend corners $keys
            }
            spec {
                if {![dict exists $keys name]} {
                    error "$path: a spec row has no name"
                }
                set name [dict get $keys name]
                if {![dict exists $keys min] && ![dict exists $keys max]} {
                    error "$path: spec row $name has no limit"
                }
                foreach {key fallback} {about "" unit "" stretch 0} {
                    if {![dict exists $keys $key]} {
                        dict set keys $key $fallback
                    }
                }
                if {[dict get $keys about] eq ""} {
                    dict set keys about $name
                }
                lappend specs $keys
            }
        }
    }
    if {[llength $corners] == 0} {
        error "$path holds no corner"
    }
    if {[llength $specs] == 0} {
        error "$path holds no spec row"
    }
    set names {}
    foreach spec $specs {
        set name [dict get $spec name]
        if {$name in $names} {
            error "$path: spec row $name appears twice"
        }
        lappend names $name
    }
    dict create corners $corners specs $specs
}

# spec table
proc ::datasheet::cells {line} {
    set line [string trim $line]
    if {![regexp {^\|(.*)\|$} $line -> inner]} {
        return -code error "not a table line"
    }
    lmap cell [split $inner |] {string trim $cell}
}

proc ::datasheet::readTable {path} {
    variable tableColumns
    set lines [split [string trimright [readFile $path "spec table"]] \n]
    if {[llength $lines] < 2} {
        error "$path holds no table"
    }
    if {[catch {cells [lindex $lines 0]} header]} {
        error "$path:1: the first line is not a table header"
    }
    foreach column $tableColumns {
        set count [llength [lsearch -all -exact $header $column]]
        if {$count == 0} {
            error "$path has no column $column"
        }
        if {$count > 1} {
            error "$path has the column $column twice"
        }
    }
    if {[catch {cells [lindex $lines 1]} rule] || [llength $rule] != [llength $header]
            || [lsearch -not -regexp $rule {^:?-+:?$}] >= 0} {
        error "$path:2: no rule under the header"
    }

    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[catch {cells $line} values] || [llength $values] != [llength $header]} {
            error "$path:$number: cannot read the line \"$line\""
        }
        set row [dict create line $number]
        foreach column $header value $values {
            if {$column in $tableColumns} {
                dict set row $column $value
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no row"
    }
    return $rows
}

proc ::datasheet::readLimitText {text where} {
    set min ""
    set max ""
    if {[regexp {^at least (\S+), at most (\S+)$} $text -> min max]} {
    } elseif {[regexp {^at most (\S+)$} $text -> max]} {
    } elseif {[regexp {^at least (\S+)$} $text -> min]} {
    } else {
        error "$where: cannot read the limit \"$text\""
    }
    foreach value [list $min $max] {
        if {$value ne "" && ![::onepoint::isNumber $value]} {
            error "$where: cannot read the limit \"$text\""
        }
    }
    list $min $max
}

# each spec row with its table row, in the order of the specification
proc ::datasheet::matchTable {specs rows path} {
    set byAbout [dict create]
    foreach row $rows {
        set about [dict get $row Row]
        if {[dict exists $byAbout $about]} {
            error "$path:[dict get $row line]: the row \"$about\" appears twice"
        }
        dict set byAbout $about $row
    }

    set matched {}
    foreach spec $specs {
        set name [dict get $spec name]
        set about [dict get $spec about]
        if {![dict exists $byAbout $about]} {
            error "$path has no row for the spec row $name (\"$about\")"
        }
        set row [dict get $byAbout $about]
        dict unset byAbout $about
        set where "$path:[dict get $row line]"

        lassign [readLimitText [dict get $row Limit] $where] min max
        foreach {key value} [list min $min max $max] {
            set expected [expr {[dict exists $spec $key] ? [dict get $spec $key] : ""}]
            if {($value eq "") != ($expected eq "") || ($value ne "" && $value != $expected)} {
                error "$where: the limit \"[dict get $row Limit]\" is not that of the spec row $name"
            }
        }
        if {[dict get $row Unit] ne [dict get $spec unit]} {
            error "$where: the unit \"[dict get $row Unit]\" is not \"[dict get $spec unit]\" of the spec row $name"
        }

        set status [dict get $row Status]
        if {![regexp {^(met|missed|not measured)( \(stretch\))?$} $status -> outcome stretch]} {
            error "$where: cannot read the status \"$status\""
        }
        if {($stretch ne "") != [dict get $spec stretch]} {
            error "$where: the status \"$status\" does not say whether $name is a stretch row as the specification does"
        }

        set figures [list [dict get $row Worst] [dict get $row Least] [dict get $row Greatest]]
        if {$outcome eq "not measured"} {
            if {[join $figures ""] ne ""} {
                error "$where: $name is not measured but has figures"
            }
        } else {
            foreach figure $figures {
                if {![::onepoint::isNumber $figure]} {
                    error "$where: cannot read the figure \"$figure\" of $name"
                }
            }
        }
        lappend matched [dict merge $row [dict create name $name outcome $outcome stretch [dict get $spec stretch]]]
    }
    if {[dict size $byAbout]} {
        set row [lindex [dict values $byAbout] 0]
        error "$path:[dict get $row line]: the row \"[dict get $row Row]\" is not in the specification"
    }
    return $matched
}

# values
proc ::datasheet::readValues {path specs} {
    variable valueColumns
    set lines [split [string trimright [readFile $path "values file"]] \n]
    set header [csv::split [lindex $lines 0]]
    set index [dict create]
    foreach column $valueColumns {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            error "$path has no column $column"
        }
        dict set index $column $position
    }
    set names [lmap spec $specs {dict get $spec name}]

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $header]} {
            error "$path:$number: cannot read the line \"$line\""
        }
        set entry [dict create line $number]
        dict for {column position} $index {
            dict set entry $column [lindex $fields $position]
        }
        if {[dict get $entry row] ni $names} {
            error "$path:$number: the row [dict get $entry row] is not in the specification"
        }
        if {![::onepoint::isNumber [dict get $entry value]]} {
            error "$path:$number: cannot read the value \"[dict get $entry value]\""
        }
        lappend values $entry
    }
    if {[llength $values] == 0} {
        error "$path holds no value"
    }
    return $values
}

# points
# a point reads "CORNER temp=T vdd=V", with the keys in any order
proc ::datasheet::readPoint {text} {
    set words [split $text " "]
    if {[llength $words] < 2} {
        return ""
    }
    set point [dict create corner [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value] || [dict exists $point $key]} {
            return ""
        }
        dict set point $key $value
    }
    return $point
}

proc ::datasheet::placeText {text} {
    set point [readPoint $text]
    if {$point eq ""} {
        return $text
    }
    set parts [list [dict get $point corner]]
    if {[dict exists $point vdd]} {
        lappend parts "[dict get $point vdd] V"
    }
    if {[dict exists $point temp]} {
        lappend parts "[dict get $point temp] C"
    }
    dict for {key value} $point {
        if {$key ni {corner vdd temp}} {
            lappend parts $key=$value
        }
    }
    join $parts ", "
}

# the coefficients at every point of the grid that the corners, supplies and
# temperatures of the input path make, in the order of the input path's values
proc ::datasheet::coefficientPoints {values corners path} {
    variable coefficients
    set cornerNames [lmap corner $corners {dict get $corner name}]
    set found [dict create]
    set order {}
    set supplies {}
    set temperatures {}
    foreach {figure row} $coefficients {
        dict set found $figure [dict create]
        foreach entry $values {
            if {[dict get $entry row] ne $row} {
                continue
            }
            set where "$path:[dict get $entry line]"
            set point [readPoint [dict get $entry where]]
            if {$point eq "" || [lsort [dict keys $point]] ne {corner temp vdd}
                    || ![::onepoint::isNumber [dict get $point vdd]] || ![::onepoint::isNumber [dict get $point temp]]} {
                error "$where: cannot read the point \"[dict get $entry where]\" of $row"
            }
            if {[dict get $point corner] ni $cornerNames} {
                error "$where: the corner [dict get $point corner] is not in the specification"
            }
            set key [list [dict get $point corner] [dict get $point vdd] [dict get $point temp]]
            if {[dict exists $found $figure $key]} {
                error "$where: $row has a second value at \"[dict get $entry where]\""
            }
            dict set found $figure $key [dict get $entry value]
            if {$figure eq "a_in"} {
                lappend order $key
                if {[lindex $key 1] ni $supplies} {
                    lappend supplies [lindex $key 1]
                }
                if {[lindex $key 2] ni $temperatures} {
                    lappend temperatures [lindex $key 2]
                }
            }
        }
    }

    set grid {}
    foreach corner $cornerNames {
        foreach supply $supplies {
            foreach temperature $temperatures {
                lappend grid [list $corner $supply $temperature]
            }
        }
    }
    foreach {figure row} $coefficients {
        foreach key $grid {
            if {![dict exists $found $figure $key]} {
                lassign $key corner supply temperature
                error "$path has no value of $row at $corner temp=$temperature vdd=$supply"
            }
        }
        if {[dict size [dict get $found $figure]] != [llength $grid]} {
            error "$path has values of $row outside the grid of corners, supplies and temperatures"
        }
    }
    dict create points $order supplies $supplies temperatures $temperatures values $found
}

# text
proc ::datasheet::wrap {text} {
    variable width
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line eq ""} {
            set line $word
        } elseif {[string length $line] + 1 + [string length $word] <= $width} {
            append line " " $word
        } else {
            lappend lines $line
            set line $word
        }
    }
    lappend lines $line
    join $lines \n
}

proc ::datasheet::paragraphs {args} {
    join [lmap text $args {wrap $text}] \n\n
}

proc ::datasheet::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc ::datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    join $lines \n
}

# the outcome of a group of rows, such as "noise is missed"
proc ::datasheet::outcomes {rows} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [dict get $row outcome] [dict get $row name]
    }
    set parts {}
    foreach outcome {met missed {not measured}} {
        if {![dict exists $groups $outcome]} {
            continue
        }
        set names [dict get $groups $outcome]
        lappend parts "[series $names] [expr {[llength $names] > 1 ? "are" : "is"}] $outcome"
    }
    series $parts
}

proc ::datasheet::specText {matched run} {
    set binding {}
    set stretch {}
    foreach row $matched {
        if {[dict get $row stretch]} {
            lappend stretch $row
        } else {
            lappend binding $row
        }
    }

    set rows {}
    foreach row $matched {
        lappend rows [list [dict get $row name] [dict get $row Row] [dict get $row Limit] [dict get $row Worst] \
            [dict get $row Unit] [placeText [dict get $row Where]] [dict get $row Least] [dict get $row Greatest] \
            [dict get $row Status]]
    }

    set summary {}
    if {[llength $binding]} {
        if {[lsearch -not -exact [lmap row $binding {dict get $row outcome}] met] < 0} {
            lappend summary "Every binding row is met."
        } else {
            lappend summary "Of the binding rows, [outcomes $binding]."
        }
    }
    if {[llength $stretch]} {
        lappend summary "Of the stretch rows, [outcomes $stretch]. A stretch row is a goal beyond the\
            binding specification and gates nothing in the sign-off."
    }

    set notes [list [join $summary]]
    if {"noise" in [lmap row $matched {dict get $row name}]} {
        lappend notes "The noise row is the input-referred kT/C noise of one full cycle, about 2kT/Cp.\
            In the modulator it enters at the quantizer and is shaped by the NTF."
    }

    string cat [paragraphs "The figures are from the $run, on the netlist extracted from the layout with\
            its RC parasitics. Each row holds the worst figure with the point where it fell, and the least\
            and greatest figures over its points or samples. The status is that of the sign-off."] \
        \n\n [table {row description limit worst unit where least greatest status} $rows] \
        \n\n [paragraphs {*}$notes]
}

proc ::datasheet::cornerText {limits specs grid} {
    set rows {}
    foreach corner [dict get $limits corners] {
        set passives typical
        if {[dict exists $corner res] || [dict exists $corner cap]} {
            set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
            set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
            set passives [expr {$res eq $cap ? $res : "$res resistors, $cap capacitors"}]
        }
        lappend rows [list [dict get $corner name] [dict get $corner process] $passives]
    }
    set supplies [lmap supply [dict get $grid supplies] {string cat $supply " V"}]
    set temperatures [lmap temperature [dict get $grid temperatures] {string cat $temperature " C"}]

    set sampled [dict create]
    foreach spec $specs {
        if {[dict exists $spec samples]} {
            dict lappend sampled [dict get $spec samples] [dict get $spec name]
        }
    }
    set samples {}
    dict for {count names} $sampled {
        lappend samples "[series $names] over $count fixed-seed mismatch samples"
    }

    set text "The rows with corners are run at each corner at [series $supplies] and at\
        [series $temperatures], [llength [dict get $grid points]] points in all."
    if {[llength $samples]} {
        append text " The sign-off takes [series $samples] at the typical corner."
    }
    string cat [table {corner transistors "resistors and capacitors"} $rows] \n\n [paragraphs $text]
}

proc ::datasheet::coefficientText {grid run} {
    set rows {}
    foreach key [dict get $grid points] {
        lassign $key corner supply temperature
        set row [list "$corner, $supply V, $temperature C"]
        foreach figure {a_in a_l1 a_l2} {
            lappend row [dict get $grid values $figure $key]
        }
        lappend rows $row
    }
    string cat [paragraphs "The coefficients are those of the rows gain_in, coef_l1 and coef_l2 from\
            the $run. The dashed lines are the limits of the specification."] \
        \n\n "!\[a_in, a_l1 and a_l2 at every point, with the limits of the specification\](summer_coefficients.png)" \
        \n\n [table {point a_in a_l1 a_l2} $rows]
}

proc ::datasheet::markdown {limits matched grid run} {
    set ports {
        {vdd "left, metal1, from the driver row's n-well ring" supply}
        {vss "bottom, metal1, the switch row's p-tap ring" "ground and substrate tie"}
        {vcm "bottom, metal4" "common-mode reference (VDD/2)"}
        {"inp, inn" "bottom, metal4" "modulator input"}
        {"l1p, l1n" "bottom, metal4" "first integrator output"}
        {"l2p, l2n" "bottom, metal4" "second integrator output"}
        {"sump, sumn" "left and right, metal5" "summing node to the quantizer"}
        {"ph1, ph2, ph1d, ph2d" "bottom, metal4" "non-overlapping phases, buffered inside the block"}
    }
    set phases {
        {ph1 "0 ns" "170 ns"}
        {ph1d "0 ns" "195 ns"}
        {ph2 "205 ns" "375 ns"}
        {ph2d "205 ns" "390 ns"}
    }

    string cat "# Summer datasheet\n\n" \
        [paragraphs "The summer is the fully differential, passive summing node of a 3.3 V discrete-time\
            delta-sigma modulator on SKY130 (sky130A). It adds the modulator input and the outputs of the\
            two loop integrators by charge sharing on matched MiM capacitors (cap_mim_m3_1), without\
            attenuation. Thick-oxide nfet_g5v0d10v5 and pfet_g5v0d10v5 switches connect the capacitors,\
            and inverters inside the block buffer the four phases. The block contains no amplifier and is\
            clocked at 2.5 MHz." \
            "The differential sum is"] \
        "\n\n    Vsump - Vsumn = a_in (Vinp - Vinn) + a_l1 (Vl1p - Vl1n) + a_l2 (Vl2p - Vl2n)\n\n" \
        [paragraphs "with a_in = 1 and a_l1 = a_l2 = 0.25 by design."] \
        "\n\n!\[Layout of the summer, with the capacitor array at the top, the switch row below it and\
            the driver row at the lower left\](summer_layout.png)\n\n" \
        "## Ports\n\n" \
        [paragraphs "The ports of the subcircuit summer are, in order, vdd vss vcm inp inn l1p l1n l2p\
            l2n sump sumn ph1 ph2 ph1d ph2d. vdd, sump and sumn end on the left and right edges of the\
            block, and the other twelve ports end 0.13 um inside its bottom edge."] \
        "\n\n" [table {port "edge and layer" function} $ports] "\n\n" \
        "## Operation\n\n" \
        [paragraphs "In ph2 and ph2d the input and l1 are sampled bidirectionally. Each of their\
            capacitors takes one side of its input on the top plate and the other side on the bottom\
            plate, which doubles the stored signal, and sump and sumn are reset to vcm. In ph1 and ph1d the\
            bottom plates go to vcm and the top plates join the summing node, while the bottom plate of\
            the l2 capacitor moves from vcm to l2p (l2n in the n half). The charge of each half is shared\
            on its island, which joins sump or sumn with the top plates of that half." \
            "The fall of ph1 releases the bottom plates from vcm and freezes the sum while ph1d still\
            holds the island together. The quantizer must decide in the window between the fall of ph1\
            and the fall of ph1d. The benches read the sum as V(sump) - V(sumn) 10 ns after ph1 falls at\
            the switch gates."] \
        "\n\n### Settling of l2\n\n" \
        [paragraphs "l2p and l2n must settle before ph1 falls and hold until ph1d falls. The bottom\
            plate of the l2 capacitor stays on l2p and l2n until ph1d falls, while the other bottom plates\
            float, so a change of l2 in the decision window reaches the held sum with a gain of about 0.59\
            at tt."] \
        "\n\n## Clocking\n\n" \
        [paragraphs "The period is 400 ns (2.5 MHz). ph1d rises with ph1 and falls 25 ns after it, and\
            ph2d rises with ph2 and falls 15 ns after it."] \
        "\n\n" [table {phase rises falls} $phases] "\n\n" \
        [paragraphs "Neither ph1 nor ph1d may overlap ph2 or ph2d at the switch gates inside the block.\
            The 10 ns gaps from the fall of ph1d to the rise of ph2 and from the fall of ph2d to the next\
            rise of ph1 must exceed the skew of the phase drivers at ss, 3.0 V and -40 C, including the\
            extra inverter on the pfet side." \
            "Inside the block two inverters buffer each phase, and a third makes the complement for the\
            pfet gates of the transmission gates. The phases themselves come from outside the block. The\
            power row covers the drivers and switch gates from the vdd pin, and the power of the phase\
            generator is not included in it."] \
        "\n\n## Load\n\n" \
        [paragraphs "Each of sump and sumn carries Cq = 50 fF to vss, which stands for the quantizer's\
            input with its routing, and the figures below are measured with it. Cq is part of\
            the island that the drawn Cp completes, so a different load moves all three coefficients by\
            about the same factor. In the benches each input is driven through 1 kOhm, and vcm is an\
            ideal source at VDD/2."] \
        "\n\n## Corners\n\n" [cornerText $limits [dict get $limits specs] $grid] "\n\n" \
        "## Specification\n\n" [specText $matched $run] "\n\n" \
        "## Coefficients over the corners\n\n" [coefficientText $grid $run] "\n"
}

# coefficient plot
proc ::datasheet::isPng {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        return 0
    }
    set channel [open $path rb]
    set signature [read $channel 8]
    close $channel
    expr {$signature eq "\x89PNG\r\n\x1a\n"}
}

proc ::datasheet::plot {grid specs out gnuplot script} {
    variable coefficients
    if {[auto_execok $gnuplot] eq ""} {
        error "the plot tool $gnuplot is not on PATH"
    }
    if {![file isfile $script]} {
        error "no plot script $script"
    }

    set limits {}
    foreach {figure row} $coefficients {
        set spec [dict create]
        foreach candidate $specs {
            if {[dict get $candidate name] eq $row} {
                set spec $candidate
            }
        }
        foreach key {min max} {
            if {![dict exists $spec $key]} {
                error "the spec row $row has no $key to draw"
            }
            lappend limits [dict get $spec $key]
        }
    }

    set lines {}
    set index 0
    foreach key [dict get $grid points] {
        lassign $key corner supply temperature
        set line [list [incr index] "$corner, $supply V, $temperature C"]
        foreach figure {a_in a_l1 a_l2} {
            lappend line [dict get $grid values $figure $key]
        }
        lappend lines [join $line \t]
    }
    set data [file join $out summer_coefficients.dat]
    set picture [file join $out summer_coefficients.png]
    writeFile $data [join $lines \n]\n
    file delete $picture

    if {[catch {exec $gnuplot -c $script $data $picture {*}$limits 2>@1} message]} {
        error "$gnuplot failed: [string trim $message]"
    }
    if {![isPng $picture]} {
        error "$gnuplot wrote no picture $picture"
    }
    return $picture
}

# command line
proc ::datasheet::usage {} {
    puts stderr "usage: tclsh $::argv0 -run NAME ?-table FILE? ?-values FILE? ?-limits FILE? ?-out DIR?\
        ?-gnuplot COMMAND? ?-plot FILE?"
    exit 2
}

proc ::datasheet::options {arguments} {
    variable root
    variable here
    set spec [file join $root build signoff summer spec]
    set options [dict create -run "" -table [file join $spec table.md] -values [file join $spec values.csv] \
        -limits [file join $root signoff summer.limits.toml] -out [file join $root build datasheet] \
        -gnuplot gnuplot -plot [file join $here coefficients.gp]]
    if {[llength $arguments] % 2} {
        usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            usage
        }
        dict set options $option $value
    }
    set run [dict get $options -run]
    if {[string trim $run] eq "" || [string match *\n* $run]} {
        usage
    }
    return $options
}

proc ::datasheet::main {arguments} {
    set options [options $arguments]
    set out [dict get $options -out]
    set page [file join $out datasheet.md]
    if {[catch {
        foreach name {datasheet.md summer_coefficients.dat summer_coefficients.png} {
            file delete [file join $out $name]
        }
        set limits [readLimits [dict get $options -limits]]
        set specs [dict get $limits specs]
        set rows [readTable [dict get $options -table]]
        set matched [matchTable $specs $rows [dict get $options -table]]
        set values [readValues [dict get $options -values] $specs]
        set grid [coefficientPoints $values [dict get $limits corners] [dict get $options -values]]

        file mkdir $out
        set text [markdown $limits $matched $grid [dict get $options -run]]
        set picture [plot $grid $specs $out [dict get $options -gnuplot] [dict get $options -plot]]
        writeFile $page $text
    } message]} {
        puts stderr "datasheet: FAIL $message"
        exit 1
    }
    puts "datasheet: wrote $page and $picture"
}

::datasheet::main $argv
