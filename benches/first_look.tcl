namespace eval ::first_look {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here first_look.spice]
    variable corner tt
    variable paths {in l1 l2}
    variable drive 0.5
    variable window 0.03
    variable low 0.5
    variable high 2.0
    variable earlyGates {ph1_on ph1d_on ph1d_off}
    variable lateGates {ph2_on ph2_off ph2d_on ph2d_off}
    variable keys {
        cf1.units cf2.units cf3.units u_ff cpar_hand_ff ct1_ff ct2_ff cq_ff cp_ff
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
    set cf2 [expr {[dict get $values cf2.units] * $u}]
    set cf3 [expr {[dict get $values cf3.units] * $u}]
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
proc ::first_look::driveText {path cqFf} {
    variable paths
    variable drive
    set text ""
    foreach name $paths {
        set volts [expr {$name eq $path ? $drive : 0.0}]
        append text ".param vd_$name=$volts\n"
    }
    append text ".param cq=${cqFf}f\n"
    return $text
}

proc ::first_look::measure {netlist params folder} {
    variable deck
    variable corner
    variable paths
    set hands [hands $params]
    set runs [dict create]
    foreach path $paths {
        set files [dict create drive.spice [driveText $path [dict get $hands cq_ff]]]
        set figures [figures]
        dict set runs $path [::onepoint::simulate $deck $netlist summer.spice [file join $folder $path] \
            $corner $figures $figures $files]
    }
    return [list $hands $runs]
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

# how far a row lies from its hand figure
proc ::first_look::distance {row} {
    set measure [dict get $row measure]
    switch -- [dict get $row kind] {
        coefficient {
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
    }
}

proc ::first_look::closing {rows} {
    set failures {}
    foreach kind {coefficient injection overlap} {
        set row [worst $rows $kind]
        if {$row eq ""} {
            return "first_look: FAIL no $kind figures"
        }
        if {[dict get $row outcome] ne "pass"} {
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
    set lines [list [format $format path figure hand bench compare limit result]]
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
        }
        lappend lines [format $format [dict get $row path] [dict get $row figure] $hand $value \
            $compare $limit [dict get $row outcome]]
    }
    return [join $lines \n]
}

# command line
proc ::first_look::main {arguments} {
    variable root
    set options [::onepoint::options $arguments [dict create \
        -netlist [file join $root build spice summer.spice] \
        -params [file join $root sizing params.tcl] \
        -dir [file join $root build first_look]]]
    set netlist [dict get $options -netlist]

    # an exit status of 2 means nothing was judged
    if {[catch {
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        lassign [measure $netlist [dict get $options -params] [dict get $options -dir]] hands runs
        set rows [rows $hands $runs]
    } message]} {
        puts "first_look: FAIL cannot run: $message"
        exit 2
    }

    puts [table $rows]
    set verdict [closing $rows]
    puts $verdict
    exit [expr {$verdict ne "first_look: PASS"}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::first_look::main $::argv
}
