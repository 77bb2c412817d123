namespace eval ::ron_tg {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here ron_tg.spice]
    variable key s1_sum.ron_tt_ohm
    variable corner tt
    variable figures {ron_p_ohm ron_n_ohm}
    variable low 0.8
    variable high 1.25
}

proc ::ron_tg::readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::ron_tg::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::ron_tg::isPositive {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # nan passes string is double but makes expr raise
    if {[catch {expr {$value > 0 && $value < Inf}} positive]} {
        return 0
    }
    return $positive
}

# hand figure
proc ::ron_tg::handFigure {path} {
    variable key
    if {![file isfile $path]} {
        error "no params file $path"
    }
    set child [interp create -safe]
    set status [catch {$child eval [readFile $path]} message]
    if {!$status && [$child eval [list info exists param($key)]]} {
        set value [$child eval [list set param($key)]]
    }
    interp delete $child
    if {$status} {
        error "$path does not load: $message"
    }
    if {![info exists value]} {
        error "$path sets no param($key)"
    }
    if {![isPositive $value]} {
        error "param($key) in $path is \"$value\", not a positive number"
    }
    return $value
}

# figures from the log
proc ::ron_tg::complaint {log} {
    if {[regexp -line -nocase {^.*\m(error|fatal)\M.*$} $log line]} {
        return [string trim $line]
    }
    return ""
}

proc ::ron_tg::readLog {log} {
    variable figures
    set line [complaint $log]
    if {$line ne ""} {
        error "ngspice complained: $line"
    }
    set measured [dict create]
    foreach name $figures {
        set values [regexp -all -inline -line "^\\s*$name\\s*=(.*)\$" $log]
        set count [expr {[llength $values] / 2}]
        if {$count == 0} {
            error "ngspice printed no $name"
        }
        if {$count > 1} {
            error "ngspice printed $name $count times"
        }
        set value [string trim [lindex $values 1]]
        if {![isPositive $value]} {
            error "ngspice printed $name = \"$value\", not a positive number"
        }
        dict set measured $name $value
    }
    return $measured
}

# run the deck
proc ::ron_tg::simulate {netlist folder} {
    global env
    variable deck
    variable corner
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no model library at $library"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    file mkdir $folder
    set log [file join $folder ngspice.log]
    file delete $log
    writeFile [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    writeFile [file join $folder models.spice] ".lib \"$library\" $corner\n"
    file copy -force $netlist [file join $folder tg_pair_test.spice]
    file copy -force $deck [file join $folder deck.spice]

    # ngspice reads .spiceinit and the includes from the folder it starts in
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice > ngspice.log 2>@1} message]
    cd $start
    if {![file isfile $log]} {
        error "ngspice wrote no $log: [string trim $message]"
    }
    set text [readFile $log]
    if {$status} {
        set line [complaint $text]
        if {$line ne ""} {
            set message $line
        }
        error "ngspice failed in $folder: [string trim $message]"
    }
    return [readLog $text]
}

# judging
proc ::ron_tg::judge {hand measured} {
    variable low
    variable high
    set rows {}
    dict for {name value} $measured {
        set ratio [expr {double($value) / $hand}]
        set outcome [expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}]
        lappend rows [list $name $hand $value $ratio $outcome]
    }
    return $rows
}

proc ::ron_tg::closing {rows} {
    variable low
    variable high
    set failures {}
    foreach row $rows {
        lassign $row name hand value ratio outcome
        if {$outcome ne "pass"} {
            lappend failures [format "%s ratio %.3f outside %.2f to %.2f" $name $ratio $low $high]
        }
    }
    if {[llength $rows] == 0} {
        return "ron_tg: FAIL no figures"
    }
    if {[llength $failures]} {
        return "ron_tg: FAIL [join $failures {, }]"
    }
    return "ron_tg: PASS"
}

proc ::ron_tg::table {rows} {
    set lines [list [format "%-10s %10s %10s %7s  %s" figure hand extracted ratio result]]
    foreach row $rows {
        lassign $row name hand value ratio outcome
        lappend lines [format "%-10s %10.1f %10.1f %7.3f  %s" $name $hand $value $ratio $outcome]
    }
    return [join $lines \n]
}

# command line
proc ::ron_tg::usage {} {
    puts stderr "usage: tclsh [info script] ?-netlist FILE? ?-params FILE? ?-dir RUNDIR?"
    exit 2
}

proc ::ron_tg::main {arguments} {
    variable root
    set options [dict create \
        -netlist [file join $root build extracted tg_pair_test.spice] \
        -params [file join $root sizing params.tcl] \
        -dir [file join $root build ron_tg]]
    if {[llength $arguments] % 2} {
        usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            usage
        }
        dict set options $option $value
    }
    set netlist [dict get $options -netlist]

    # an exit status of 2 means nothing was judged
    if {[catch {
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        set hand [handFigure [dict get $options -params]]
        set measured [simulate $netlist [dict get $options -dir]]
    } message]} {
        puts "ron_tg: FAIL cannot run: $message"
        exit 2
    }

    set rows [judge $hand $measured]
    puts [table $rows]
    set verdict [closing $rows]
    puts $verdict
    exit [expr {$verdict ne "ron_tg: PASS"}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::ron_tg::main $::argv
}
