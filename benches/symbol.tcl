namespace eval ::symbol {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable views [file join $root views]
    variable schematic [file join $root views summer_tb.sch]
    variable extracted [file join $root build extracted summer.spice]
    variable generator [file join $root models phasegen.spice]
    variable corner tt
    variable drive 0.5
    variable tolerance 0.001
    variable figures {sum_1 read_1 sum_2 read_2}
}

source [file join $::symbol::here coef.tcl]

# reference
# a_in of a coef run that passed, from its report
proc ::symbol::reference {path} {
    dict get [::coef::readReport $path a_in a_in] a_in
}

# netlists
# the words of each statement, "+" lines joined to the line they continue
proc ::symbol::statements {text} {
    set statements {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $statements]} {
            lset statements end [concat [lindex $statements end] [regexp -all -inline {\S+} $rest]]
        } elseif {[string trim $line] ne ""} {
            lappend statements [regexp -all -inline {\S+} $line]
        }
    }
    return $statements
}

proc ::symbol::ports {text} {
    foreach words [statements $text] {
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq "summer"} {
            return [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        }
    }
    error "the netlist has no .subckt summer"
}

# the nodes of every subcircuit call of summer, whose name is its last word before any parameter
proc ::symbol::instances {text} {
    set found {}
    foreach words [statements $text] {
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set nodes [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        if {[lindex $nodes end] eq "summer"} {
            lappend found [lindex $words 0] [lrange $nodes 0 end-1]
        }
    }
    return $found
}

# the testbench names every net of the summer after its port, so the call
# must list the ports in the order of the subcircuit
proc ::symbol::checkNetlist {text ports} {
    if {[regexp -line {^.*IS MISSING.*$} $text line]} {
        error "xschem found no symbol: [string trim $line]"
    }
    set found [instances $text]
    if {[llength $found] == 0} {
        error "the testbench netlist has no instance of summer"
    }
    if {[llength $found] > 2} {
        error "the testbench netlist has [expr {[llength $found] / 2}] instances of summer, not one"
    }
    lassign $found name nodes
    if {$nodes ne $ports} {
        error "$name connects \"$nodes\", not the ports of summer \"$ports\""
    }
    return $name
}

# xschem keeps its files in HOME/.xschem, so it runs with a HOME of its own
# in the run folder, that folder made beforehand, whatever HOME the caller has
proc ::symbol::netlist {folder} {
    variable views
    variable schematic
    global env
    set output [file join $folder summer_tb.spice]
    set log [file join $folder xschem.log]
    file delete $output $log
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file isfile $rc]} {
        error "no xschemrc at $rc"
    }
    if {![file isfile $schematic]} {
        error "no testbench schematic $schematic"
    }

    set home [file join $folder home]
    file mkdir [file join $home .xschem]

    set saved [expr {[info exists env(HOME)] ? [list $env(HOME)] : {}}]
    set env(HOME) $home
    set status [catch {
        exec xschem -n -s -q -x --rcfile $rc --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$views" \
            -l $log -o $folder -N summer_tb.spice $schematic < /dev/null >& [file join $folder xschem.out]
    } message]
    if {[llength $saved]} {
        set env(HOME) [lindex $saved 0]
    } else {
        unset env(HOME)
    }

    if {$status} {
        set errors [regexp -all -inline -line {^Error.*$} [::onepoint::readFile $log]]
        error "xschem failed: [join [concat [list [string trim $message]] $errors] {, }]"
    }
    if {![file isfile $output]} {
        error "xschem wrote no netlist $output"
    }
    return $output
}

# readings
proc ::symbol::readings {log} {
    variable figures
    ::onepoint::readLog $log $figures {sum_1 sum_2}
}

proc ::symbol::gain {measured} {
    variable drive
    expr {([dict get $measured sum_1] - [dict get $measured sum_2]) / (2.0 * $drive)}
}

# each read in its own period, after ph1 falls and before ph1d falls
proc ::symbol::faults {measured} {
    set edges [::phasegen::edges [::phasegen::settings {}]]
    set period [dict get $edges period]
    set early [lindex [dict get $edges ph1] 1]
    set late [lindex [dict get $edges ph1d] 1]
    set faults {}
    foreach case {1 2} {
        set ns [dict get $measured read_$case]
        set offset [expr {[::onepoint::isNumber $ns] ? $ns - $case * $period : "none"}]
        if {$offset eq "none" || $offset <= $early || $offset >= $late} {
            lappend faults "read of period $case at $ns ns, outside $early to $late ns of its period"
        }
    }
    return $faults
}

# comparison
proc ::symbol::difference {value reference} {
    expr {($value - $reference) / $reference}
}

proc ::symbol::compare {value reference} {
    variable tolerance
    set difference [difference $value $reference]
    if {abs($difference) <= $tolerance} {
        return {}
    }
    list [format "a_in %.7g is %.4f %% %s the coef bench's %.7g, beyond %.1f %%" $value \
        [expr {100.0 * abs($difference)}] [expr {$difference > 0 ? "above" : "below"}] $reference \
        [expr {100.0 * $tolerance}]]
}

proc ::symbol::report {value reference faults} {
    set lines [list [format "a_in = %.7g" $value] [format "a_in_coef = %.7g" $reference] \
        [format "difference_pct = %+.5f" [expr {100.0 * [difference $value $reference]}]]]
    set faults [concat $faults [compare $value $reference]]
    if {[llength $faults]} {
        lappend lines "symbol: FAIL [join $faults {, }]"
    } else {
        lappend lines "symbol: PASS"
    }
    join $lines \n
}

proc ::symbol::measure {folder} {
    variable extracted
    variable generator
    variable corner
    if {![file isfile $extracted]} {
        error "no extracted netlist $extracted"
    }
    if {![file isfile $generator]} {
        error "no phase generator $generator"
    }
    set ports [ports [::onepoint::readFile $extracted]]

    file mkdir $folder
    set netlist [netlist $folder]
    checkNetlist [::onepoint::readFile $netlist] $ports

    set files [dict create models.spice [::onepoint::header $corner] \
        phasegen.spice [::onepoint::readFile $generator]]
    ::onepoint::simulate $netlist $extracted summer.spice $folder "" {} {} $files
    readings [::onepoint::readFile [file join $folder ngspice.log]]
}

proc ::symbol::main {arguments} {
    variable root
    set options [::onepoint::options $arguments [dict create \
        -dir [file join $root build symbol] -reference [file join $root build coef_tt coef.txt]]]
    if {[catch {
        set reference [reference [dict get $options -reference]]
        set measured [measure [dict get $options -dir]]
        set faults [faults $measured]
        set text [report [gain $measured] $reference $faults]
    } message]} {
        puts "symbol: FAIL cannot run: $message"
        exit 2
    }
    puts $text
    exit [expr {[lindex [split $text \n] end] ne "symbol: PASS"}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::symbol::main $::argv
}
