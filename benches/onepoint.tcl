namespace eval ::onepoint {
    variable low 0.8
    variable high 1.25
    variable corners {
        tt              {process tt res nom  cap nom  vdd 3.3 temp 27}
        ss_high_3v0_m40 {process ss res high cap high vdd 3.0 temp -40}
        ss_high_3v0_125 {process ss res high cap high vdd 3.0 temp 125}
        ff_low_3v6_m40  {process ff res low  cap low  vdd 3.6 temp -40}
        ff_low_3v6_125  {process ff res low  cap low  vdd 3.6 temp 125}
        sf_3v0_125      {process sf res nom  cap nom  vdd 3.0 temp 125}
        fs_3v6_m40      {process fs res nom  cap nom  vdd 3.6 temp -40}
        ss_low_3v0_m40  {process ss res low  cap low  vdd 3.0 temp -40}
        ss_low_3v0_125  {process ss res low  cap low  vdd 3.0 temp 125}
        ss_low_3v6_m40  {process ss res low  cap low  vdd 3.6 temp -40}
        ss_low_3v6_125  {process ss res low  cap low  vdd 3.6 temp 125}
        ff_high_3v0_m40 {process ff res high cap high vdd 3.0 temp -40}
        ff_high_3v0_125 {process ff res high cap high vdd 3.0 temp 125}
        ff_high_3v6_m40 {process ff res high cap high vdd 3.6 temp -40}
        ff_high_3v6_125 {process ff res high cap high vdd 3.6 temp 125}
    }
}

proc ::onepoint::readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::onepoint::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::onepoint::isNumber {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # nan passes string is double but makes expr raise
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc ::onepoint::isPositive {value} {
    expr {[isNumber $value] && $value > 0}
}

# params
proc ::onepoint::params {path keys} {
    if {![file isfile $path]} {
        error "no params file $path"
    }
    set child [interp create -safe]
    set status [catch {$child eval [readFile $path]} message]
    set values [dict create]
    if {!$status} {
        foreach key $keys {
            if {[$child eval [list info exists param($key)]]} {
                dict set values $key [$child eval [list set param($key)]]
            }
        }
    }
    interp delete $child
    if {$status} {
        error "$path does not load: $message"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$path sets no param($key)"
        }
        set value [dict get $values $key]
        if {![isPositive $value]} {
            error "param($key) in $path is \"$value\", not a positive number"
        }
    }
    return $values
}

# figures from the log
proc ::onepoint::complaint {log} {
    if {[regexp -line -nocase {^.*\m(error|fatal)\M.*$} $log line]} {
        return [string trim $line]
    }
    return ""
}

# figures named in signed may be any finite number; the rest must be positive.
proc ::onepoint::readLog {log figures {signed {}}} {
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
        if {$name in $signed} {
            if {![isNumber $value]} {
                error "ngspice printed $name = \"$value\", not a number"
            }
        } elseif {![isPositive $value]} {
            error "ngspice printed $name = \"$value\", not a positive number"
        }
        dict set measured $name $value
    }
    return $measured
}

# named corners
proc ::onepoint::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner \"$name\", the corners are [join [dict keys $corners] {, }]"
    }
    dict get $corners $name
}

# the model sections of a named corner are included one by one, as the sign-off writes them,
# because sky130.lib.spice has no section that pairs ss or ff with high or low resistors and capacitors.
proc ::onepoint::header {name} {
    global env
    set corner [corner $name]
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set rescap [string map {nom typical} "res_${res}__cap_$cap"]

    set files [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice]
    foreach models {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$models.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice

    set text ""
    foreach param {MC_MM_SWITCH MC_PR_SWITCH} {
        append text ".param $param=0\n"
    }
    foreach param {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $param=1\n"
    }
    foreach file $files {
        set path [file join $combined $file]
        if {![file isfile $path]} {
            error "no model file $path for the corner $name"
        }
        append text ".include \"$path\"\n"
    }
    append text ".option seed=1 klu\n.temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
    return $text
}

# run a deck
# the deck includes models.spice and the netlist under includeName, both laid in the run folder,
# and any further includes that files holds as name and text. models.spice takes the library
# section corner, or with an empty corner it must come from files.
proc ::onepoint::simulate {deck netlist includeName folder corner figures {signed {}} {files {}}} {
    lindex [simulateAll [list [list $deck $netlist $includeName $folder $corner $figures $signed $files]]] 0
}

proc ::onepoint::prepare {deck netlist includeName folder corner files} {
    global env
    if {$corner eq ""} {
        if {![dict exists $files models.spice]} {
            error "no corner and no models.spice for the run"
        }
    } else {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
        if {![file isfile $library]} {
            error "no model library at $library"
        }
        dict set files models.spice ".lib \"$library\" $corner\n"
    }

    file mkdir $folder
    file delete [file join $folder ngspice.log]
    writeFile [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    file copy -force $netlist [file join $folder $includeName]
    file copy -force $deck [file join $folder deck.spice]
    dict for {name text} $files {
        writeFile [file join $folder $name] $text
    }
}

# several runs side by side, each a list of the arguments of simulate; each
# ngspice keeps one thread, and the figures come back in the order given
proc ::onepoint::simulateAll {runs} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    foreach run $runs {
        lassign $run deck netlist includeName folder corner figures signed files
        prepare $deck $netlist $includeName $folder $corner $files
    }

    # ngspice reads .spiceinit and the includes from the folder it starts in
    set channels {}
    set start [pwd]
    foreach run $runs {
        cd [lindex $run 3]
        set status [catch {open |[list ngspice -b deck.spice >& ngspice.log] w} channel]
        cd $start
        if {$status} {
            foreach open $channels {
                catch {close $open}
            }
            error "ngspice does not start: $channel"
        }
        lappend channels $channel
    }
    set outcomes {}
    foreach channel $channels {
        lappend outcomes [catch {close $channel} message] $message
    }

    set results {}
    foreach run $runs {status message} $outcomes {
        lassign $run deck netlist includeName folder corner figures signed files
        set log [file join $folder ngspice.log]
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
        lappend results [readLog $text $figures $signed]
    }
    return $results
}

# the header, netlist and run folder of a command bench: signoff's when it
# runs the bench, or the named corner and netlist when neither -netlist nor
# -corner is given outside it
proc ::onepoint::benchInputs {bench arguments options} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && ![dict exists $arguments -netlist] && ![dict exists $arguments -corner]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists env($name)] || ![file isfile $env($name)]} {
                error "$name names no file"
            }
        }
        return [list [readFile $env(SIGNOFF_HEADER)] $env(SIGNOFF_NETLIST) [file join $env(SIGNOFF_DIR) $bench] 1]
    }
    set netlist [dict get $options -netlist]
    set header [header [dict get $options -corner]]
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    list $header $netlist [dict get $options -dir] 0
}

# judging
# hands holds the hand figure of each judged figure; the other measured figures are only shown.
proc ::onepoint::judge {hands measured} {
    variable low
    variable high
    dict for {name hand} $hands {
        if {![dict exists $measured $name]} {
            error "no $name measured"
        }
    }
    set rows {}
    dict for {name value} $measured {
        if {![dict exists $hands $name]} {
            lappend rows [list $name "" $value "" shown]
            continue
        }
        set hand [dict get $hands $name]
        set ratio [expr {double($value) / $hand}]
        set outcome [expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}]
        lappend rows [list $name $hand $value $ratio $outcome]
    }
    return $rows
}

proc ::onepoint::closing {bench rows} {
    variable low
    variable high
    set judged 0
    set failures {}
    foreach row $rows {
        lassign $row name hand value ratio outcome
        if {$outcome eq "shown"} {
            continue
        }
        incr judged
        if {$outcome ne "pass"} {
            lappend failures [format "%s ratio %.3f outside %.2f to %.2f" $name $ratio $low $high]
        }
    }
    if {$judged == 0} {
        return "$bench: FAIL no figures"
    }
    if {[llength $failures]} {
        return "$bench: FAIL [join $failures {, }]"
    }
    return "$bench: PASS"
}

proc ::onepoint::table {rows} {
    set width 10
    foreach row $rows {
        set width [expr {max($width, [string length [lindex $row 0]])}]
    }
    set lines [list [format "%-*s %10s %10s %7s  %s" $width figure hand extracted ratio result]]
    foreach row $rows {
        lassign $row name hand value ratio outcome
        if {$outcome eq "shown"} {
            lappend lines [format "%-*s %10s %10.1f %7s  %s" $width $name - $value - "not judged"]
        } else {
            lappend lines [format "%-*s %10.1f %10.1f %7.3f  %s" $width $name $hand $value $ratio $outcome]
        }
    }
    return [join $lines \n]
}

# command line
proc ::onepoint::usage {{options {-netlist -params -dir}}} {
    set words {-netlist FILE -params FILE -dir RUNDIR -corner NAME -corners NAMES -ideal yes|no}
    set text [lmap option $options {
        string cat ? $option " " [expr {[dict exists $words $option] ? [dict get $words $option] : "VALUE"}] ?
    }]
    puts stderr "usage: tclsh $::argv0 [join $text]"
    exit 2
}

proc ::onepoint::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        usage [dict keys $defaults]
    }
    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            usage [dict keys $defaults]
        }
        dict set options $option $value
    }
    return $options
}

# measure is called with the netlist, params file and run folder, and returns the hand
# figures and the measured figures as two dicts.
proc ::onepoint::main {bench arguments defaults measure} {
    set options [options $arguments $defaults]
    set netlist [dict get $options -netlist]

    # an exit status of 2 means nothing was judged
    if {[catch {
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        lassign [{*}$measure $netlist [dict get $options -params] [dict get $options -dir]] hands measured
        set rows [judge $hands $measured]
    } message]} {
        puts "$bench: FAIL cannot run: $message"
        exit 2
    }

    puts [table $rows]
    set verdict [closing $bench $rows]
    puts $verdict
    exit [expr {$verdict ne "$bench: PASS"}]
}
