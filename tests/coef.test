package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches coef.tcl]
set casesDirectory [file join $here cases coef]
set runsDirectory [file join $root build tests coef]
set extracted [file join $root build extracted summer.spice]
set modelCases [file join $here cases loop_bench]
set standIn [file join $modelCases model.py]
set modelSettings {LOOP_MODEL_OUTPUT LOOP_MODEL_COMPLAINT LOOP_MODEL_STATUS LOOP_MODEL_SIGNAL}

source $benchScript

proc cases {name} {
    file join $::casesDirectory $name
}

proc modelCase {name} {
    file join $::modelCases $name
}

# an empty run folder
proc runFolder {name} {
    set folder [file join $::runsDirectory $name]
    file delete -force $folder
    return $folder
}

# run the bench as a child with the signoff variables and those of the fake
# simulator and the stand-in model cleared, then those of environment set
proc bench {environment args} {
    set names [list SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_SEED FAKE_NGSPICE_LOGS FAKE_NGSPICE_STATUS \
        {*}$::modelSettings {*}[dict keys $environment]]
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
    }
    dict for {name value} $environment {
        set ::env($name) $value
    }
    try {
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
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
    return [dict create status $status closing [lindex [split $output \n] end] output $output]
}

# the environment of a signoff run of the bench on a case summer
proc signoffRun {netlist folder} {
    dict create SIGNOFF_DIR $folder SIGNOFF_HEADER [cases header.spice] SIGNOFF_NETLIST $netlist
}

# a stand-in for ngspice that prints the log named for its run folder in
# FAKE_NGSPICE_LOGS and exits with FAKE_NGSPICE_STATUS
proc fakeSimulator {} {
    set folder [file join $::runsDirectory bin]
    file mkdir $folder
    set path [file join $folder ngspice]
    set script {#!TCLSH
set name [file tail [pwd]]
if {![dict exists $env(FAKE_NGSPICE_LOGS) $name]} {
    puts "no log for the run folder $name"
    exit 3
}
set channel [open [dict get $env(FAKE_NGSPICE_LOGS) $name]]
puts -nonewline [read $channel]
close $channel
exit [expr {[info exists env(FAKE_NGSPICE_STATUS)] ? $env(FAKE_NGSPICE_STATUS) : 0}]
}
    ::onepoint::writeFile $path [string map [list TCLSH [info nameofexecutable]] $script]
    file attributes $path -permissions 0755
    return $folder
}

# the fake simulator ahead of the rest of PATH, which must still hold python3
proc fakeRun {folder log args} {
    dict merge [signoffRun [cases summer.spice] $folder] \
        [dict create PATH [fakeSimulator]:$::env(PATH) FAKE_NGSPICE_LOGS [list coef $log]] $args
}

proc lines {path} {
    split [string trimright [::onepoint::readFile $path] \n] \n
}

# hand estimate of the loss: the in-band NTF scales as 0.25/a_l2 and the STF stays at one
proc handLoss {a_l2} {
    expr {20.0 * log10(0.25 / $a_l2)}
}

# figures printed as name = value
proc figures {output} {
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

# made-up readings, each path off its ideal sum in its own way
proc readings {args} {
    dict merge [dict create sum_1 0.5012 sum_2 -0.4988 sum_3 0.1275 sum_4 -0.1245 \
        sum_5 0.1230 sum_6 -0.1250 window_gain 0.58] $args
}

proc rounded {values {digits 6}} {
    dict map {name value} $values {format %.${digits}g $value}
}

# made-up gate and window figures, clean unless changed
proc gates {args} {
    set measured [dict create window_before_ns 4.3 window_after_ns 7.8]
    foreach case {1 2 3 4 5 6} {
        dict set measured read_$case [expr {$case * 400 + 181.7}]
    }
    foreach name [::coef::pairs] {
        dict set measured $name 0.0
    }
    dict merge $measured $args
}

# the points of each source in the drive as time and value pairs
proc sources {text} {
    set points [dict create]
    foreach {-> name values} [regexp -all -inline -line {^(v\w+) \w+ vcm pwl\((.*)\)$} $text] {
        dict set points $name $values
    }
    return $points
}

proc times {points} {
    lmap {time value} $points {set time}
}

# the value a source holds at each read point, nanoseconds given
proc held {points reads} {
    lmap read $reads {
        set value ""
        foreach {time level} $points {
            if {[string trimright $time n] <= $read} {
                set value $level
            }
        }
        set value
    }
}

# drive
test coef-1.1 {every source changes between the fall of ph1d and the rise of ph2 before each case} -body {
    set points [sources [::coef::driveText 50.00 1]]
    set lists {}
    foreach name {vinp vinn vl1p vl1n} {
        lappend lists [times [dict get $points $name]]
    }
    foreach name {vl2p vl2n} {
        lappend lists [lrange [times [dict get $points $name]] 0 end-2]
    }
    lsort -unique $lists
} -result {{0 599.5n 600.5n 999.5n 1000.5n 1399.5n 1400.5n 1799.5n 1800.5n 2199.5n 2200.5n}}

test coef-1.2 {with two cycles a case lasts two periods} -body {
    lrange [times [dict get [sources [::coef::driveText 50.00 2]] vl2n]] 1 end
} -result {999.5n 1000.5n 1799.5n 1800.5n 2599.5n 2600.5n 3399.5n 3400.5n 4199.5n 4200.5n 4986n 4987n}

test coef-1.3 {each path is driven to +0.5 V and -0.5 V in its own two cases and held at zero otherwise} -body {
    set points [sources [::coef::driveText 50.00 1]]
    set reads {580 980 1380 1780 2180 2580}
    lmap name {vinp vl1p vl2p} {held [dict get $points $name] $reads}
} -result {{0.25 -0.25 0.0 0.0 0.0 0.0} {0.0 0.0 0.25 -0.25 0.0 0.0} {0.0 0.0 0.0 0.0 0.25 -0.25}}

test coef-1.4 {l2 steps by 0.5 V after the read point of the sixth case and before ph1d falls} -body {
    set one [lrange [dict get [sources [::coef::driveText 50.00 1]] vl2p] end-3 end]
    set two [lrange [dict get [sources [::coef::driveText 50.00 2]] vl2p] end-3 end]
    list $one $two
} -result {{2586n -0.25 2587n 0.0} {4986n -0.25 4987n 0.0}}

test coef-1.5 {every n source is the negative of its p source, the window step included} -body {
    set points [sources [::coef::driveText 50.00 1]]
    lmap {plus minus} {vinp vinn vl1p vl1n vl2p vl2n} {
        set negated [lmap {time value} [dict get $points $plus] {list $time [expr {-$value}]}]
        expr {[concat {*}$negated] eq [dict get $points $minus] ? "negative" : "[dict get $points $minus]"}
    }
} -result {negative negative negative}

test coef-1.6 {the drive sets the load, the period, the cycles, the stop and the window} -body {
    lsearch -all -inline [split [::coef::driveText 48.5 2] \n] .param*
} -result {{.param cq=48.5f} {.param period=400n} {.param cycles=2} {.param stop=5000.0n} {.param window_step=4986n} {.param window_drive=0.5}}

test coef-1.7 {the generator the deck includes has the edges the drive is timed against} -body {
    expr {[::onepoint::readFile $::coef::generator] eq [::phasegen::subckt [::phasegen::settings {}]]}
} -result 1

# coefficients and offset
test coef-2.1 {each coefficient comes from its own two cases, and the offset from the input cases} -body {
    rounded [::coef::results [readings]]
} -result {a_in 1 a_l1 0.252 a_l2 0.248 vos_in_mv 1.2 vos_abs_mv 1.2 l2_window_gain 0.58}

test coef-2.2 {an offset below zero keeps its sign and its magnitude is the absolute offset} -body {
    rounded [::coef::results [readings sum_1 0.4988 sum_2 -0.5012]]
} -result {a_in 1 a_l1 0.252 a_l2 0.248 vos_in_mv -1.2 vos_abs_mv 1.2 l2_window_gain 0.58}

test coef-2.3 {readings swapped within each pair give negative coefficients} -body {
    rounded [::coef::results [readings sum_1 -0.4988 sum_2 0.5012 sum_3 -0.1245 sum_4 0.1275 sum_5 -0.1250 sum_6 0.1230]]
} -result {a_in -1 a_l1 -0.252 a_l2 -0.248 vos_in_mv -1.2 vos_abs_mv 1.2 l2_window_gain 0.58}

test coef-2.4 {the offset is referred to the input through a_in} -body {
    rounded [::coef::results [readings sum_1 0.2512 sum_2 -0.2488]]
} -result {a_in 0.5 a_l1 0.252 a_l2 0.248 vos_in_mv 2.4 vos_abs_mv 2.4 l2_window_gain 0.58}

test coef-2.5 {a missing reading is an error} -body {
    ::coef::results [dict remove [readings] sum_5]
} -returnCodes error -result {key "sum_5" not known in dictionary}

test coef-2.6 {a missing window gain is an error} -body {
    ::coef::results [dict remove [readings] window_gain]
} -returnCodes error -result {key "window_gain" not known in dictionary}

test coef-2.7 {an input path that does not move the sum is refused or fails} -body {
    set measured [readings sum_1 0.0012 sum_2 0.0012]
    if {[catch {::coef::results $measured} values]} {
        return refused
    }
    lindex [split [::coef::report $values [::coef::faults [gates]]] \n] end
} -match regexp -result {^(refused|coef: FAIL .*)$}

# faults
test coef-3.1 {no overlap and the window figures clear of their margins give no fault} -body {
    ::coef::faults [gates]
} -result {}

test coef-3.2 {an overlap of one grid step fails and names the pair} -body {
    ::coef::faults [gates overlap_ph1d_off_ph2d_on_ns 0.1]
} -result {{gate overlap ph1d_off_ph2d_on 0.1 ns}}

test coef-3.3 {an overlap a hair above zero fails and names the pair} -body {
    ::coef::faults [gates overlap_ph1_on_ph2_on_ns 0.001]
} -match glob -result {{gate overlap ph1_on_ph2_on * ns}}

test coef-3.4 {every overlapping pair is named, whatever the order of the figures} -body {
    set forward [dict merge [gates] {overlap_ph1_on_ph2d_off_ns 0.3 overlap_ph1d_on_ph2_off_ns 1.2}]
    set backward [dict merge [gates] {overlap_ph1d_on_ph2_off_ns 1.2 overlap_ph1_on_ph2d_off_ns 0.3}]
    list [::coef::faults $forward] [::coef::faults $backward]
} -result [lrepeat 2 {{gate overlap ph1_on_ph2d_off 0.3 ns} {gate overlap ph1d_on_ph2_off 1.2 ns}}]

test coef-3.5 {each of the twelve pairs is checked} -body {
    lmap name [::coef::pairs] {
        llength [::coef::faults [gates $name 0.1]]
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test coef-3.6 {window figures just inside their margins pass, and exactly on them too} -body {
    list [::coef::faults [gates window_before_ns 0.51 window_after_ns 4.01]] \
        [::coef::faults [gates window_before_ns 0.5 window_after_ns 4.0]]
} -result {{} {}}

test coef-3.7 {a window step 0.49 ns after the early read fails} -body {
    ::coef::faults [gates window_before_ns 0.49]
} -result {{window step 0.49 ns from the before read, under 0.5 ns}}

test coef-3.8 {a window step 3.99 ns before the late read fails} -body {
    ::coef::faults [gates window_after_ns 3.99]
} -result {{window step 3.99 ns from the after read, under 4.0 ns}}

test coef-3.10 {a read just inside its case's window passes, and one just outside or in a later period fails} -body {
    list [::coef::faults [gates read_2 970.01 read_5 2194.99]] \
        [::coef::faults [gates read_2 970.0]] \
        [::coef::faults [gates read_3 1395.0]] \
        [::coef::faults [gates read_1 980.1]]
} -result {{} {{read of case 2 at 970.0 ns, outside 170 to 195 ns of its period}} {{read of case 3 at 1395.0 ns, outside 170 to 195 ns of its period}} {{read of case 1 at 980.1 ns, outside 170 to 195 ns of its period}}}

test coef-3.11 {with two cycles a case is read in every second period} -body {
    list [::coef::faults [gates read_2 1781.7 read_1 981.7 read_3 2581.7 read_4 3381.7 read_5 4181.7 read_6 4981.7] 2] \
        [::coef::faults [gates] 2]
} -match glob -result {{} {{read of case 1 at 581.7 ns*} * {read of case 6 at 2581.7 ns*}}}

test coef-3.12 {garbled window and read figures are faults, not passes} -body {
    ::coef::faults [gates window_before_ns abc read_4 xyz]
} -result {{read of case 4 at xyz ns, outside 170 to 195 ns of its period} {window_before_ns is "abc", not a number}}

test coef-3.9 {a window step before the early read fails, and both sides are named} -body {
    ::coef::faults [gates window_before_ns -1.2 window_after_ns 2.0 overlap_ph1d_on_ph2d_on_ns 0.2]
} -result {{gate overlap ph1d_on_ph2d_on 0.2 ns} {window step -1.20 ns from the before read, under 0.5 ns} {window step 2.00 ns from the after read, under 4.0 ns}}

test coef-3.10 {a missing window figure is an error} -body {
    ::coef::faults [dict remove [gates] window_after_ns]
} -returnCodes error -result {key "window_after_ns" not known in dictionary}

test coef-3.11 {a missing overlap figure is an error} -body {
    ::coef::faults [dict remove [gates] overlap_ph1d_off_ph2d_off_ns]
} -returnCodes error -result {key "overlap_ph1d_off_ph2d_off_ns" not known in dictionary}

# inputs that cannot run
test coef-4.1 {a log without the later window figures fails without a verdict} -body {
    set run [bench [fakeRun [runFolder truncated] [cases truncated.txt]]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {coef: FAIL cannot run: ngspice printed no window_before_ns}}

test coef-4.2 {a garbled reading fails without a verdict} -body {
    set run [bench [fakeRun [runFolder garbled] [cases garbled.txt]]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {coef: FAIL cannot run: ngspice printed sum_4 = "-1.24@500e-0 1", not a number}}

test coef-4.3 {a simulator that exits non-zero fails although its log is complete} -body {
    set run [bench [fakeRun [runFolder crashed] [cases run.txt] FAKE_NGSPICE_STATUS 139]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {coef: FAIL cannot run: ngspice failed in */crashed/coef: child process exited abnormally}}

test coef-4.4 {the complete log of the fake simulator passes, so the three above fail on their logs alone} -body {
    set folder [runFolder complete]
    set run [bench [fakeRun $folder [cases run.txt] SIGNOFF_SEED 4]]
    list [dict get $run status] [rounded [dict remove [figures [dict get $run output]] l2_window_gain]] \
        [dict get $run closing] [string trim [::onepoint::readFile [file join $folder coef report.txt]]]
} -result [list 0 {a_in 1 a_l1 0.252 a_l2 0.248 vos_in_mv 1.2 vos_abs_mv 1.2} {coef: PASS} \
    "a_in = 1\na_l1 = 0.252\na_l2 = 0.248\nvos_in_mv = 1.2\nvos_abs_mv = 1.2\nl2_window_gain = 0.58\ncoef: PASS"]

test coef-4.5 {no simulator on PATH fails} -body {
    set environment [fakeRun [runFolder no_simulator] [cases run.txt]]
    dict set environment PATH [file join $::runsDirectory nokit]
    set run [bench $environment]
    list [dict get $run status] [dict get $run closing]
} -result {2 {coef: FAIL cannot run: ngspice is not on PATH}}

test coef-4.6 {-cycles 3 fails before any simulation} -body {
    set folder [runFolder cycles]
    set run [bench {} -netlist [cases summer.spice] -dir $folder -cycles 3]
    list [dict get $run status] [dict get $run closing] [file exists $folder]
} -result {2 {coef: FAIL cannot run: -cycles takes 1 or 2, not "3"} 0}

test coef-4.7 {under signoff a header that names no file fails} -body {
    set environment [signoffRun [cases summer.spice] [runFolder no_header]]
    dict set environment SIGNOFF_HEADER [cases absent.spice]
    set run [bench $environment]
    list [dict get $run status] [dict get $run closing]
} -result {2 {coef: FAIL cannot run: SIGNOFF_HEADER names no file}}

test coef-4.8 {under signoff a netlist that names no file fails} -body {
    set run [bench [signoffRun [cases absent.spice] [runFolder no_netlist]]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {coef: FAIL cannot run: SIGNOFF_NETLIST names no file}}

test coef-4.9 {a missing netlist fails} -body {
    set run [bench {} -netlist [cases absent.spice] -dir [runFolder absent]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {coef: FAIL cannot run: no netlist */absent.spice}}

test coef-4.10 {an unknown corner fails} -body {
    set run [bench {} -netlist [cases summer.spice] -dir [runFolder nokit] -corner nokit]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {coef: FAIL cannot run: unknown corner "nokit", *}}

# case summers
test coef-5.1 {a summer of ideal sources on the generator's phases reads back its coefficients and offset} -body {
    set environment [dict merge [signoffRun [cases summer.spice] [runFolder ideal]] \
        [list LOOP_MODEL_OUTPUT [modelCase model_complete.txt]]]
    set run [bench $environment -model $::standIn]
    set values [dict filter [figures [dict get $run output]] key a_* vos_* l2_*]
    list [dict get $run status] [rounded $values 4] [dict get $run closing]
} -result {0 {a_in 1 a_l1 0.25 a_l2 0.25 vos_in_mv 0.5 vos_abs_mv 0.5 l2_window_gain 0.25} {coef: PASS}}

test coef-5.2 {gate nodes where ph2_on rises 0.5 ns before ph1d_on falls fail on that pair alone} -body {
    set run [bench [signoffRun [cases gates.spice] [runFolder gates]] -model $::standIn]
    list [dict get $run status] [dict get $run closing]
} -result {1 {coef: FAIL gate overlap ph1d_on_ph2_on 3.5 ns}}

test coef-5.3 {ph1d falling at 190 ns leaves the window step too close to the late read} -body {
    set run [bench [signoffRun [cases window.spice] [runFolder window]] -model $::standIn]
    list [dict get $run status] [dict get $run closing]
} -result {1 {coef: FAIL window step 1.10 ns from the after read, under 4.0 ns}}

# loop model at the corners
test coef-7.1 {at a corner the bench prints the coefficients, the model's figures and a pass, and keeps the model's files} -body {
    set folder [runFolder corner]
    set run [bench [fakeRun $folder [cases run.txt] SIGNOFF_SEED "" LOOP_MODEL_OUTPUT [modelCase model_negative.txt]] \
        -model $::standIn]
    list [dict get $run status] [dict get $run output] [lines [file join $folder coef loop coefficients.txt]] \
        [expr {[string trim [::onepoint::readFile [file join $folder coef report.txt]]] eq [dict get $run output]}]
} -result [list 0 "a_in = 1\na_l1 = 0.252\na_l2 = 0.248\nvos_in_mv = 1.2\nvos_abs_mv = 1.2\nl2_window_gain = 0.58\nsqnr_ideal_db = 112.8702\nsqnr_db = 113.1724\nsqnr_loss_db = -0.3022\ncoef: PASS" \
    {{a_in = 1} {a_l1 = 0.252} {a_l2 = 0.248}} 1]

test coef-7.2 {a mismatch sample runs no model and prints no figure of it} -body {
    set folder [runFolder sample]
    set run [bench [fakeRun $folder [cases run.txt] SIGNOFF_SEED 7 LOOP_MODEL_OUTPUT [modelCase model_negative.txt]] \
        -model $::standIn]
    list [dict get $run status] [dict exists [figures [dict get $run output]] sqnr_loss_db] \
        [file exists [file join $folder coef loop]] [dict get $run closing]
} -result {0 0 0 {coef: PASS}}

test coef-7.3 {a failed model run fails the bench and leaves no report} -body {
    set folder [runFolder model_failed]
    set run [bench [fakeRun $folder [cases run.txt] LOOP_MODEL_OUTPUT [modelCase model_complete.txt] \
        LOOP_MODEL_COMPLAINT {Traceback: ZeroDivisionError} LOOP_MODEL_STATUS 1] -model $::standIn]
    list [dict get $run status] [dict get $run output] [file exists [file join $folder coef report.txt]]
} -result {2 {coef: FAIL cannot run: the model exited with status 1: Traceback: ZeroDivisionError} 0}

test coef-7.4 {a garbled model output fails the bench} -body {
    set run [bench [fakeRun [runFolder model_garbled] [cases run.txt] LOOP_MODEL_OUTPUT [modelCase model_garbled.txt]] \
        -model $::standIn]
    list [dict get $run status] [dict get $run output]
} -result {2 {coef: FAIL cannot run: the model printed "sqnr_db = 112.66.80" on line 2, not name = number}}

test coef-7.5 {a model output without sqnr_loss_db fails the bench} -body {
    set run [bench [fakeRun [runFolder model_no_loss] [cases run.txt] LOOP_MODEL_OUTPUT [modelCase model_no_loss.txt]] \
        -model $::standIn]
    list [dict get $run status] [dict get $run output]
} -result {2 {coef: FAIL cannot run: the model printed no sqnr_loss_db}}

test coef-7.6 {a gate overlap fails the bench before the model runs} -body {
    set folder [runFolder overlap]
    set run [bench [fakeRun $folder [cases overlap.txt] LOOP_MODEL_OUTPUT [modelCase model_complete.txt]] \
        -model $::standIn]
    list [dict get $run status] [dict exists [figures [dict get $run output]] sqnr_loss_db] \
        [file exists [file join $folder coef loop]] [dict get $run closing]
} -result {1 0 0 {coef: FAIL gate overlap ph1d_on_ph2_on 3.5 ns}}

test coef-7.7 {a failed run leaves no model file or report of an earlier run in its folder} -body {
    set folder [runFolder again]
    set first [bench [fakeRun $folder [cases run.txt] LOOP_MODEL_OUTPUT [modelCase model_complete.txt]] -model $::standIn]
    set second [bench [fakeRun $folder [cases run.txt] FAKE_NGSPICE_STATUS 139] -model $::standIn]
    list [dict get $first status] [dict get $second status] [file exists [file join $folder coef loop]] \
        [file exists [file join $folder coef report.txt]]
} -result {0 2 0 0}

test coef-7.8 {no python3 on PATH fails the bench at a corner} -body {
    set environment [fakeRun [runFolder no_python] [cases run.txt]]
    dict set environment PATH [fakeSimulator]
    set run [bench $environment -model $::standIn]
    list [dict get $run status] [dict get $run output]
} -result {2 {coef: FAIL cannot run: python3 is not on PATH}}

test coef-7.9 {a missing model script fails the bench at a corner} -body {
    set run [bench [fakeRun [runFolder no_model] [cases run.txt]] -model [modelCase absent.py]]
    list [dict get $run status] [dict get $run output]
} -match glob -result {2 {coef: FAIL cannot run: no loop model */absent.py}}

# extracted summer
test coef-6.1 {the extracted summer at tt gives every figure and each coefficient within 0.5 % of 1, 0.25 and 0.25} -body {
    set folder [runFolder extracted]
    set run [bench {} -netlist $::extracted -corner tt -dir $folder]
    set values [figures [dict get $run output]]
    set numbers [lmap name {a_in a_l1 a_l2 vos_in_mv vos_abs_mv l2_window_gain sqnr_ideal_db sqnr_db sqnr_loss_db} {
        expr {[dict exists $values $name] && [::onepoint::isNumber [dict get $values $name]] ? $name : "no $name"}
    }]
    set coefficients [lmap {name ideal} {a_in 1.0 a_l1 0.25 a_l2 0.25} {
        set value [dict get $values $name]
        expr {abs($value / $ideal - 1.0) <= 0.005 ? "$name within" : "$name $value"}
    }]
    set magnitude [expr {[dict get $values vos_abs_mv] == abs([dict get $values vos_in_mv])}]
    set report [string trim [::onepoint::readFile [file join $folder report.txt]]]
    list [dict get $run status] [dict get $run closing] $numbers $coefficients $magnitude \
        [expr {$report eq [dict get $run output]}]
} -result {0 {coef: PASS} {a_in a_l1 a_l2 vos_in_mv vos_abs_mv l2_window_gain sqnr_ideal_db sqnr_db sqnr_loss_db} {{a_in within} {a_l1 within} {a_l2 within}} 1 1}

test coef-6.2 {the same run gives the model the printed coefficients and a loss within 0.1 dB of the hand estimate} -body {
    set folder [file join $::runsDirectory extracted]
    set output [split [::onepoint::readFile [file join $folder report.txt]] \n]
    set values [figures [join $output \n]]
    set loss [dict get $values sqnr_loss_db]
    set hand [handLoss [dict get $values a_l2]]
    list [expr {[lines [file join $folder loop coefficients.txt]] eq [lrange $output 0 2]}] \
        [expr {abs($loss - $hand) <= 0.1 ? "within" : "$loss dB against $hand dB"}]
} -result {1 within}

cleanupTests
