package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches solver_check.tcl]
source $script

proc cases {name} {
    file join $::here cases solver_check $name
}

proc check {args} {
    set command [list [info nameofexecutable] $::script {*}$args << "" 2>@1]
    set channel [open |$command r]
    set output [string trimright [read $channel]]
    set status 0
    if {[catch {close $channel} message details]} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status [lindex [split $output \n] end]
}

test solver_check-1.1 {a difference just inside the limit passes, above and below} -body {
    list [lindex [::solver_check::judge 1.0 1.0000999] 1] [lindex [::solver_check::judge 1.0000999 1.0] 1]
} -result {pass pass}

test solver_check-1.2 {a difference just past the limit fails, above and below} -body {
    list [lindex [::solver_check::judge 1.0 1.0001001] 1] [lindex [::solver_check::judge 1.0 0.9998999] 1]
} -result {fail fail}

test solver_check-1.3 {a coefficient of zero or below fails} -body {
    list [::solver_check::judge 0.0 1.0] [::solver_check::judge 1.0 -1.0]
} -result {{{} fail} {{} fail}}

test solver_check-2.1 {the default variant loses klu and takes the 0.1 ns step} -body {
    set text [::solver_check::deckText $::first_look::deck default 0.1n]
    list [regexp -line {^\.options .*klu} $text] [regexp -line {^\.tran 0\.1n 1200n$} $text]
} -result {0 1}

test solver_check-2.2 {a deck without klu is refused} -body {
    ::solver_check::deckText [cases no_klu.spice] default 0.1n
} -returnCodes error -match glob -result {*no_klu.spice has no klu option or no 1 ns step to change}

test solver_check-2.3 {a missing netlist fails without a run} -body {
    check -netlist [cases absent.spice] -dir [file join $root build tests solver_check]
} -match glob -result {2 {solver_check: FAIL cannot run: no netlist */absent.spice}}

cleanupTests
