namespace eval ::first_look {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here first_look.spice]
    variable generator [file join $root models phasegen.spice]
    variable corner tt
    variable paths {in l1 l2}
    variable drive 0.5
    variable polarities {plus 1 minus -1}
    variable window 0.03
    variable low 0.5
    variable high 2.0
    variable ideal {in 1.0 l1 0.25 l2 0.25}
    variable nominalBar 0.005
    variable cornerBar 0.02
    variable earlyGates {ph1_on ph1d_on ph1d_off}
    variable lateGates {ph2_on ph2_off ph2d_on ph2d_off}
    variable keys {
        cf1.units cf2.units cf3.units u_ff cf2.unit_ff cf3.unit_ff cpar_hand_ff ct1_ff ct2_ff cq_ff cp_ff
        ph1d_injection ph1d_injection.l2
    }
}

source [file join $::first_look::here onepoint.tcl]

# figures of one run
proc ::first_look::pairs {} {
    variable earlyGates
    variable lateGates
    set names {}
    foreach first $earlyGates {
        foreach second $lateGates {
            lappend names overlap_${first}_${second}_ns
        }
    }
    return $names
}

proc ::first_look::figures {} {
    concat {sum_held_v sum_after_v gap_after_ns} [pairs]
}

# any sign is read, so that a wrong sum is judged rather than refused
proc ::first_look::readRun {log} {
    ::onepoint::readLog $log [figures] [figures]
}

# hand figures
proc ::first_look::hands {params} {
    variable keys
    set values [::onepoint::params $params $keys]
    set u [dict get $values u_ff]
    set cf1 [expr {[dict get $values cf1.units] * $u}]
    set cf2 [expr {[dict get $values cf2.units] * [dict get $values cf2.unit_ff]}]
    set cf3 [expr {[dict get $values cf3.units] * [dict get $values cf3.unit_ff]}]
    set total [expr {$cf1 + $cf2 + $cf3 + [dict get $values cp_ff] + [dict get $values cpar_hand_ff] + [dict get $values cq_ff]}]
    dict create \
        in [dict create coefficient [expr {(2.0 * $cf1 + [dict get $values ct1_ff]) / $total}] \
            injection [dict get $values ph1d_injection]] \
        l1 [dict create coefficient [expr {(2.0 * $cf2 + [dict get $values ct2_ff]) / $total}] \
            injection [dict get $values ph1d_injection]] \
        l2 [dict create coefficient [expr {$cf3 / $total}] \
            injection [dict get $values ph1d_injection.l2]] \
        cq_ff [dict get $values cq_ff]
}

# drive of one path
proc ::first_look::driveText {path cqFf {sign 1}} {
    variable paths
    variable drive
    set text ""
    foreach name $paths {
        set volts [expr {$name eq $path ? $sign * $drive : 0.0}]
        append text ".param vd_$name=$volts\n"
    }
    append text ".param cq=${cqFf}f\n"
    return $text
}

# each path runs at both polarities, and the halves of their difference and
# sum give the path's own reading and the offset, so that the offset stays
# out of the coefficients
proc ::first_look::combine {plus minus} {
    set run [dict create]
    foreach name {sum_held_v sum_after_v} {
        dict set run $name [expr {([dict get $plus $name] - [dict get $minus $name]) / 2.0}]
    }
    dict set run offset_v [expr {([dict get $plus sum_held_v] + [dict get $minus sum_held_v]) / 2.0}]
    dict set run gap_after_ns [expr {min([dict get $plus gap_after_ns], [dict get $minus gap_after_ns])}]
    foreach name [pairs] {
        dict set run $name [expr {max([dict get $plus $name], [dict get $minus $name])}]
    }
    return $run
}

proc ::first_look::measure {netlist params folder corner} {
    variable deck
    variable paths
    variable polarities
    variable generator
    set hands [hands $params]
    set models [::onepoint::header $corner]
    if {![file isfile $generator]} {
        error "no phase generator $generator"
    }
    set phases [::onepoint::readFile $generator]
    set runs [dict create]
    foreach path $paths {
        set both [dict create]
        foreach {polarity sign} $polarities {
            set files [dict create models.spice $models phasegen.spice $phases \
                drive.spice [driveText $path [dict get $hands cq_ff] $sign]]
            set figures [figures]
            dict set both $polarity [::onepoint::simulate $deck $netlist summer.spice \
                [file join $folder $path $polarity] "" $figures $figures $files]
        }
        dict set runs $path [combine [dict get $both plus] [dict get $both minus]]
    }
    return [list $hands $runs]
}

# one path read back from its run folders; each must hold the corner's own
# models and a complete log, so that a folder left from another corner or a
# run that stopped early is refused rather than judged
proc ::first_look::readPath {folder corner path} {
    variable polarities
    set header [::onepoint::header $corner]
    set both [dict create]
    foreach {polarity sign} $polarities {
        set run [file join $folder $path $polarity]
        set models [file join $run models.spice]
        set log [file join $run ngspice.log]
        if {![file isfile $models] || ![file isfile $log]} {
            error "$run holds no run"
        }
        if {[::onepoint::readFile $models] ne $header} {
            error "$run was run with other models than $corner"
        }
        if {[catch {readRun [::onepoint::readFile $log]} message]} {
            error "$log: $message"
        }
        dict set both $polarity $message
    }
    combine [dict get $both plus] [dict get $both minus]
}

# judging
proc ::first_look::judgeCoefficient {value hand} {
    variable window
    set off [expr {double($value) / $hand - 1.0}]
    list $off [expr {abs($off) <= $window ? "pass" : "fail"}]
}

proc ::first_look::judgeInjection {change hand} {
    variable low
    variable high
    set ratio [expr {double($change) / $hand}]
    list $ratio [expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}]
}

proc ::first_look::bar {corner} {
    variable nominalBar
    variable cornerBar
    ::onepoint::corner $corner
    expr {$corner eq "tt" ? $nominalBar : $cornerBar}
}

# a coefficient exactly on the bar passes; the 1e-12 absorbs the rounding of the division.
proc ::first_look::judgeIdeal {value ideal bar} {
    set off [expr {double($value) / $ideal - 1.0}]
    list $off [expr {abs($off) <= $bar + 1e-12 ? "pass" : "fail"}]
}

proc ::first_look::judgeOverlap {ns} {
    list $ns [expr {$ns > 0 ? "fail" : "pass"}]
}

# the longest overlap of one run and its pair
proc ::first_look::overlap {run} {
    variable earlyGates
    variable lateGates
    set worst [list 0.0 ""]
    foreach first $earlyGates {
        foreach second $lateGates {
            set ns [dict get $run overlap_${first}_${second}_ns]
            if {$ns > [lindex $worst 0]} {
                set worst [list $ns "$first $second"]
            }
        }
    }
    return $worst
}

proc ::first_look::rows {hands runs} {
    variable paths
    variable drive
    set rows {}
    foreach path $paths {
        set run [dict get $runs $path]
        set hand [dict get $hands $path]
        set held [dict get $run sum_held_v]
        set after [dict get $run sum_after_v]

        set coefficient [expr {$held / $drive}]
        lassign [judgeCoefficient $coefficient [dict get $hand coefficient]] off outcome
        lappend rows [dict create path $path kind coefficient figure a_$path \
            hand [dict get $hand coefficient] value $coefficient measure $off outcome $outcome]

        # a held sum of zero leaves no ratio to judge
        if {$held == 0} {
            set change 0.0
            lassign {"" fail} ratio outcome
        } else {
            set change [expr {($after - $held) / $held}]
            lassign [judgeInjection $change [dict get $hand injection]] ratio outcome
        }
        lappend rows [dict create path $path kind injection figure ph1d \
            hand [dict get $hand injection] value $change measure $ratio outcome $outcome]

        lassign [overlap $run] ns pair
        lassign [judgeOverlap $ns] ns outcome
        lappend rows [dict create path $path kind overlap figure overlap \
            hand 0.0 value $ns measure $pair outcome $outcome]
    }
    return $rows
}

# coefficients against the ideal ones
proc ::first_look::idealRows {runs corner} {
    variable paths
    variable drive
    variable ideal
    set bar [bar $corner]
    set rows {}
    foreach path $paths {
        if {![dict exists $runs $path sum_held_v]} {
            error "no held sum on $path"
        }
        set coefficient [expr {[dict get $runs $path sum_held_v] / $drive}]
        set target [dict get $ideal $path]
        lassign [judgeIdeal $coefficient $target $bar] off outcome
        lappend rows [dict create path $path kind ideal figure ideal hand $target value $coefficient \
            measure $off outcome $outcome bar $bar corner $corner]
    }
    return $rows
}

# how far a row lies from its hand figure
proc ::first_look::distance {row} {
    set measure [dict get $row measure]
    switch -- [dict get $row kind] {
        coefficient - ideal {
            return [expr {abs($measure)}]
        }
        injection {
            if {$measure eq "" || $measure <= 0} {
                return Inf
            }
            return [expr {max($measure, 1.0 / $measure)}]
        }
        overlap {
            return [dict get $row value]
        }
    }
}

proc ::first_look::worst {rows kind} {
    set found {}
    foreach row $rows {
        if {[dict get $row kind] ne $kind} {
            continue
        }
        if {$found eq "" || [distance $row] > [distance $found]} {
            set found $row
        }
    }
    return $found
}

proc ::first_look::failure {row} {
    variable window
    variable low
    variable high
    set path [dict get $row path]
    switch -- [dict get $row kind] {
        coefficient {
            format "%s %.4f is %+.2f %% from %.4f, limit %.0f %%" [dict get $row figure] \
                [dict get $row value] [expr {[dict get $row measure] * 100}] [dict get $row hand] \
                [expr {$window * 100}]
        }
        injection {
            if {[dict get $row measure] eq ""} {
                return "ph1d on $path: no held sum"
            }
            format "ph1d on %s ratio %.2f outside %.2f to %.2f" $path [dict get $row measure] $low $high
        }
        overlap {
            format "overlap %s %.1f ns on %s" [dict get $row measure] [dict get $row value] $path
        }
        ideal {
            format "a_%s %.4f is %+.2f %% from the ideal %g, bar %.1f %% at %s" $path [dict get $row value] \
                [expr {[dict get $row measure] * 100}] [dict get $row hand] [expr {[dict get $row bar] * 100}] \
                [dict get $row corner]
        }
    }
}

# every coefficient past the ideal bar, the furthest first
proc ::first_look::idealFailures {rows} {
    set failed {}
    foreach row $rows {
        if {[dict get $row kind] eq "ideal" && [dict get $row outcome] ne "pass"} {
            lappend failed [list [distance $row] $row]
        }
    }
    lmap item [lsort -real -decreasing -index 0 $failed] {
        failure [lindex $item 1]
    }
}

# kinds lists the judgements that must be present; the bench adds ideal to the three hand ones.
proc ::first_look::closing {rows {kinds {coefficient injection overlap}}} {
    set failures {}
    foreach kind $kinds {
        set row [worst $rows $kind]
        if {$row eq ""} {
            return "first_look: FAIL no $kind figures"
        }
        if {$kind eq "ideal"} {
            lappend failures {*}[idealFailures $rows]
        } elseif {[dict get $row outcome] ne "pass"} {
            lappend failures [failure $row]
        }
    }
    if {[llength $failures]} {
        return "first_look: FAIL [join $failures {, }]"
    }
    return "first_look: PASS"
}

proc ::first_look::table {rows} {
    variable window
    variable low
    variable high
    set format "%-5s %-8s %9s %9s  %-16s %-13s %s"
    set lines [list [format $format path figure target bench compare limit result]]
    foreach row $rows {
        set measure [dict get $row measure]
        switch -- [dict get $row kind] {
            coefficient {
                set hand [format %.4f [dict get $row hand]]
                set value [format %.4f [dict get $row value]]
                set compare [format "%+.2f %%" [expr {$measure * 100}]]
                set limit [format "%.0f %%" [expr {$window * 100}]]
            }
            injection {
                set hand [format "%+.2f %%" [expr {[dict get $row hand] * 100}]]
                set value [format "%+.2f %%" [expr {[dict get $row value] * 100}]]
                set compare [expr {$measure eq "" ? "-" : [format "ratio %.2f" $measure]}]
                set limit [format "%.2f to %.2f" $low $high]
            }
            overlap {
                set hand "0 ns"
                set value [format "%.1f ns" [dict get $row value]]
                set compare [expr {$measure eq "" ? "-" : $measure}]
                set limit "0 ns"
            }
            ideal {
                set hand [format %.4f [dict get $row hand]]
                set value [format %.4f [dict get $row value]]
                set compare [format "%+.2f %%" [expr {$measure * 100}]]
                set limit [format "%.1f %%" [expr {[dict get $row bar] * 100}]]
            }
        }
        lappend lines [format $format [dict get $row path] [dict get $row figure] $hand $value \
            $compare $limit [dict get $row outcome]]
    }
    return [join $lines \n]
}

# command line
proc ::first_look::cornerLine {name} {
    set corner [::onepoint::corner $name]
    format "corner %s: %s devices, %s resistors, %s capacitors, %s V, %s C" $name [dict get $corner process] \
        [dict get $corner res] [dict get $corner cap] [dict get $corner vdd] [dict get $corner temp]
}

proc ::first_look::main {arguments} {
    variable root
    variable corner
    set options [::onepoint::options $arguments [dict create \
        -netlist [file join $root build spice summer.spice] \
        -params [file join $root sizing params.tcl] \
        -dir [file join $root build first_look] \
        -corner $corner \
        -ideal no]]
    set netlist [dict get $options -netlist]
    set name [dict get $options -corner]
    set ideal [dict get $options -ideal]
    set kinds {coefficient injection overlap}

    # an exit status of 2 means nothing was judged
    if {[catch {
        set heading [cornerLine $name]
        if {$ideal ni {yes no}} {
            error "-ideal takes yes or no, not \"$ideal\""
        }
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        lassign [measure $netlist [dict get $options -params] [dict get $options -dir] $name] hands runs
        set rows [rows $hands $runs]
        if {$ideal} {
            lappend rows {*}[idealRows $runs $name]
            set kinds {coefficient ideal injection overlap}
        }
    } message]} {
        puts "first_look: FAIL cannot run: $message"
        exit 2
    }

    puts $heading
    puts [table $rows]
    puts [format "offset at the read point: %+.3f mV (in), %+.3f mV (l1), %+.3f mV (l2)" \
        {*}[lmap path $::first_look::paths {expr {[dict get $runs $path offset_v] * 1e3}}]]
    set verdict [closing $rows $kinds]
    puts $verdict
    exit [expr {$verdict ne "first_look: PASS"}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::first_look::main $::argv
}
