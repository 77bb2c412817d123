namespace eval ::coef {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here coef.spice]
    variable generator [file join $root models phasegen.spice]
    variable drive 0.5
    variable windowDrive 0.5
    variable windowDelay 16
    variable cases {{in 1} {in -1} {l1 1} {l1 -1} {l2 1} {l2 -1}}
    variable sources {in {vinp vinn} l1 {vl1p vl1n} l2 {vl2p vl2n}}
    variable earlyGates {ph1_on ph1d_on ph1d_off}
    variable lateGates {ph2_on ph2_off ph2d_on ph2d_off}
    variable windowMargins {before 0.5 after 4.0}
}

source [file join $::coef::here onepoint.tcl]
source [file join $::coef::root models phasegen.tcl]
source [file join $::coef::here loop.tcl]

proc ::coef::pairs {} {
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

proc ::coef::figures {} {
    set names {}
    foreach case {1 2 3 4 5 6} {
        lappend names sum_$case read_$case
    }
    concat $names {window_gain window_before_ns window_after_ns} [pairs]
}

# timing in ns from the generator's defaults: the inputs change between the
# fall of ph1d and the rise of ph2, and the window step comes after the read
# point of the sixth case, in the same decision window
proc ::coef::timing {cycles} {
    variable windowDelay
    set edges [::phasegen::edges [::phasegen::settings {}]]
    set period [dict get $edges period]
    set change [expr {([lindex [dict get $edges ph1d] 1] + [lindex [dict get $edges ph2] 0]) / 2.0}]
    set windowStep [expr {6 * $cycles * $period + [lindex [dict get $edges ph1] 1] + $windowDelay}]
    dict create period $period change $change windowStep $windowStep \
        stop [expr {6 * $cycles * $period + $change}]
}

# one differential source pair, a value each case, held from the change
# before the case's first sampling
proc ::coef::pwl {values cycles timing half} {
    set period [dict get $timing period]
    set change [dict get $timing change]
    set points [list 0 [expr {$half * [lindex $values 0]}]]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set at [expr {$k * $cycles * $period + $change}]
        lappend points [format %gn [expr {$at - 0.5}]] [expr {$half * [lindex $values [expr {$k - 1}]]}] \
            [format %gn [expr {$at + 0.5}]] [expr {$half * [lindex $values $k]}]
    }
    return $points
}

proc ::coef::driveText {cqFf cycles} {
    variable drive
    variable windowDrive
    variable cases
    variable sources
    set timing [timing $cycles]
    set text ""
    foreach path {in l1 l2} {
        set values {}
        foreach case $cases {
            lassign $case name sign
            lappend values [expr {$name eq $path ? $sign * $drive : 0.0}]
        }
        lassign [dict get $sources $path] plus minus
        set points [pwl $values $cycles $timing 0.5]
        if {$path eq "l2"} {
            set step [dict get $timing windowStep]
            set last [lindex $points end]
            lappend points [format %gn $step] $last [format %gn [expr {$step + 1}]] [expr {$last + $windowDrive / 2.0}]
        }
        set negated [lmap {time value} $points {list $time [expr {-$value}]}]
        append text "$plus ${path}p_src vcm pwl([join $points { }])\n"
        append text "$minus ${path}n_src vcm pwl([join [concat {*}$negated] { }])\n"
    }
    append text ".param cq=${cqFf}f\n"
    append text ".param period=[dict get $timing period]n\n"
    append text ".param cycles=$cycles\n"
    append text ".param stop=[dict get $timing stop]n\n"
    append text ".param window_step=[dict get $timing windowStep]n\n"
    append text ".param window_drive=$windowDrive\n"
    return $text
}

# coefficients and the input offset from the six readings
proc ::coef::results {measured} {
    variable drive
    variable cases
    set readings [dict create]
    set k 0
    foreach case $cases {
        incr k
        dict set readings $case [dict get $measured sum_$k]
    }
    set values [dict create]
    foreach path {in l1 l2} {
        set plus [dict get $readings [list $path 1]]
        set minus [dict get $readings [list $path -1]]
        dict set values a_$path [expr {($plus - $minus) / (2.0 * $drive)}]
    }
    set offset [expr {([dict get $readings {in 1}] + [dict get $readings {in -1}]) / 2.0}]
    # a wrong sign still gives figures that fail their rows, but a dead input path gives no offset
    if {![::onepoint::isNumber [dict get $values a_in]] || abs([dict get $values a_in]) < 1e-6} {
        error "a_in is [dict get $values a_in], so the offset has no input to be referred to"
    }
    set vos [expr {1e3 * $offset / [dict get $values a_in]}]
    dict set values vos_in_mv $vos
    dict set values vos_abs_mv [expr {abs($vos)}]
    dict set values l2_window_gain [dict get $measured window_gain]
    return $values
}

# the run fails on any gate overlap, on a read outside its own case's
# decision window and on a window step outside the window
proc ::coef::faults {measured {cycles 1}} {
    variable windowMargins
    set faults {}
    foreach name [pairs] {
        set ns [dict get $measured $name]
        if {![::onepoint::isNumber $ns]} {
            lappend faults "$name is \"$ns\", not a number"
        } elseif {$ns > 0} {
            lappend faults [format "gate overlap %s %.3g ns" [string range $name 8 end-3] $ns]
        }
    }

    set edges [::phasegen::edges [::phasegen::settings {}]]
    set period [dict get $edges period]
    set early [lindex [dict get $edges ph1] 1]
    set late [lindex [dict get $edges ph1d] 1]
    foreach case {1 2 3 4 5 6} {
        set ns [dict get $measured read_$case]
        set offset [expr {[::onepoint::isNumber $ns] ? $ns - $case * $cycles * $period : "none"}]
        if {$offset eq "none" || $offset <= $early || $offset >= $late} {
            lappend faults "read of case $case at $ns ns, outside $early to $late ns of its period"
        }
    }

    foreach {side least} $windowMargins {
        set ns [dict get $measured window_${side}_ns]
        if {![::onepoint::isNumber $ns]} {
            lappend faults "window_${side}_ns is \"$ns\", not a number"
        } elseif {$ns < $least} {
            lappend faults [format "window step %.2f ns from the %s read, under %.1f ns" $ns $side $least]
        }
    }
    return $faults
}

# a compiled Verilog-A model must be loaded before ngspice parses the netlist, which a
# pre_osdi command in a control block of any included file does
proc ::coef::osdiText {osdi} {
    if {![file isfile $osdi]} {
        error "no OSDI library $osdi"
    }
    return ".control\npre_osdi [file normalize $osdi]\n.endc\n"
}

proc ::coef::measure {netlist header folder cycles {params ""} {osdi ""}} {
    variable deck
    variable generator
    variable root
    if {$params eq ""} {
        set params [file join $root sizing params.tcl]
    }
    set cq [dict get [::onepoint::params $params {cq_ff}] cq_ff]
    if {![file isfile $generator]} {
        error "no phase generator $generator"
    }
    set drive [driveText $cq $cycles]
    if {$osdi ne ""} {
        set drive [osdiText $osdi]$drive
    }
    set files [dict create models.spice $header phasegen.spice [::onepoint::readFile $generator] \
        drive.spice $drive]
    set measured [::onepoint::simulate $deck $netlist summer.spice $folder "" [figures] [figures] $files]
    list [results $measured] [faults $measured $cycles] $measured
}

# the figures of a coef report that passed, every line name = value; the named
# figures must be numbers and those in positive above zero
proc ::coef::readReport {path names {positive {}}} {
    if {![file isfile $path]} {
        error "no coef report $path"
    }
    set lines [split [string trim [::onepoint::readFile $path]] \n]
    if {[lindex $lines end] ne "coef: PASS"} {
        error "$path does not end in \"coef: PASS\""
    }
    set values [dict create]
    foreach line [lrange $lines 0 end-1] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$path has the unreadable line \"$line\""
        }
        if {[dict exists $values $name]} {
            error "$path gives $name twice"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path gives no $name"
        }
        set value [dict get $values $name]
        if {![::onepoint::isNumber $value]} {
            error "$path gives $name = \"$value\", not a number"
        }
        if {$name in $positive && $value <= 0} {
            error "$path gives $name = \"$value\", not a positive number"
        }
    }
    return $values
}

proc ::coef::report {values faults {loop ""}} {
    set lines {}
    foreach name {a_in a_l1 a_l2 vos_in_mv vos_abs_mv l2_window_gain} {
        lappend lines [format "%s = %.7g" $name [dict get $values $name]]
    }
    dict for {name value} $loop {
        lappend lines "$name = $value"
    }
    if {[llength $faults]} {
        lappend lines "coef: FAIL [join $faults {, }]"
    } else {
        lappend lines "coef: PASS"
    }
    join $lines \n
}

# signoff gives a mismatch sample its seed and a corner none, and only the
# corners feed the loop model, because no sampled row reads its figures
proc ::coef::atCorner {} {
    global env
    expr {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq ""}
}

# under signoff the corner comes from its header and netlist; alone, from -corner and -netlist.
# -osdi loads a compiled model that the netlist instances, and -model names another loop
# model script with the same command line.
proc ::coef::main {arguments} {
    variable root
    set options [::onepoint::options $arguments [dict create \
        -netlist [file join $root build extracted summer.spice] -corner tt \
        -dir [file join $root build coef] -cycles 1 -osdi "" -model $::loop::model]]
    if {[catch {
        set cycles [dict get $options -cycles]
        if {$cycles ni {1 2}} {
            error "-cycles takes 1 or 2, not \"$cycles\""
        }
        lassign [::onepoint::benchInputs coef $arguments $options] header netlist folder
        file delete -force [file join $folder loop] [file join $folder report.txt]
        lassign [measure $netlist $header $folder $cycles "" [dict get $options -osdi]] values faults
        set loop ""
        if {[llength $faults] == 0 && [atCorner]} {
            set loop [::loop::runModel [file join $folder loop] $values [dict get $options -model]]
        }
        set text [report $values $faults $loop]
        ::onepoint::writeFile [file join $folder report.txt] "$text\n"
    } message]} {
        puts "coef: FAIL cannot run: $message"
        exit 2
    }
    puts $text
    exit [expr {[llength $faults] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::coef::main $::argv
}
