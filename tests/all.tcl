set here [file dirname [file normalize [info script]]]

proc usage {} {
    puts stderr "usage: tclsh [info script] ?-dir DIR? ?-misses FILE? ?-file PATTERN? ?-lines N?"
    exit 1
}

proc fail {message} {
    puts stderr $message
    exit 1
}

# options
set options [dict create -dir $here -misses "" -file *.test -lines 20]
if {[llength $argv] % 2} {
    usage
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        usage
    }
    dict set options $option $value
}
set lines [dict get $options -lines]
if {![string is integer -strict $lines] || $lines < 0} {
    fail "-lines wants a count, not \"$lines\""
}

# known misses
proc readMisses {path} {
    set misses [dict create]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*\S)$} $line -> name reason]} {
            fail "$path:$number: \"$line\" has no reason"
        }
        if {[dict exists $misses $name]} {
            fail "$path:$number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

set missesPath [dict get $options -misses]
if {$missesPath eq ""} {
    set missesPath [file join $here misses]
    if {[file exists $missesPath]} {
        set misses [readMisses $missesPath]
    } else {
        set misses [dict create]
    }
} elseif {[file isfile $missesPath]} {
    set misses [readMisses $missesPath]
} else {
    fail "misses file $missesPath does not exist"
}

# suites
set directory [dict get $options -dir]
if {![file isdirectory $directory]} {
    fail "$directory is not a folder"
}
if {[string first / [dict get $options -file]] >= 0} {
    fail "-file takes a name pattern, not a path"
}
set suites [lsort [glob -nocomplain -types f -directory $directory -- [dict get $options -file]]]
if {[llength $suites] == 0} {
    fail "no suites matching [dict get $options -file] in $directory"
}

# run one suite
# stdin is empty so that a suite waiting on input ends instead of hanging the run.
proc runSuite {path} {
    set command [list [info nameofexecutable] $path << "" 2>@1]
    set channel [open |$command r]
    set output [read $channel]
    set problem ""
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set problem "exited with status [lindex $code 2]"
            }
            CHILDKILLED {
                set problem "killed by [lindex $code 2]"
            }
            default {
                set problem $message
            }
        }
    }
    return [list $output $problem]
}

# read one suite's output
# tcltest opens and closes each failure report with a "==== NAME ... FAILED" line.
proc readOutput {output} {
    set passed 0
    set failed 0
    set summaries 0
    set failures [dict create]
    set open ""
    foreach line [split $output \n] {
        if {[regexp {^.+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)\s*$} $line -> suitePassed suiteFailed]} {
            incr passed $suitePassed
            incr failed $suiteFailed
            incr summaries
            continue
        }
        if {$open ne ""} {
            dict lappend failures $open $line
            if {[regexp {^==== (\S+) FAILED$} $line -> name] && $name eq $open} {
                set open ""
            }
            continue
        }
        if {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            dict lappend failures $name $line
            set open $name
        }
    }
    return [dict create passed $passed failed $failed summaries $summaries failures $failures]
}

proc indent {lines} {
    foreach line $lines {
        puts "    $line"
    }
}

# run and report
set passed 0
set failed 0
set missed 0
set failures [dict create]

foreach path $suites {
    set suite [file tail $path]
    lassign [runSuite $path] output problem
    set result [readOutput $output]
    incr passed [dict get $result passed]
    set names [dict keys [dict get $result failures]]

    if {$problem eq "" && [dict get $result summaries] == 0} {
        set problem "printed no tcltest summary"
    } elseif {$problem eq "" && [dict get $result failed] > [llength $names]} {
        set problem "reported [dict get $result failed] failures but named [llength $names]"
    }
    puts "$suite: [dict get $result passed] passed, [llength $names] failed"

    foreach name $names {
        dict set failures $name 1
        if {[dict exists $misses $name]} {
            puts "miss: $name: [dict get $misses $name]"
            incr missed
        } else {
            puts "failed: $name"
            indent [dict get $result failures $name]
            incr failed
        }
    }

    if {$problem ne ""} {
        dict set failures $suite 1
        if {[dict exists $misses $suite]} {
            puts "miss: $suite: [dict get $misses $suite]"
            incr missed
        } else {
            puts "failed: $suite: $problem"
            set tail [split [string trimright $output] \n]
            if {$lines > 0 && [llength $tail] > 0} {
                indent [lrange $tail end-[expr {$lines - 1}] end]
            }
            incr failed
        }
    }
}

# stale misses
dict for {name reason} $misses {
    if {![dict exists $failures $name]} {
        puts "note: $name did not fail, remove it from $missesPath"
    }
}

puts "$missed missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
