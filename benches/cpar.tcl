namespace eval ::cpar {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here cpar.spice]
    variable corner tt
    variable model sky130_fd_pr__cap_mim_m3_1
    variable ports {vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d}
    variable plates {t1p t2p t1n t2n}
    variable halves {cpar_p_ff cpar_n_ff}
    variable differential {cdiff_p_ff cdiff_n_ff}
    variable islands {p {t1p t2p sump} n {t1n t2n sumn}}
    variable bottoms {p {b1p b2p b3p} n {b1n b2n b3n}}
    variable keys {u_ff cpar_hand_ff cq_ff}
    variable low 0.5
    variable high 2.0
}

source [file join $::cpar::here onepoint.tcl]

# statements of a netlist
# a statement is its first line and the "+" lines that continue it
proc ::cpar::statements {text} {
    set statements {}
    foreach line [split $text \n] {
        if {[llength $statements] && [regexp {^\s*\+} $line]} {
            set last [lindex $statements end]
            lset statements end [linsert $last end $line]
        } else {
            lappend statements [list $line]
        }
    }
    return $statements
}

proc ::cpar::words {statement} {
    set joined ""
    foreach line $statement {
        regsub {^\s*\+} $line "" line
        append joined " " $line
    }
    regsub -all {\s*=\s*} $joined = joined
    regexp -all -inline {\S+} $joined
}

# the model of a device is its last word before the first parameter
proc ::cpar::isMim {words} {
    variable model
    set first [lindex $words 0]
    if {$first eq "" || [string match {[.*]*} $first]} {
        return 0
    }
    set index [lsearch -glob $words *=*]
    if {$index < 0} {
        set index [llength $words]
    }
    string equal -nocase [lindex $words [expr {$index - 1}]] $model
}

# netlist without the mim units
# the copy lists the ports of summer in the order the deck connects them, whatever order Magic
# wrote, and adds the plates as ports so that the deck can probe them.
proc ::cpar::strip {text} {
    variable ports
    variable plates
    variable model
    set kept {}
    set dropped 0
    set headers 0
    set inside 0
    set nodes [dict create]
    foreach statement [statements $text] {
        set words [words $statement]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] summer]} {
            set found [string tolower [lrange $words 2 end]]
            if {[lsort $found] ne [lsort $ports]} {
                error "summer has the ports {$found}, the bench drives {$ports}"
            }
            lappend kept [join [concat .subckt summer $ports $plates]]
            incr headers
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        }

        if {[isMim $words]} {
            incr dropped
            continue
        }
        if {$inside} {
            foreach word [lrange $words 1 end] {
                dict set nodes [string tolower $word] 1
            }
        }
        lappend kept {*}$statement
    }

    if {$headers == 0} {
        error "no subckt summer"
    }
    if {$headers > 1} {
        error "summer is defined $headers times"
    }
    if {$dropped == 0} {
        error "no $model lines"
    }
    set named {}
    foreach plate $plates {
        if {[dict exists $nodes $plate]} {
            lappend named $plate
        }
    }
    dict create text [join $kept \n] dropped $dropped plates $named
}

# capacitance from an island to the bottom plates of its own half
# Magic puts the metal4 to metal3 overlap of every unit beside the MiM, so it
# carries the signal as the unit does and belongs to Cf, not to Cpar.
proc ::cpar::value {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set word [string tolower $word]
    if {[string is double -strict $word]} {
        return $word
    }
    if {[regexp {^([-+0-9.e]+)(f|p|n|u|m)[a-z]*$} $word -> number unit] && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales $unit]}]
    }
    error "capacitor value \"$word\" is not a number"
}

proc ::cpar::plateCoupling {text} {
    variable islands
    variable bottoms
    set coupling [dict create p 0.0 n 0.0]
    foreach statement [statements $text] {
        set words [words $statement]
        if {![string match -nocase c* [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        set ends [lmap node [lrange $words 1 2] {
            regsub {__.*$} [string tolower $node] {}
        }]
        foreach half {p n} {
            foreach island [dict get $islands $half] {
                foreach bottom [dict get $bottoms $half] {
                    if {[lsort $ends] eq [lsort [list $island $bottom]]} {
                        dict set coupling $half [expr {[dict get $coupling $half] + [value [lindex $words 3]] * 1e15}]
                    }
                }
            }
        }
    }
    return $coupling
}

# figures of one run
proc ::cpar::figures {plates} {
    variable halves
    variable differential
    concat $halves $differential [lmap plate $plates {string cat c $plate _ff}]
}

# hand figures
proc ::cpar::hands {params} {
    variable keys
    ::onepoint::params $params $keys
}

proc ::cpar::measure {netlist params folder} {
    variable deck
    variable corner
    set hands [hands $params]
    if {[catch {strip [::onepoint::readFile $netlist]} message]} {
        error "$netlist: $message"
    }
    set copy $message
    file mkdir $folder
    set stripped [file join $folder without_mim.spice]
    ::onepoint::writeFile $stripped [dict get $copy text]\n
    set figures [figures [dict get $copy plates]]
    set measured [::onepoint::simulate $deck $stripped summer.spice $folder $corner $figures]
    dict create hands $hands measured $measured dropped [dict get $copy dropped] plates [dict get $copy plates] \
        coupling [plateCoupling [dict get $copy text]]
}

# judging
# each half is judged against the hand Cpar; the plate figures are only shown.
proc ::cpar::judge {hands measured} {
    variable halves
    variable low
    variable high
    set hand [dict get $hands cpar_hand_ff]
    set rows {}
    foreach name $halves {
        if {![dict exists $measured $name]} {
            error "no $name measured"
        }
        set value [dict get $measured $name]
        set ratio [expr {double($value) / $hand}]
        set outcome [expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}]
        lappend rows [list $name $hand $value $ratio $outcome]
    }
    dict for {name value} $measured {
        if {$name ni $halves} {
            lappend rows [list $name "" $value "" shown]
        }
    }
    return $rows
}

# the trim draws Cp from the larger half, so that neither island ends above u.
# it takes the island as the differential sum sees it, less the part that
# runs to the half's own bottom plates.
proc ::cpar::trim {hands measured {coupling {p 0.0 n 0.0}}} {
    set best {}
    foreach half {p n} {
        set name cdiff_${half}_ff
        if {![dict exists $measured $name]} {
            set name cpar_${half}_ff
        }
        set cpar [expr {[dict get $measured $name] - [dict get $coupling $half]}]
        if {$best eq "" || $cpar > [lindex $best 1]} {
            set best [list $half $cpar [dict get $coupling $half]]
        }
    }
    lassign $best half cpar plates
    set cp [expr {[dict get $hands u_ff] - $cpar - [dict get $hands cq_ff]}]
    dict create half $half cpar $cpar cp $cp plates $plates
}

proc ::cpar::trimLine {hands trim} {
    format "cp_trim_ff = %.2f (u %.2f - Cpar %.2f of the %s half - Cq %.2f; %.2f fF to its own bottom plates left in Cf)" \
        [dict get $trim cp] [dict get $hands u_ff] [dict get $trim cpar] [dict get $trim half] \
        [dict get $hands cq_ff] [dict get $trim plates]
}

proc ::cpar::closing {rows trim} {
    variable low
    variable high
    set failures {}
    foreach row $rows {
        lassign $row name hand value ratio outcome
        if {$outcome eq "fail"} {
            lappend failures [format "%s ratio %.3f outside %.2f to %.2f" $name $ratio $low $high]
        }
    }
    if {[dict get $trim cp] <= 0} {
        lappend failures [format "Cpar of the %s half leaves Cp %.2f fF" [dict get $trim half] [dict get $trim cp]]
    }
    if {[llength $failures]} {
        return "cpar: FAIL [join $failures {, }]"
    }
    return "cpar: PASS"
}

# command line
proc ::cpar::main {arguments} {
    variable root
    variable plates
    set extracted [file join $root build extracted summer.spice]
    if {![file isfile $extracted]} {
        set extracted [file join $root build spice summer.spice]
    }
    set options [::onepoint::options $arguments [dict create \
        -netlist $extracted \
        -params [file join $root sizing params.tcl] \
        -dir [file join $root build cpar]]]
    set netlist [dict get $options -netlist]

    # an exit status of 2 means nothing was judged
    if {[catch {
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        set run [measure $netlist [dict get $options -params] [dict get $options -dir]]
        set hands [dict get $run hands]
        set rows [judge $hands [dict get $run measured]]
        set trim [trim $hands [dict get $run measured] [dict get $run coupling]]
    } message]} {
        puts "cpar: FAIL cannot run: $message"
        exit 2
    }

    puts "dropped [dict get $run dropped] mim lines from $netlist"
    set missing {}
    foreach plate $plates {
        if {$plate ni [dict get $run plates]} {
            lappend missing $plate
        }
    }
    if {[llength $missing]} {
        puts "plates not probed, the netlist names no [join $missing {, }]"
    }
    puts [::onepoint::table $rows]
    puts [trimLine $hands $trim]
    set verdict [closing $rows $trim]
    puts $verdict
    exit [expr {$verdict ne "cpar: PASS"}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::cpar::main $::argv
}
