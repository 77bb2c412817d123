namespace eval ::first_look_corners {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

source [file join $::first_look_corners::here first_look.tcl]

# ideal rows of one corner, read back from the logs of its three paths
proc ::first_look_corners::readCorner {folder corner} {
    set runs [dict create]
    foreach path $::first_look::paths {
        dict set runs $path [::first_look::readPath [file join $folder $corner] $corner $path]
    }
    ::first_look::idealRows $runs $corner
}

# one entry per corner, with its ideal rows or the reason it was not judged
proc ::first_look_corners::collect {folder corners} {
    set entries {}
    foreach corner $corners {
        if {[catch {readCorner $folder $corner} message]} {
            lappend entries [dict create corner $corner problem $message]
        } else {
            lappend entries [dict create corner $corner rows $message]
        }
    }
    return $entries
}

proc ::first_look_corners::failed {entry} {
    if {[dict exists $entry problem]} {
        return "cannot run"
    }
    set names {}
    foreach row [dict get $entry rows] {
        if {[dict get $row outcome] ne "pass"} {
            lappend names a_[dict get $row path]
        }
    }
    join $names {, }
}

proc ::first_look_corners::table {entries} {
    set format "%-16s %18s %18s %18s %6s  %s"
    set lines [list [format $format corner a_in a_l1 a_l2 bar result]]
    foreach entry $entries {
        set corner [dict get $entry corner]
        if {[dict exists $entry problem]} {
            lappend lines [format "%-16s cannot run: %s" $corner [dict get $entry problem]]
            continue
        }
        set cells {}
        foreach row [dict get $entry rows] {
            lappend cells [format "%.4f (%+.2f %%)" [dict get $row value] [expr {[dict get $row measure] * 100}]]
        }
        set bar [format "%.1f %%" [expr {[dict get [lindex [dict get $entry rows] 0] bar] * 100}]]
        set failed [failed $entry]
        lappend lines [format $format $corner {*}$cells $bar [expr {$failed eq "" ? "pass" : "fail $failed"}]]
    }
    return [join $lines \n]
}

proc ::first_look_corners::closing {entries} {
    if {[llength $entries] == 0} {
        return "first_look_corners: FAIL no corners"
    }
    set failures {}
    foreach entry $entries {
        set failed [failed $entry]
        if {$failed ne ""} {
            lappend failures "[dict get $entry corner] ($failed)"
        }
    }
    if {[llength $failures]} {
        return "first_look_corners: FAIL [join $failures {, }]"
    }
    return "first_look_corners: PASS"
}

# command line
proc ::first_look_corners::main {arguments} {
    variable root
    set options [::onepoint::options $arguments [dict create \
        -dir [file join $root build first_look_corners] \
        -corners [dict keys $::onepoint::corners]]]
    set corners [dict get $options -corners]

    # an exit status of 2 means nothing was judged
    if {[catch {
        if {[llength $corners] == 0} {
            error "no corners"
        }
        foreach corner $corners {
            ::onepoint::corner $corner
        }
    } message]} {
        puts "first_look_corners: FAIL cannot run: $message"
        exit 2
    }

    set entries [collect [dict get $options -dir] $corners]
    puts [table $entries]
    set verdict [closing $entries]
    puts $verdict
    if {$verdict eq "first_look_corners: PASS"} {
        exit 0
    }
    foreach entry $entries {
        if {![dict exists $entry problem]} {
            exit 1
        }
    }
    exit 2
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::first_look_corners::main $::argv
}
