package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches first_look.tcl]
set casesDirectory [file join $here cases first_look]
set runsDirectory [file join $root build tests first_look]
set schematic [file join $root build spice summer.spice]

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

# made-up runs
set hands {
    in {coefficient 1.0 injection 0.05}
    l1 {coefficient 0.25 injection 0.05}
    l2 {coefficient 0.25 injection 0.12}
    cq_ff 50.0
}

proc madeRun {coefficient change {overlaps {}}} {
    set held [expr {$coefficient * $::first_look::drive}]
    set run [dict create sum_held_v $held sum_after_v [expr {$held * (1.0 + $change)}] gap_after_ns 9.4]
    foreach name [::first_look::pairs] {
        dict set run $name 0.0
    }
    return [dict merge $run $overlaps]
}

proc madeRuns {args} {
    set runs [dict create in [madeRun 1.0 0.05] l1 [madeRun 0.25 0.05] l2 [madeRun 0.25 0.12]]
    foreach {path run} $args {
        dict set runs $path $run
    }
    return $runs
}

proc verdict {args} {
    ::first_look::closing [::first_look::rows $::hands [madeRuns {*}$args]]
}

proc outcomes {args} {
    lmap row [::first_look::rows $::hands [madeRuns {*}$args]] {dict get $row outcome}
}

testConstraint simulator [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]
testConstraint summerNetlist [file isfile $schematic]

# coefficient window
test first_look-1.1 {a coefficient 3.01 % high fails} -body {
    list [lindex [::first_look::judgeCoefficient 1.0301 1.0] 1] [verdict in [madeRun 1.0301 0.05]]
} -result {fail {first_look: FAIL a_in 1.0301 is +3.01 % from 1.0000, limit 3 %}}

test first_look-1.2 {a coefficient 3.01 % low fails} -body {
    list [lindex [::first_look::judgeCoefficient 0.242475 0.25] 1] [verdict l2 [madeRun 0.242475 0.12]]
} -result {fail {first_look: FAIL a_l2 0.2425 is -3.01 % from 0.2500, limit 3 %}}

test first_look-1.3 {coefficients 2.99 % high and low pass} -body {
    list [lindex [::first_look::judgeCoefficient 1.0299 1.0] 1] \
        [lindex [::first_look::judgeCoefficient 0.242525 0.25] 1] \
        [verdict in [madeRun 1.0299 0.05] l1 [madeRun 0.242525 0.05]]
} -result {pass pass {first_look: PASS}}

# ph1d ratio
test first_look-2.1 {a ph1d ratio of 2.01 fails} -body {
    list [lindex [::first_look::judgeInjection 0.1005 0.05] 1] [verdict l1 [madeRun 0.25 0.1005]]
} -result {fail {first_look: FAIL ph1d on l1 ratio 2.01 outside 0.50 to 2.00}}

test first_look-2.2 {a ph1d ratio of 0.49 fails} -body {
    list [lindex [::first_look::judgeInjection 0.0588 0.12] 1] [verdict l2 [madeRun 0.25 0.0588]]
} -result {fail {first_look: FAIL ph1d on l2 ratio 0.49 outside 0.50 to 2.00}}

test first_look-2.3 {ph1d ratios of 1.99 and 0.51 pass} -body {
    list [lindex [::first_look::judgeInjection 0.0995 0.05] 1] [lindex [::first_look::judgeInjection 0.0255 0.05] 1] \
        [verdict in [madeRun 1.0 0.0995] l1 [madeRun 0.25 0.0255]]
} -result {pass pass {first_look: PASS}}

test first_look-2.4 {a ph1d step of the wrong sign fails} -body {
    verdict in [madeRun 1.0 -0.05]
} -result {first_look: FAIL ph1d on in ratio -1.00 outside 0.50 to 2.00}

# overlap
test first_look-3.1 {an overlap of one sample fails and names its pair} -body {
    list [lindex [::first_look::judgeOverlap 0.1] 1] \
        [verdict l2 [madeRun 0.25 0.12 {overlap_ph1d_off_ph2_on_ns 0.1}]]
} -result {fail {first_look: FAIL overlap ph1d_off ph2_on 0.1 ns on l2}}

test first_look-3.2 {no overlap passes} -body {
    list [lindex [::first_look::judgeOverlap 0.0] 1] [outcomes]
} -result {pass {pass pass pass pass pass pass pass pass pass}}

# worst path
test first_look-4.1 {the worst coefficient is reported when it comes last} -body {
    verdict l1 [madeRun 0.24 0.05] l2 [madeRun 0.2625 0.12]
} -result {first_look: FAIL a_l2 0.2625 is +5.00 % from 0.2500, limit 3 %}

test first_look-4.2 {the worst coefficient is reported when it comes first} -body {
    verdict l1 [madeRun 0.2625 0.05] l2 [madeRun 0.24 0.12]
} -result {first_look: FAIL a_l1 0.2625 is +5.00 % from 0.2500, limit 3 %}

test first_look-4.3 {the worst ph1d ratio and overlap are found in either order of the rows} -body {
    set rows [::first_look::rows $::hands [madeRuns \
        in [madeRun 1.0 0.0225 {overlap_ph1_on_ph2d_off_ns 0.2}] \
        l2 [madeRun 0.25 0.30 {overlap_ph1d_on_ph2_off_ns 0.4}]]]
    set found {}
    foreach order [list $rows [lreverse $rows]] {
        foreach kind {injection overlap} {
            lappend found [dict get [::first_look::worst $order $kind] path]
        }
    }
    list $found [::first_look::closing $rows] [::first_look::closing [lreverse $rows]]
} -result {{l2 l2 l2 l2} {first_look: FAIL ph1d on l2 ratio 2.50 outside 0.50 to 2.00, overlap ph1d_on ph2_off 0.4 ns on l2} {first_look: FAIL ph1d on l2 ratio 2.50 outside 0.50 to 2.00, overlap ph1d_on ph2_off 0.4 ns on l2}}

# hand figures
test first_look-5.1 {hand coefficients follow equation 5 and the ph1d figures come from the params} -body {
    set hands [::first_look::hands [cases params.tcl]]
    lmap path {in l1 l2} {
        list [format %.4f [dict get $hands $path coefficient]] [dict get $hands $path injection]
    }
} -result {{1.0083 0.0472} {0.2533 0.0472} {0.2500 0.1228}}

test first_look-5.2 {the drive puts 0.5 V on one path and the load from the params} -body {
    ::first_look::driveText l1 50.00
} -result ".param vd_in=0.0\n.param vd_l1=0.5\n.param vd_l2=0.0\n.param cq=50.00f\n"

# inputs that cannot run
test first_look-6.1 {a missing netlist fails without judging} -body {
    set run [bench -netlist [cases absent.spice] -params [cases params.tcl] -dir [runFolder absent]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {first_look: FAIL cannot run: no netlist */absent.spice}}

test first_look-6.2 {a params file without the l2 ph1d figure fails without judging} -body {
    set run [bench -netlist [cases stub.spice] -params [helpers::withoutParam [cases params.tcl] ph1d_injection.l2 first_look_no_key.tcl] -dir [runFolder no_key]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {first_look: FAIL cannot run: */first_look_no_key.tcl sets no param(ph1d_injection.l2)}}

test first_look-6.3 {a garbled reading in the ngspice log is refused} -body {
    ::first_look::readRun [::onepoint::readFile [cases garbled.log]]
} -returnCodes error -result {ngspice printed sum_after_v = "5.29@8983e-0 1", not a number}

test first_look-6.4 {a log cut short before the last overlap is refused} -body {
    ::first_look::readRun [::onepoint::readFile [cases truncated.log]]
} -returnCodes error -result {ngspice printed no overlap_ph1d_off_ph2d_off_ns}

test first_look-6.5 {an unknown option is refused} -body {
    dict get [bench -corner ss] status
} -result 2

# real run
# the schematic's figures move with the sizing, so this run asks only for a verdict on every row.
test first_look-7.1 {the schematic runs to a verdict, skipped when build/spice/summer.spice is absent} -constraints {simulator summerNetlist} -body {
    set run [bench -netlist $schematic -dir [runFolder schematic]]
    set judged 0
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^(in|l1|l2) +(a_\w+|ph1d|overlap) .* (pass|fail)$} $line]} {
            incr judged
        }
    }
    list [dict get $run status] [regexp {^first_look: (PASS|FAIL (?!cannot run))} [dict get $run closing]] $judged
} -match regexp -result {^[01] 1 9$}

# extracted summer
# one run serves the three cases, because a run of the extracted block takes minutes.
set extracted [file join $root build extracted summer.spice]
testConstraint summerExtracted [file isfile $extracted]

proc extractedRun {} {
    global extractedRun extracted
    if {![info exists extractedRun]} {
        set extractedRun [bench -netlist $extracted -dir [runFolder extracted]]
    }
    return $extractedRun
}

proc rowsOf {run figure} {
    set outcomes {}
    foreach line [split [dict get $run output] \n] {
        if {[regexp "^(in|l1|l2) +$figure .* (pass|fail)\$" $line -> path outcome]} {
            lappend outcomes $path $outcome
        }
    }
    return $outcomes
}

test first_look-8.1 {the extracted summer meets equation 5 within 3 % on every path} -constraints {simulator summerExtracted} -body {
    rowsOf [extractedRun] {a_\w+}
} -result {in pass l1 pass l2 pass}

test first_look-8.2 {the ph1d change of the extracted summer lies within a factor 2 of the hand figure} -constraints {simulator summerExtracted} -body {
    rowsOf [extractedRun] ph1d
} -result {in pass l1 pass l2 pass}

test first_look-8.3 {no gate phases of the extracted summer overlap} -constraints {simulator summerExtracted} -body {
    rowsOf [extractedRun] overlap
} -result {in pass l1 pass l2 pass}

cleanupTests
