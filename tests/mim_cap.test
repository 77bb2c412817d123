package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches mim_cap.tcl]
set casesDirectory [file join $here cases mim_cap]
set runsDirectory [file join $root build tests mim_cap]
set extracted [file join $root build extracted mim_array_test.spice]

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

# judging against 1200 fF for Cf1 and 300 fF for the unit
proc measured {cf1 unit {bottom 50} {top 50}} {
    dict create cf1_ff $cf1 unit_ff $unit cf1_bottom_ff $bottom cf1_top_ff $top
}

proc rows {measured} {
    ::onepoint::judge {cf1_ff 1200 unit_ff 300} $measured
}

proc outcomes {measured} {
    lmap row [rows $measured] {lindex $row end}
}

proc verdict {measured} {
    ::onepoint::closing mim_cap [rows $measured]
}

proc figure {run name} {
    foreach line [split [dict get $run output] \n] {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 2]
        }
    }
    return ""
}

proc near {value target tolerance} {
    expr {[::onepoint::isNumber $value] && abs($value - $target) <= $tolerance}
}

testConstraint extracted [file isfile $extracted]
testConstraint simulator [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

# ratio limits
test mim_cap-1.1 {ratio 1.251 fails} -body {
    set figures [measured 1501.2 375.3]
    list [outcomes $figures] [verdict $figures]
} -match glob -result {{fail fail shown shown} {mim_cap: FAIL cf1_ff ratio 1.251 outside 0.80 to 1.25, unit_ff ratio 1.251 *}}

test mim_cap-1.2 {ratio 0.799 fails} -body {
    set figures [measured 958.8 239.7]
    list [outcomes $figures] [verdict $figures]
} -match glob -result {{fail fail shown shown} {mim_cap: FAIL cf1_ff ratio 0.799 outside 0.80 to 1.25, unit_ff ratio 0.799 *}}

test mim_cap-1.3 {ratio 1.249 passes} -body {
    set figures [measured 1498.8 374.7]
    list [outcomes $figures] [verdict $figures]
} -result {{pass pass shown shown} {mim_cap: PASS}}

test mim_cap-1.4 {ratio 0.801 passes} -body {
    set figures [measured 961.2 240.3]
    list [outcomes $figures] [verdict $figures]
} -result {{pass pass shown shown} {mim_cap: PASS}}

test mim_cap-1.5 {ratios of exactly 0.8 and 1.25 pass} -body {
    list [verdict [measured 960 375]] [verdict [measured 1500 240]]
} -result {{mim_cap: PASS} {mim_cap: PASS}}

test mim_cap-1.6 {plate figures are shown and never judged} -body {
    set figures [measured 1200 300 5000 -3]
    list [outcomes $figures] [verdict $figures]
} -result {{pass pass shown shown} {mim_cap: PASS}}

# one figure off
test mim_cap-2.1 {cf1 passing and the unit at twice its hand figure fails} -body {
    set figures [measured 1200 600]
    list [outcomes $figures] [verdict $figures]
} -match glob -result {{pass fail shown shown} {mim_cap: FAIL unit_ff ratio 2.000 outside *}}

test mim_cap-2.2 {cf1 at half its hand figure and the unit passing fails} -body {
    set figures [measured 600 300]
    list [outcomes $figures] [verdict $figures]
} -match glob -result {{fail pass shown shown} {mim_cap: FAIL cf1_ff ratio 0.500 outside *}}

# hand figures
test mim_cap-3.1 {hand figures come from the kit's area and perimeter capacitance} -body {
    lmap value [dict values [::mim_cap::hands [cases params.tcl]]] {format %.3f $value}
} -result {1200.500 300.125}

# inputs that cannot run
test mim_cap-4.1 {a missing netlist fails without judging} -body {
    set run [bench -netlist [cases absent.spice] -params [cases params.tcl] -dir [runFolder absent]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {mim_cap: FAIL cannot run: no netlist */absent.spice}}

test mim_cap-4.2 {a params file without the unit side fails without judging} -body {
    set run [bench -netlist [cases array.spice] -params [helpers::withoutParam [cases params.tcl] mim.w_um mim_cap_no_key.tcl] -dir [runFolder no_key]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {mim_cap: FAIL cannot run: */mim_cap_no_key.tcl sets no param(mim.w_um)}}

test mim_cap-4.3 {a garbled figure in the ngspice log is refused} -body {
    ::onepoint::readLog [::onepoint::readFile [cases garbled.log]] $::mim_cap::figures $::mim_cap::shown
} -returnCodes error -result {ngspice printed unit_ff = "3.14@0247e+0 2", not a positive number}

test mim_cap-4.4 {an unknown option is refused} -body {
    set run [bench -corner ff]
    list [dict get $run status] [string match usage:* [dict get $run closing]]
} -result {2 1}

test mim_cap-4.5 {a netlist without mim_array_test makes ngspice fail, and nothing is judged} -constraints simulator -body {
    set run [bench -netlist [cases no_subcircuit.spice] -params [cases params.tcl] -dir [runFolder no_subcircuit]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {mim_cap: FAIL cannot run: ngspice failed in *unknown subckt*}}

# real runs
test mim_cap-5.1 {kit units with one parasitic on each Cf1 plate run and pass} -constraints simulator -body {
    set run [bench -netlist [cases array.spice] -params [cases params.tcl] -dir [runFolder array]]
    list [dict get $run status] [dict get $run closing] \
        [near [figure $run cf1_ff] 1200.5 1] [near [figure $run unit_ff] 300.1 0.5] \
        [near [figure $run cf1_bottom_ff] 40 0.5] [near [figure $run cf1_top_ff] 12 0.5]
} -result {0 {mim_cap: PASS} 1 1 1 1}

# the extracted netlist is built outside the tests, and its figures move with the sizing, so
# this run asks only that all four figures be read and the two be judged.
test mim_cap-5.2 {extracted netlist runs and is judged, skipped when build/extracted/mim_array_test.spice is absent} -constraints {simulator extracted} -body {
    set run [bench -netlist $extracted -params [file join $root sizing params.tcl] -dir [runFolder extracted]]
    list [dict get $run status] [string match {mim_cap: PASS} [dict get $run closing]] \
        [string match {mim_cap: FAIL *cannot run*} [dict get $run closing]] \
        [::onepoint::isPositive [figure $run cf1_ff]] [::onepoint::isPositive [figure $run unit_ff]] \
        [::onepoint::isNumber [figure $run cf1_bottom_ff]] [::onepoint::isNumber [figure $run cf1_top_ff]]
} -match regexp -result {^(0 1|1 0) 0 1 1 1 1$}

cleanupTests
