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
    set run [bench -temperature 27]
    list [dict get $run status] [string match {usage:* ?-corner NAME? ?-ideal yes|no?} [dict get $run closing]]
} -result {2 1}

test first_look-6.6 {an unknown corner fails before any simulation} -body {
    set folder [runFolder unknown_corner]
    file delete -force $folder
    set run [bench -netlist [cases stub.spice] -params [cases params.tcl] -dir $folder -corner ss]
    list [dict get $run status] [dict get $run closing] [file exists $folder]
} -result {2 {first_look: FAIL cannot run: unknown corner "ss", the corners are tt, ss_high_3v0_m40, ss_high_3v0_125, ff_low_3v6_m40, ff_low_3v6_125, sf_3v0_125, fs_3v6_m40, ss_low_3v0_m40, ss_low_3v0_125, ss_low_3v6_m40, ss_low_3v6_125, ff_high_3v0_m40, ff_high_3v0_125, ff_high_3v6_m40, ff_high_3v6_125} 0}

test first_look-6.7 {ideal rows of an unknown corner are refused} -body {
    ::first_look::idealRows [madeRuns] nokit
} -returnCodes error -match glob -result {unknown corner "nokit", *}

test first_look-6.8 {ideal rows without a held sum on a path are refused} -body {
    ::first_look::idealRows [dict remove [madeRuns] l1] tt
} -returnCodes error -result {no held sum on l1}

test first_look-6.9 {the bench cannot close without its ideal rows} -body {
    ::first_look::closing [::first_look::rows $::hands [madeRuns]] {coefficient ideal injection overlap}
} -result {first_look: FAIL no ideal figures}

# ideal coefficients
# the made-up hand figures equal the ideal ones, and stay apart from the hands that first_look-5.1 sets
set idealHands {
    in {coefficient 1.0 injection 0.05}
    l1 {coefficient 0.25 injection 0.05}
    l2 {coefficient 0.25 injection 0.12}
    cq_ff 50.0
}

proc idealVerdict {corner args} {
    set runs [madeRuns {*}$args]
    set rows [concat [::first_look::rows $::idealHands $runs] [::first_look::idealRows $runs $corner]]
    ::first_look::closing $rows {coefficient ideal injection overlap}
}

proc idealOutcomes {corner args} {
    lmap row [::first_look::idealRows [madeRuns {*}$args] $corner] {dict get $row outcome}
}

test first_look-9.1 {at tt a coefficient 0.499 % from the ideal passes, high and low} -body {
    list [idealOutcomes tt in [madeRun 1.00499 0.05] l2 [madeRun 0.2487525 0.12]] \
        [idealVerdict tt in [madeRun 1.00499 0.05] l2 [madeRun 0.2487525 0.12]]
} -result {{pass pass pass} {first_look: PASS}}

test first_look-9.2 {at tt a coefficient 0.501 % above the ideal fails} -body {
    list [idealOutcomes tt in [madeRun 1.00501 0.05]] [idealVerdict tt in [madeRun 1.00501 0.05]]
} -result {{fail pass pass} {first_look: FAIL a_in 1.0050 is +0.50 % from the ideal 1, bar 0.5 % at tt}}

test first_look-9.3 {at tt a coefficient 0.501 % below the ideal fails} -body {
    idealVerdict tt l2 [madeRun 0.2487475 0.12]
} -result {first_look: FAIL a_l2 0.2487 is -0.50 % from the ideal 0.25, bar 0.5 % at tt}

test first_look-9.4 {at ss_high_3v0_m40 a coefficient 1.99 % from the ideal passes, high and low} -body {
    list [idealOutcomes ss_high_3v0_m40 in [madeRun 1.0199 0.05] l1 [madeRun 0.245025 0.05]] \
        [idealVerdict ss_high_3v0_m40 in [madeRun 1.0199 0.05] l1 [madeRun 0.245025 0.05]]
} -result {{pass pass pass} {first_look: PASS}}

test first_look-9.5 {at ss_high_3v0_m40 a coefficient 2.01 % above the ideal fails} -body {
    idealVerdict ss_high_3v0_m40 l1 [madeRun 0.255025 0.05]
} -result {first_look: FAIL a_l1 0.2550 is +2.01 % from the ideal 0.25, bar 2.0 % at ss_high_3v0_m40}

test first_look-9.6 {at ss_high_3v0_m40 a coefficient 2.01 % below the ideal fails} -body {
    idealVerdict ss_high_3v0_m40 in [madeRun 0.9799 0.05]
} -result {first_look: FAIL a_in 0.9799 is -2.01 % from the ideal 1, bar 2.0 % at ss_high_3v0_m40}

test first_look-9.7 {every other corner takes the 2 % bar} -body {
    lmap corner [dict keys $::onepoint::corners] {::first_look::bar $corner}
} -result {0.005 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02}

test first_look-9.8 {failing coefficients are named the furthest first in either order of the rows} -body {
    set runs [madeRuns in [madeRun 1.008 0.05] l1 [madeRun 0.247 0.05] l2 [madeRun 0.2525 0.12]]
    set rows [::first_look::idealRows $runs tt]
    list [dict get [::first_look::worst $rows ideal] path] [dict get [::first_look::worst [lreverse $rows] ideal] path] \
        [::first_look::idealFailures $rows] [expr {[::first_look::idealFailures [lreverse $rows]] eq [::first_look::idealFailures $rows]}]
} -result {l1 l1 {{a_l1 0.2470 is -1.20 % from the ideal 0.25, bar 0.5 % at tt} {a_l2 0.2525 is +1.00 % from the ideal 0.25, bar 0.5 % at tt} {a_in 1.0080 is +0.80 % from the ideal 1, bar 0.5 % at tt}} 1}

test first_look-9.9 {the worst of two unequal misses comes first whichever path holds it} -body {
    set first [::first_look::idealFailures [::first_look::idealRows [madeRuns in [madeRun 1.03 0.05] l2 [madeRun 0.25625 0.12]] sf_3v0_125]]
    set second [::first_look::idealFailures [::first_look::idealRows [madeRuns in [madeRun 1.025 0.05] l2 [madeRun 0.2575 0.12]] sf_3v0_125]]
    list [lmap failure $first {lindex $failure 0}] [lmap failure $second {lindex $failure 0}]
} -result {{a_in a_l2} {a_l2 a_in}}

test first_look-9.12 {a coefficient exactly on the bar passes} -body {
    list [idealOutcomes tt in [madeRun 1.005 0.05] l1 [madeRun 0.24875 0.05]] \
        [idealOutcomes ff_low_3v6_m40 in [madeRun 0.98 0.05] l2 [madeRun 0.255 0.12]]
} -result {{pass pass pass} {pass pass pass}}

test first_look-9.10 {a miss of the hand window and of the ideal bar are both named} -body {
    idealVerdict tt in [madeRun 1.04 0.05]
} -result {first_look: FAIL a_in 1.0400 is +4.00 % from 1.0000, limit 3 %, a_in 1.0400 is +4.00 % from the ideal 1, bar 0.5 % at tt}

test first_look-9.11 {the table shows the ideal rows with their bar} -body {
    set runs [madeRuns in [madeRun 1.01 0.05]]
    set lines [split [::first_look::table [::first_look::idealRows $runs fs_3v6_m40]] \n]
    lrange $lines 1 end
} -result {{in    ideal       1.0000    1.0100  +1.00 %          2.0 %         pass} {l1    ideal       0.2500    0.2500  +0.00 %          2.0 %         pass} {l2    ideal       0.2500    0.2500  +0.00 %          2.0 %         pass}}

# corner models
testConstraint kit [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A libs.tech combined]]}]

proc includes {text} {
    lmap {-> name} [regexp -all -inline -line {^\.include ".*/combined/(.*)"$} $text] {set name}
}

test first_look-10.1 {tt includes the typical sections and sets 3.3 V and 27 C} -constraints kit -body {
    set text [::onepoint::header tt]
    list [includes $text] [lrange [split [string trim $text] \n] end-2 end]
} -result {{continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice} {{.option seed=1 klu} {.temp 27} {.param vdd=3.3}}}

test first_look-10.2 {ss_low_3v0_m40 pairs ss devices with low resistors and capacitors} -constraints kit -body {
    set text [::onepoint::header ss_low_3v0_m40]
    list [lindex [includes $text] 0] [lindex [includes $text] 1] [lindex [includes $text] 2] [lrange [includes $text] end-3 end] \
        [lrange [split [string trim $text] \n] end-1 end]
} -result {continuous/parameters_fet_ss.spice continuous/parameters_res_low.spice continuous/parameters_cap_low.spice {corners/ss.spice corners/ss/specialized_cells.spice rescap/res_low__cap_low.spice rescap/res_low__cap_low__lin.spice} {{.temp -40} {.param vdd=3.0}}}

test first_look-10.3 {ff_low_3v6_125 and ss_high_3v0_125 take their own sections, supply and temperature} -constraints kit -body {
    lmap corner {ff_low_3v6_125 ss_high_3v0_125 sf_3v0_125 fs_3v6_m40} {
        set text [::onepoint::header $corner]
        list [lindex [includes $text] 0] [lindex [includes $text] end] [lrange [split [string trim $text] \n] end-1 end]
    }
} -result {{continuous/parameters_fet_ff.spice rescap/res_low__cap_low__lin.spice {{.temp 125} {.param vdd=3.6}}} {continuous/parameters_fet_ss.spice rescap/res_high__cap_high__lin.spice {{.temp 125} {.param vdd=3.0}}} {continuous/parameters_fet_sf.spice rescap/res_typical__cap_typical__lin.spice {{.temp 125} {.param vdd=3.0}}} {continuous/parameters_fet_fs.spice rescap/res_typical__cap_typical__lin.spice {{.temp -40} {.param vdd=3.6}}}}

test first_look-10.4 {a kit without the corner's sections is refused} -body {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [file join $::runsDirectory nokit]
    set status [catch {::onepoint::header tt} message]
    if {$saved eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $saved
    }
    list $status $message
} -match glob -result {1 {no model file */nokit/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice for the corner tt}}

test first_look-10.5 {a run without a corner needs its models from the caller} -body {
    ::onepoint::simulate [cases stub.spice] [cases stub.spice] summer.spice [runFolder no_models] "" {}
} -returnCodes error -result {no corner and no models.spice for the run}

# overlap resolution
# the case summer drives its gate nodes with ideal pulses that overlap by 0.5 ns a cycle, so three
# cycles read 1.5 ns at the 0.1 ns grid although the run steps at 1 ns.
test first_look-11.1 {an overlap of 0.5 ns a cycle is read to 0.1 ns with the 1 ns step} -constraints simulator -body {
    lassign [::first_look::measure [cases gates.spice] [cases params.tcl] [runFolder gates] tt] hands runs
    set run [dict get $runs in]
    set others 0.0
    foreach name [::first_look::pairs] {
        if {$name ne "overlap_ph1_on_ph2_on_ns"} {
            set others [expr {$others + [dict get $run $name]}]
        }
    }
    list [format %.1f [dict get $run overlap_ph1_on_ph2_on_ns]] $others
} -result {1.5 0.0}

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

# both polarities
proc polarityRun {held after gap {overlaps {}}} {
    set run [dict create sum_held_v $held sum_after_v $after gap_after_ns $gap]
    foreach name [::first_look::pairs] {
        dict set run $name 0.0
    }
    return [dict merge $run $overlaps]
}

test first_look-12.1 {the two polarities give the path reading and the offset} -body {
    set run [::first_look::combine [polarityRun 0.5004 0.5204 9.4] [polarityRun -0.4996 -0.5196 9.4]]
    list [format %.4f [dict get $run sum_held_v]] [format %.4f [dict get $run sum_after_v]] \
        [format %.2e [dict get $run offset_v]]
} -result {0.5000 0.5200 4.00e-04}

test first_look-12.2 {the longer overlap and the shorter gap of the two polarities are kept, in both orders} -body {
    set first [polarityRun 0.5 0.52 9.4 {overlap_ph1_on_ph2_on_ns 0.3}]
    set second [polarityRun -0.5 -0.52 8.1 {overlap_ph1_on_ph2_on_ns 0.7}]
    set one [::first_look::combine $first $second]
    set two [::first_look::combine $second $first]
    list [dict get $one overlap_ph1_on_ph2_on_ns] [dict get $one gap_after_ns] \
        [dict get $two overlap_ph1_on_ph2_on_ns] [dict get $two gap_after_ns]
} -result {0.7 8.1 0.7 8.1}

test first_look-12.3 {a value of -ideal other than yes or no fails before any simulation} -body {
    set folder [runFolder ideal_maybe]
    file delete -force $folder
    set run [bench -netlist [cases stub.spice] -params [cases params.tcl] -dir $folder -ideal maybe]
    list [dict get $run status] [dict get $run closing] [file exists $folder]
} -result {2 {first_look: FAIL cannot run: -ideal takes yes or no, not "maybe"} 0}

cleanupTests
