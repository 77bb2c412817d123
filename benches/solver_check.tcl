namespace eval ::solver_check {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tolerance 1e-4
    variable variants {
        default {solver default step 0.1n}
        klu {solver klu step 1n}
    }
}

source [file join $::solver_check::here first_look.tcl]

# the first look deck with the solver and step of one variant
proc ::solver_check::deckText {deck solver step} {
    set text [::onepoint::readFile $deck]
    if {![regexp -line {^\.tran 1n 1200n$} $text] || ![regexp -line {^\.options .*\mklu\M} $text]} {
        error "$deck has no klu option or no 1 ns step to change"
    }
    if {$solver eq "default"} {
        regsub -all -line {^\.options klu\n} $text "" text
        regsub -all -line {^(\.options .*)\s+klu\M} $text {\1} text
    }
    regsub -line {^\.tran 1n 1200n$} $text ".tran $step 1200n" text
    return $text
}

proc ::solver_check::headerText {solver} {
    set header [::onepoint::header tt]
    if {$solver eq "default"} {
        set header [string map {" klu\n" "\n"} $header]
    }
    return $header
}

# one run of the input path at +0.5 V, timed on the wall clock
proc ::solver_check::run {netlist params folder name} {
    variable variants
    set variant [dict get $variants $name]
    set deck [file join $folder $name.spice]
    file mkdir $folder
    ::onepoint::writeFile $deck [deckText $::first_look::deck [dict get $variant solver] [dict get $variant step]]
    set hands [::first_look::hands $params]
    set files [dict create models.spice [headerText [dict get $variant solver]] \
        drive.spice [::first_look::driveText in [dict get $hands cq_ff]]]
    set figures [::first_look::figures]
    set start [clock milliseconds]
    set run [::onepoint::simulate $deck $netlist summer.spice [file join $folder $name] "" $figures $figures $files]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict create seconds $seconds a_in [expr {[dict get $run sum_held_v] / $::first_look::drive}]
}

proc ::solver_check::judge {reference fast} {
    variable tolerance
    if {!($reference > 0) || !($fast > 0)} {
        return [list "" fail]
    }
    set difference [expr {$fast / $reference - 1.0}]
    list $difference [expr {abs($difference) <= $tolerance ? "pass" : "fail"}]
}

proc ::solver_check::main {arguments} {
    variable root
    variable tolerance
    set options [::onepoint::options $arguments [dict create \
        -netlist [file join $root build extracted summer.spice] \
        -params [file join $root sizing params.tcl] \
        -dir [file join $root build solver_check]]]
    if {[catch {
        set netlist [dict get $options -netlist]
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        set runs [dict create]
        foreach name {default klu} {
            dict set runs $name [run $netlist [dict get $options -params] [dict get $options -dir] $name]
        }
    } message]} {
        puts "solver_check: FAIL cannot run: $message"
        exit 2
    }
    foreach name {default klu} {
        puts [format "%-8s %8.1f s  a_in %.7f" $name [dict get $runs $name seconds] [dict get $runs $name a_in]]
    }
    lassign [judge [dict get $runs default a_in] [dict get $runs klu a_in]] difference outcome
    if {$outcome eq "pass"} {
        puts [format "solver_check: PASS a_in differs by %+.1e, limit %.0e" $difference $tolerance]
        exit 0
    }
    puts [format "solver_check: FAIL a_in differs by %s, limit %.0e" \
        [expr {$difference eq "" ? "an unread amount" : [format %+.1e $difference]}] $tolerance]
    exit 1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::solver_check::main $::argv
}
