package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches cpar.tcl]
set casesDirectory [file join $here cases cpar]
set runsDirectory [file join $root build tests cpar]
set schematic [file join $root build spice summer.spice]
set extracted [file join $root build extracted summer.spice]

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

# judging against a hand Cpar of 50 fF, with u = 300 fF and Cq = 50 fF
set hands {u_ff 300 cpar_hand_ff 50 cq_ff 50}

proc measured {p n args} {
    dict create cpar_p_ff $p cpar_n_ff $n {*}$args
}

proc outcomes {measured} {
    lmap row [::cpar::judge $::hands $measured] {lindex $row end}
}

proc verdict {measured {hands {}}} {
    if {$hands eq ""} {
        set hands $::hands
    }
    ::cpar::closing [::cpar::judge $hands $measured] [::cpar::trim $hands $measured]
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

proc mimLines {path} {
    set count 0
    foreach line [split [::onepoint::readFile $path] \n] {
        if {[regexp -nocase {^\s*x\S*\s.*\msky130_fd_pr__cap_mim_m3_1\M} $line]} {
            incr count
        }
    }
    return $count
}

testConstraint simulator [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]
testConstraint summerSchematic [file isfile $schematic]
testConstraint summerExtracted [file isfile $extracted]

# ratio limits
test cpar-1.1 {ratio 2.001 fails} -body {
    set figures [measured 100.05 100.05]
    list [outcomes $figures] [verdict $figures]
} -result {{fail fail} {cpar: FAIL cpar_p_ff ratio 2.001 outside 0.50 to 2.00, cpar_n_ff ratio 2.001 outside 0.50 to 2.00}}

test cpar-1.2 {ratio 0.499 fails} -body {
    set figures [measured 24.95 24.95]
    list [outcomes $figures] [verdict $figures]
} -result {{fail fail} {cpar: FAIL cpar_p_ff ratio 0.499 outside 0.50 to 2.00, cpar_n_ff ratio 0.499 outside 0.50 to 2.00}}

test cpar-1.3 {ratio 1.999 passes} -body {
    set figures [measured 99.95 99.95]
    list [outcomes $figures] [verdict $figures]
} -result {{pass pass} {cpar: PASS}}

test cpar-1.4 {ratio 0.501 passes} -body {
    set figures [measured 25.05 25.05]
    list [outcomes $figures] [verdict $figures]
} -result {{pass pass} {cpar: PASS}}

test cpar-1.5 {ratios of exactly 0.5 and 2.0 pass} -body {
    list [verdict [measured 25 100]] [verdict [measured 100 25]]
} -result {{cpar: PASS} {cpar: PASS}}

test cpar-1.6 {plate figures are shown and never judged} -body {
    set figures [measured 50 50 ct1p_ff 5000 ct2p_ff 0.001]
    list [outcomes $figures] [verdict $figures]
} -result {{pass pass shown shown} {cpar: PASS}}

# one half off
test cpar-2.1 {the p half past its limit and the n half passing fails} -body {
    set figures [measured 120 50]
    list [outcomes $figures] [verdict $figures]
} -result {{fail pass} {cpar: FAIL cpar_p_ff ratio 2.400 outside 0.50 to 2.00}}

test cpar-2.2 {the p half passing and the n half past its limit fails} -body {
    set figures [measured 50 20]
    list [outcomes $figures] [verdict $figures]
} -result {{pass fail} {cpar: FAIL cpar_n_ff ratio 0.400 outside 0.50 to 2.00}}

# trim
test cpar-3.1 {the trim takes Cpar from the p half when it is the larger} -body {
    set trim [::cpar::trim $hands [measured 70 60]]
    list [dict get $trim half] [dict get $trim cpar] [dict get $trim cp]
} -result {p 70.0 180.0}

test cpar-3.2 {the trim takes Cpar from the n half when it is the larger} -body {
    set trim [::cpar::trim $hands [measured 60 70]]
    list [dict get $trim half] [dict get $trim cpar] [dict get $trim cp]
} -result {n 70.0 180.0}

test cpar-3.3 {the trim line names the half and its parts} -body {
    ::cpar::trimLine $hands [::cpar::trim $hands [measured 60 70.5]]
} -result {cp_trim_ff = 179.50 (u 300.00 - Cpar 70.50 of the n half - Cq 50.00; 0.00 fF to its own bottom plates left in Cf)}

test cpar-3.4 {a Cpar that leaves no Cp fails though its ratio passes} -body {
    verdict [measured 200 260] {u_ff 300 cpar_hand_ff 150 cq_ff 50}
} -result {cpar: FAIL Cpar of the n half leaves Cp -10.00 fF}

# the copy without mim lines
test cpar-4.1 {mim lines go, continued and in capitals, and coupling beside them stays} -body {
    set copy [::cpar::strip [::onepoint::readFile [cases flat.spice]]]
    set text [dict get $copy text]
    list [dict get $copy dropped] [regexp -nocase {cap_mim} $text] [regexp -line {^\+} $text] \
        [regexp -line {^Cw0 t1p__label0xt0 b1p 15f$} $text] [regexp -line {^Cw1 t1n b1n 15f$} $text]
} -result {9 0 0 1 1}

test cpar-4.2 {the ports of summer come in the order of the deck, with the plates added} -body {
    set copy [::cpar::strip [::onepoint::readFile [cases flat.spice]]]
    regexp -line -inline {^\.subckt summer .*$} [dict get $copy text]
} -result {{.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d t1p t2p t1n t2n}}

test cpar-4.3 {only the plates the netlist names are probed} -body {
    set text [string map {t2n t2n_hidden} [::onepoint::readFile [cases flat.spice]]]
    list [dict get [::cpar::strip $text] plates] [::cpar::figures {t1p t2p}]
} -result {{t1p t2p t1n} {cpar_p_ff cpar_n_ff cdiff_p_ff cdiff_n_ff ct1p_ff ct2p_ff}}

test cpar-4.4 {a summer with other ports is refused} -body {
    ::cpar::strip [string map {" ph2d\n" " phase2d\n"} [::onepoint::readFile [cases flat.spice]]]
} -returnCodes error -match glob -result {summer has the ports {vss vdd * ph1d phase2d}, the bench drives *}

test cpar-4.5 {a netlist without summer is refused} -body {
    ::cpar::strip "xcp a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9\n"
} -returnCodes error -result {no subckt summer}

test cpar-4.6 {a netlist without mim lines fails without judging} -body {
    set run [bench -netlist [cases no_mim.spice] -params [cases params.tcl] -dir [runFolder no_mim]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {cpar: FAIL cannot run: */no_mim.spice: no sky130_fd_pr__cap_mim_m3_1 lines}}

# inputs that cannot run
test cpar-5.1 {a missing netlist fails without judging} -body {
    set run [bench -netlist [cases absent.spice] -params [cases params.tcl] -dir [runFolder absent]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {cpar: FAIL cannot run: no netlist */absent.spice}}

test cpar-5.2 {a params file without Cq fails without judging} -body {
    set run [bench -netlist [cases flat.spice] -params [helpers::withoutParam [cases params.tcl] cq_ff cpar_no_key.tcl] -dir [runFolder no_key]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {cpar: FAIL cannot run: */cpar_no_key.tcl sets no param(cq_ff)}}

test cpar-5.3 {a garbled figure in the ngspice log is refused} -body {
    ::onepoint::readLog [::onepoint::readFile [cases garbled.log]] [::cpar::figures $::cpar::plates]
} -returnCodes error -result {ngspice printed cpar_n_ff = "3.48#9933e+0 1", not a positive number}

test cpar-5.4 {a log that stops before the n plates is refused} -body {
    ::onepoint::readLog [::onepoint::readFile [cases truncated.log]] [::cpar::figures $::cpar::plates]
} -returnCodes error -result {ngspice printed no ct1n_ff}

test cpar-5.5 {an unknown option is refused} -body {
    set run [bench -corner ff]
    list [dict get $run status] [string match usage:* [dict get $run closing]]
} -result {2 1}

# real runs
test cpar-6.1 {a flat netlist with known wiring gives its sums} -constraints simulator -body {
    set run [bench -netlist [cases flat.spice] -params [cases params.tcl] -dir [runFolder flat]]
    list [dict get $run status] [dict get $run closing] \
        [near [figure $run cpar_p_ff] 54 0.1] [near [figure $run cpar_n_ff] 64 0.1] \
        [near [figure $run ct1p_ff] 25 0.1] [near [figure $run ct2p_ff] 9 0.1] \
        [near [figure $run ct1n_ff] 25 0.1] [near [figure $run ct2n_ff] 9 0.1] \
        [near [figure $run cp_trim_ff] 205 0.05] [string match {* of the n half *} [dict get $run output]]
} -result {0 {cpar: PASS} 1 1 1 1 1 1 1 1}

# the schematic's figures move with the sizing, so this run asks that both halves be read and
# judged, that they agree by symmetry, and that the trim follows from them.
test cpar-6.2 {schematic netlist runs and is judged, skipped when build/spice/summer.spice is absent} -constraints {simulator summerSchematic} -body {
    set params [file join $root sizing params.tcl]
    set run [bench -netlist $schematic -params $params -dir [runFolder schematic]]
    set values [::cpar::hands $params]
    set p [figure $run cpar_p_ff]
    set n [figure $run cpar_n_ff]
    set cp [expr {[dict get $values u_ff] - max($p, $n) - [dict get $values cq_ff]}]
    list [dict get $run status] [string match {cpar: PASS} [dict get $run closing]] \
        [string match {cpar: FAIL *cannot run*} [dict get $run closing]] \
        [string match "dropped [mimLines $schematic] mim lines from *" [dict get $run output]] \
        [::onepoint::isPositive $p] [near $p $n 0.1] [near [figure $run cp_trim_ff] $cp 0.1] \
        [::onepoint::isPositive [figure $run ct1p_ff]] [::onepoint::isPositive [figure $run ct2n_ff]]
} -match regexp -result {^(0 1|1 0) 0 1 1 1 1 1 1$}

test cpar-6.3 {extracted netlist runs and is judged, skipped when build/extracted/summer.spice is absent} -constraints {simulator summerExtracted} -body {
    set run [bench -netlist $extracted -params [file join $root sizing params.tcl] -dir [runFolder extracted]]
    list [dict get $run status] [string match {cpar: PASS} [dict get $run closing]] \
        [string match {cpar: FAIL *cannot run*} [dict get $run closing]] \
        [::onepoint::isPositive [figure $run cpar_p_ff]] [::onepoint::isPositive [figure $run cpar_n_ff]]
} -match regexp -result {^(0 1|1 0) 0 1 1$}

test cpar-6.4 {the extracted island lies within a factor 2 of the hand Cpar} -constraints {simulator summerExtracted} -body {
    set run [bench -netlist $extracted -params [file join $root sizing params.tcl] -dir [runFolder extracted_hand]]
    dict get $run closing
} -result {cpar: PASS}

test cpar-7.1 {capacitance to a half's own bottom plates is summed from the netlist} -body {
    set coupling [::cpar::plateCoupling [::onepoint::readFile [cases flat.spice]]]
    list [format %.1f [dict get $coupling p]] [format %.1f [dict get $coupling n]]
} -result {19.0 19.0}

test cpar-7.2 {the trim leaves the bottom-plate part in Cf and takes the differential island} -body {
    set trim [::cpar::trim $hands {cpar_p_ff 60 cpar_n_ff 60 cdiff_p_ff 80 cdiff_n_ff 70} {p 15 n 2}]
    list [dict get $trim half] [format %.1f [dict get $trim cpar]] [format %.1f [dict get $trim cp]]
} -result {n 68.0 182.0}

test cpar-7.3 {the same with the halves the other way round} -body {
    set trim [::cpar::trim $hands {cpar_p_ff 60 cpar_n_ff 60 cdiff_p_ff 70 cdiff_n_ff 80} {p 2 n 15}]
    list [dict get $trim half] [format %.1f [dict get $trim cpar]] [format %.1f [dict get $trim cp]]
} -result {p 68.0 182.0}

test cpar-7.4 {a capacitor value that is not a number fails} -body {
    ::cpar::plateCoupling "Cw0 t1p b1p 1.5x\n"
} -returnCodes error -match glob -result {*not a number*}

test cpar-7.5 {capacitance between the islands counts twice in the differential figure} -constraints simulator -body {
    set text [::onepoint::readFile [cases flat.spice]]
    set coupled [file join [runFolder coupled] coupled.spice]
    file mkdir [file dirname $coupled]
    ::onepoint::writeFile $coupled [string map {".ends summer" "Cw10 sump sumn 10f\n.ends summer"} $text]
    set run [bench -netlist $coupled -params [cases params.tcl] -dir [runFolder coupled_run]]
    list [near [figure $run cpar_p_ff] 64 0.1] [near [figure $run cdiff_p_ff] 74 0.1] [near [figure $run cdiff_n_ff] 84 0.1]
} -result {1 1 1}

cleanupTests
