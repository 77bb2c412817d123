package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches ron_tg.tcl]
set casesDirectory [file join $here cases ron_tg]
set runsDirectory [file join $root build tests ron_tg]
set extracted [file join $root build extracted tg_pair_test.spice]

source $benchScript

proc cases {name} {
    file join $::casesDirectory $name
}

proc runFolder {name} {
    file join $::runsDirectory $name
}

# run the bench
proc bench {args} {
    set command [list [info nameofexecutable] $::benchScript {*}$args << "" 2>@1]
    set channel [open |$command r]
    set output [string trimright [read $channel]]
    set status 0
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status $message
        }
    }
    return [dict create status $status closing [lindex [split $output \n] end] output $output]
}

proc verdict {hand measured} {
    ::onepoint::closing ron_tg [::onepoint::judge [::ron_tg::hands $hand] $measured]
}

proc outcomes {hand measured} {
    lmap row [::onepoint::judge [::ron_tg::hands $hand] $measured] {lindex $row end}
}

proc figure {run name} {
    foreach line [split [dict get $run output] \n] {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 2]
        }
    }
    return ""
}

testConstraint extracted [file isfile $extracted]
testConstraint simulator [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

# ratio limits
test ron_tg-1.1 {ratio 1.26 fails} -body {
    list [outcomes 1000 {ron_p_ohm 1260 ron_n_ohm 1260}] [verdict 1000 {ron_p_ohm 1260 ron_n_ohm 1260}]
} -match glob -result {{fail fail} {ron_tg: FAIL ron_p_ohm ratio 1.260 *, ron_n_ohm ratio 1.260 *}}

test ron_tg-1.2 {ratio 0.79 fails} -body {
    list [outcomes 1000 {ron_p_ohm 790 ron_n_ohm 790}] [verdict 1000 {ron_p_ohm 790 ron_n_ohm 790}]
} -match glob -result {{fail fail} {ron_tg: FAIL ron_p_ohm ratio 0.790 *, ron_n_ohm ratio 0.790 *}}

test ron_tg-1.3 {ratio 1.24 passes} -body {
    list [outcomes 1000 {ron_p_ohm 1240 ron_n_ohm 1240}] [verdict 1000 {ron_p_ohm 1240 ron_n_ohm 1240}]
} -result {{pass pass} {ron_tg: PASS}}

test ron_tg-1.4 {ratio 0.81 passes} -body {
    list [outcomes 1000 {ron_p_ohm 810 ron_n_ohm 810}] [verdict 1000 {ron_p_ohm 810 ron_n_ohm 810}]
} -result {{pass pass} {ron_tg: PASS}}

# one half off
test ron_tg-2.1 {p half passing and n half failing fails} -body {
    list [outcomes 1000 {ron_p_ohm 1000 ron_n_ohm 2000}] [verdict 1000 {ron_p_ohm 1000 ron_n_ohm 2000}]
} -match glob -result {{pass fail} {ron_tg: FAIL ron_n_ohm ratio 2.000 outside *}}

test ron_tg-2.2 {p half failing and n half passing fails} -body {
    list [outcomes 1000 {ron_p_ohm 500 ron_n_ohm 1000}] [verdict 1000 {ron_p_ohm 500 ron_n_ohm 1000}]
} -match glob -result {{fail pass} {ron_tg: FAIL ron_p_ohm ratio 0.500 outside *}}

# inputs that cannot run
test ron_tg-3.1 {a missing netlist fails without judging} -body {
    set run [bench -netlist [cases absent.spice] -params [cases params.tcl] -dir [runFolder absent]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {ron_tg: FAIL cannot run: no netlist */absent.spice}}

test ron_tg-3.2 {a params file without the hand figure fails without judging} -body {
    set run [bench -netlist [cases schematic.spice] -params [helpers::withoutParam [cases params.tcl] s1_sum.ron_tt_ohm ron_tg_no_key.tcl] -dir [runFolder no_key]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {ron_tg: FAIL cannot run: */ron_tg_no_key.tcl sets no param(s1_sum.ron_tt_ohm)}}

test ron_tg-3.3 {a garbled figure in the ngspice log is refused} -body {
    ::onepoint::readLog [::onepoint::readFile [cases garbled.log]] $::ron_tg::figures
} -returnCodes error -result {ngspice printed ron_n_ohm = "1.24@8l8e+0 3", not a positive number}

test ron_tg-3.4 {a log cut short before the second figure is refused} -body {
    ::onepoint::readLog [::onepoint::readFile [cases truncated.log]] $::ron_tg::figures
} -returnCodes error -result {ngspice printed no ron_n_ohm}

# real runs
test ron_tg-4.1 {schematic devices alone, without parasitics, run and pass} -constraints simulator -body {
    set run [bench -netlist [cases schematic.spice] -params [cases params.tcl] -dir [runFolder schematic]]
    list [dict get $run status] [dict get $run closing] \
        [::onepoint::isPositive [figure $run ron_p_ohm]] [::onepoint::isPositive [figure $run ron_n_ohm]]
} -result {0 {ron_tg: PASS} 1 1}

# the extracted netlist is built outside the tests, and its figures move with the sizing, so
# this run asks only that both figures be read and judged.
test ron_tg-4.2 {extracted netlist runs and is judged, skipped when build/extracted/tg_pair_test.spice is absent} -constraints {simulator extracted} -body {
    set run [bench -netlist $extracted -params [cases params.tcl] -dir [runFolder extracted]]
    list [dict get $run status] [string match {ron_tg: PASS} [dict get $run closing]] \
        [string match {ron_tg: FAIL *cannot run*} [dict get $run closing]] \
        [::onepoint::isPositive [figure $run ron_p_ohm]] [::onepoint::isPositive [figure $run ron_n_ohm]]
} -match regexp -result {^(0 1|1 0) 0 1 1$}

cleanupTests
