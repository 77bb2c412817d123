package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches loop.tcl]
set casesDirectory [file join $here cases loop_bench]
set runsDirectory [file join $root build tests loop_bench]
set extracted [file join $root build extracted summer.spice]
set standIn [file join $casesDirectory model.py]
set modelSettings {LOOP_MODEL_OUTPUT LOOP_MODEL_COMPLAINT LOOP_MODEL_STATUS LOOP_MODEL_SIGNAL}

source $benchScript

proc cases {name} {
    file join $::casesDirectory $name
}

# an empty run folder
proc runFolder {name} {
    set folder [file join $::runsDirectory $name]
    file delete -force $folder
    return $folder
}

# set the named variables of the environment for the length of a script, the
# others of names cleared, and put every one back afterwards
proc withEnvironment {names environment script} {
    set names [concat $names [dict keys $environment]]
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
        uplevel 1 $script
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
}

# run the bench as a child with the signoff, fake simulator and stand-in model
# variables cleared, then those of environment set
proc bench {environment args} {
    set names [list SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST FAKE_NGSPICE_LOGS FAKE_NGSPICE_STATUS {*}$::modelSettings]
    withEnvironment $names $environment {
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
    }
    return [dict create status $status closing [lindex [split $output \n] end] output $output]
}

# the environment of a signoff run of the bench on the case summer
proc signoffRun {folder} {
    dict create SIGNOFF_DIR $folder SIGNOFF_HEADER [cases header.spice] SIGNOFF_NETLIST [cases summer.spice]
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
    dict merge [signoffRun $folder] \
        [dict create PATH [fakeSimulator]:$::env(PATH) FAKE_NGSPICE_LOGS [list coef [cases $log]]] $args
}

# the stand-in model in a run folder of its own, with its settings
proc standInRun {name settings {values ""}} {
    if {$values eq ""} {
        set values {a_in 1.0 a_l1 0.25 a_l2 0.252}
    }
    set folder [runFolder $name]
    withEnvironment $::modelSettings $settings {
        set status [catch {::loop::runModel $folder $values $::standIn} result]
    }
    list $status $result
}

# the worktree's own model on the given coefficients
proc modelRun {name values} {
    withEnvironment $::modelSettings {} {
        ::loop::runModel [runFolder $name] $values
    }
}

# figures printed as name = value
proc figures {output} {
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

proc lines {path} {
    split [string trimright [::onepoint::readFile $path] \n] \n
}

proc caseText {name} {
    ::onepoint::readFile [cases $name]
}

proc modelText {ideal sqnr loss} {
    return "sqnr_ideal_db = $ideal\nsqnr_db = $sqnr\nsqnr_loss_db = $loss\n"
}

# hand estimate of the loss: the in-band NTF scales as 0.25/a_l2 and the STF stays at one
proc handLoss {a_l2} {
    expr {20.0 * log10(0.25 / $a_l2)}
}

# model output
test loop_bench-1.1 {a complete output gives the three figures and keeps its extra figures in order} -body {
    ::loop::readModel [caseText model_complete.txt]
} -result {sqnr_ideal_db 112.8702 sqnr_db 112.6680 sqnr_loss_db 0.2022 records 128 w_peak_fs 0.7971}

test loop_bench-1.2 {a negative loss keeps its sign} -body {
    dict get [::loop::readModel [caseText model_negative.txt]] sqnr_loss_db
} -result -0.3022

test loop_bench-1.3 {an output without sqnr_loss_db is an error} -body {
    ::loop::readModel [caseText model_no_loss.txt]
} -returnCodes error -result {the model printed no sqnr_loss_db}

test loop_bench-1.4 {a garbled number is an error that names its line} -body {
    ::loop::readModel [caseText model_garbled.txt]
} -returnCodes error -result {the model printed "sqnr_db = 112.66.80" on line 2, not name = number}

test loop_bench-1.5 {numbers that are not finite, carry a unit or are missing are errors} -body {
    lmap value {nan inf -inf 1e999 0x70 {0.2022 dB} {} 0.2022,0} {
        list $value [catch {::loop::readModel [modelText 112.8702 112.6680 $value]}]
    }
} -result {{nan 1} {inf 1} {-inf 1} {1e999 1} {0x70 1} {{0.2022 dB} 1} {{} 1} {0.2022,0 1}}

test loop_bench-1.6 {a repeated figure is an error} -body {
    ::loop::readModel [caseText model_repeated.txt]
} -returnCodes error -result {the model printed sqnr_loss_db twice}

test loop_bench-1.7 {a repeated extra figure is an error too} -body {
    ::loop::readModel "[caseText model_complete.txt]records = 64\n"
} -returnCodes error -result {the model printed records twice}

test loop_bench-1.8 {an extra line that is not name = number is an error} -body {
    ::loop::readModel [caseText model_text.txt]
} -returnCodes error -result {the model printed "stimulus: -6 dBFS sine at 2899.7 Hz" on line 4, not name = number}

test loop_bench-1.9 {a figure named as a coefficient is an error} -body {
    ::loop::readModel [caseText model_coefficient.txt]
} -returnCodes error -result {the model printed a_l2, which the coef run gives}

test loop_bench-1.10 {an empty output is an error} -body {
    ::loop::readModel ""
} -returnCodes error -result {the model printed no sqnr_ideal_db}

test loop_bench-1.11 {a loss within 1e-3 dB of the ideal less the extracted SQNR passes, either side} -body {
    list [dict get [::loop::readModel [modelText 112.8702 112.6680 0.2031]] sqnr_loss_db] \
        [dict get [::loop::readModel [modelText 112.8702 112.6680 0.2013]] sqnr_loss_db]
} -result {0.2031 0.2013}

test loop_bench-1.12 {a loss 1.1e-3 dB off the ideal less the extracted SQNR fails, either side} -body {
    list [catch {::loop::readModel [modelText 112.8702 112.6680 0.2033]} message] $message \
        [catch {::loop::readModel [modelText 112.8702 112.6680 0.2011]}]
} -result {1 {the model printed sqnr_loss_db = 0.2033, not sqnr_ideal_db - sqnr_db = 0.2022} 1}

test loop_bench-1.13 {a loss of the wrong sign fails} -body {
    ::loop::readModel [modelText 112.8702 113.1724 0.3022]
} -returnCodes error -result {the model printed sqnr_loss_db = 0.3022, not sqnr_ideal_db - sqnr_db = -0.3022}

# coefficient file
test loop_bench-2.1 {the file holds the three coefficients as name = number and nothing of the rest} -body {
    ::loop::coefficientText {a_in 0.99990651 a_l1 0.2502697 vos_in_mv 0.125 a_l2 0.24990044 l2_window_gain 0.58}
} -result "a_in = 0.9999065\na_l1 = 0.2502697\na_l2 = 0.2499004\n"

test loop_bench-2.2 {a missing coefficient is an error} -body {
    ::loop::coefficientText {a_in 1.0 a_l2 0.25}
} -returnCodes error -result {the coef run gave no a_l1}

test loop_bench-2.3 {a coefficient that is not a positive number is an error} -body {
    lmap value {-0.248 0 0.0 abc nan {}} {
        list $value [catch {::loop::coefficientText [list a_in 1.0 a_l1 0.25 a_l2 $value]} message] $message
    }
} -result {{-0.248 1 {a_l2 is "-0.248", not a positive number}} {0 1 {a_l2 is "0", not a positive number}} {0.0 1 {a_l2 is "0.0", not a positive number}} {abc 1 {a_l2 is "abc", not a positive number}} {nan 1 {a_l2 is "nan", not a positive number}} {{} 1 {a_l2 is "", not a positive number}}}

test loop_bench-2.4 {the model is given coefficients.txt in its run folder, with one BLAS thread} -body {
    lassign [standInRun given [list LOOP_MODEL_OUTPUT [cases model_complete.txt]] {a_in 1.0 a_l1 0.25 a_l2 0.252}] status
    set folder [file join $::runsDirectory given]
    list $status [lines [file join $folder coefficients.txt]] [lines [file join $folder seen.txt]]
} -result [list 0 {{a_in = 1} {a_l1 = 0.25} {a_l2 = 0.252}} \
    [list {--coefficients coefficients.txt} [file join $runsDirectory given] OPENBLAS_NUM_THREADS=1]]

test loop_bench-2.5 {the model's output is kept in its run folder} -body {
    standInRun kept [list LOOP_MODEL_OUTPUT [cases model_complete.txt]]
    expr {[::onepoint::readFile [file join $::runsDirectory kept model.txt]] eq [caseText model_complete.txt]}
} -result 1

# model runs
test loop_bench-3.1 {a model that exits with status 2 fails with its complaint} -body {
    standInRun refused {LOOP_MODEL_COMPLAINT {ciff2: coefficients.txt holds no a_l1} LOOP_MODEL_STATUS 2}
} -result {1 {the model exited with status 2: ciff2: coefficients.txt holds no a_l1}}

test loop_bench-3.2 {a model that exits non-zero after a complete output fails} -body {
    standInRun late [list LOOP_MODEL_OUTPUT [cases model_complete.txt] LOOP_MODEL_STATUS 1]
} -result {1 {the model exited with status 1}}

test loop_bench-3.3 {a model that is killed fails} -body {
    standInRun killed [list LOOP_MODEL_OUTPUT [cases model_complete.txt] LOOP_MODEL_SIGNAL kill]
} -result {1 {the model was killed by SIGKILL}}

test loop_bench-3.4 {a model that exits 0 with an incomplete output fails} -body {
    standInRun incomplete [list LOOP_MODEL_OUTPUT [cases model_no_loss.txt]]
} -result {1 {the model printed no sqnr_loss_db}}

test loop_bench-3.5 {a model that exits 0 and prints nothing fails} -body {
    standInRun silent {}
} -result {1 {the model printed no sqnr_ideal_db}}

test loop_bench-3.6 {a missing model script fails} -body {
    catch {::loop::runModel [runFolder absent] {a_in 1.0 a_l1 0.25 a_l2 0.25} [cases absent.py]} message
    list $message [file exists [file join $::runsDirectory absent coefficients.txt]]
} -match glob -result {{no loop model */absent.py} 0}

test loop_bench-3.7 {no python3 on PATH fails} -body {
    set folder [file join $::runsDirectory nokit]
    file mkdir $folder
    withEnvironment {} [list PATH $folder] {
        catch {::loop::runModel [runFolder no_python] {a_in 1.0 a_l1 0.25 a_l2 0.25} $::standIn} message
    }
    set message
} -result {python3 is not on PATH}

# bench runs with the fake simulator
test loop_bench-4.1 {a complete run prints the coefficients, the model's figures and a pass, and writes its files} -body {
    set folder [runFolder complete]
    set run [bench [fakeRun $folder coef_run.txt LOOP_MODEL_OUTPUT [cases model_negative.txt]] -model $::standIn]
    list [dict get $run status] [dict get $run output] [lines [file join $folder loop coefficients.txt]] \
        [expr {[string trim [::onepoint::readFile [file join $folder loop report.txt]]] eq [dict get $run output]}]
} -result [list 0 "a_in = 1\na_l1 = 0.25\na_l2 = 0.252\nsqnr_ideal_db = 112.8702\nsqnr_db = 113.1724\nsqnr_loss_db = -0.3022\nloop: PASS" \
    {{a_in = 1} {a_l1 = 0.25} {a_l2 = 0.252}} 1]

test loop_bench-4.2 {a failed model run fails the bench and prints no figure of the model} -body {
    set folder [runFolder model_failed]
    set run [bench [fakeRun $folder coef_run.txt LOOP_MODEL_OUTPUT [cases model_complete.txt] \
        LOOP_MODEL_COMPLAINT {Traceback: ZeroDivisionError} LOOP_MODEL_STATUS 1] -model $::standIn]
    list [dict get $run status] [dict get $run output] [file exists [file join $folder loop report.txt]]
} -result {2 {loop: FAIL cannot run: the model exited with status 1: Traceback: ZeroDivisionError} 0}

test loop_bench-4.3 {a garbled model output fails the bench} -body {
    set run [bench [fakeRun [runFolder model_garbled] coef_run.txt LOOP_MODEL_OUTPUT [cases model_garbled.txt]] -model $::standIn]
    list [dict get $run status] [dict get $run output]
} -result {2 {loop: FAIL cannot run: the model printed "sqnr_db = 112.66.80" on line 2, not name = number}}

test loop_bench-4.4 {a failed coef run fails the bench before the model runs} -body {
    set folder [runFolder coef_failed]
    set run [bench [fakeRun $folder coef_run.txt LOOP_MODEL_OUTPUT [cases model_complete.txt] FAKE_NGSPICE_STATUS 139] \
        -model $::standIn]
    list [dict get $run status] [dict get $run closing] [glob -nocomplain -tails -directory [file join $folder loop] *.txt]
} -match glob -result {2 {loop: FAIL cannot run: ngspice failed in */coef_failed/loop/coef: *} {}}

test loop_bench-4.5 {a gate overlap in the coef run fails the bench before the model runs} -body {
    set folder [runFolder coef_overlap]
    set run [bench [fakeRun $folder coef_overlap.txt LOOP_MODEL_OUTPUT [cases model_complete.txt]] -model $::standIn]
    list [dict get $run status] [dict get $run output] [glob -nocomplain -tails -directory [file join $folder loop] *.txt]
} -result {1 {loop: FAIL coef run: gate overlap ph1d_on_ph2_on 3.5 ns} {}}

test loop_bench-4.6 {a failed run leaves no coefficient file or report of an earlier run in its folder} -body {
    set folder [runFolder again]
    set first [bench [fakeRun $folder coef_run.txt LOOP_MODEL_OUTPUT [cases model_complete.txt]] -model $::standIn]
    set second [bench [fakeRun $folder coef_overlap.txt LOOP_MODEL_OUTPUT [cases model_complete.txt]] -model $::standIn]
    list [dict get $first status] [dict get $second status] \
        [glob -nocomplain -tails -directory [file join $folder loop] coefficients.txt report.txt model.txt]
} -result {0 1 {}}

test loop_bench-4.7 {no python3 on PATH fails the bench} -body {
    set environment [fakeRun [runFolder bench_no_python] coef_run.txt]
    dict set environment PATH [fakeSimulator]
    set run [bench $environment -model $::standIn]
    list [dict get $run status] [dict get $run output]
} -result {2 {loop: FAIL cannot run: python3 is not on PATH}}

test loop_bench-4.8 {under signoff a header that names no file fails} -body {
    set environment [fakeRun [runFolder no_header] coef_run.txt]
    dict set environment SIGNOFF_HEADER [cases absent.spice]
    set run [bench $environment -model $::standIn]
    list [dict get $run status] [dict get $run output]
} -result {2 {loop: FAIL cannot run: SIGNOFF_HEADER names no file}}

# the worktree's model
test loop_bench-5.1 {ideal coefficients lose nothing} -body {
    set measured [modelRun ideal {a_in 1.0 a_l1 0.25 a_l2 0.25}]
    expr {[dict get $measured sqnr_loss_db] == 0.0}
} -result 1

test loop_bench-5.2 {a_l2 3 % low loses within 0.1 dB of the hand estimate} -body {
    set loss [dict get [modelRun l2_low {a_in 1.0 a_l1 0.25 a_l2 0.2425}] sqnr_loss_db]
    set hand [handLoss 0.2425]
    expr {abs($loss - $hand) <= 0.1 ? "within" : "$loss dB against $hand dB"}
} -result within

test loop_bench-5.3 {a_l2 3 % high gains within 0.1 dB of the hand estimate} -body {
    set loss [dict get [modelRun l2_high {a_in 1.0 a_l1 0.25 a_l2 0.2575}] sqnr_loss_db]
    set hand [handLoss 0.2575]
    expr {abs($loss - $hand) <= 0.1 ? "within" : "$loss dB against $hand dB"}
} -result within

test loop_bench-5.4 {a_in and a_l1 3 % low each move the SQNR by less than 0.1 dB} -body {
    lmap {name values} {a_in {a_in 0.97 a_l1 0.25 a_l2 0.25} a_l1 {a_in 1.0 a_l1 0.2425 a_l2 0.25}} {
        set loss [dict get [modelRun ${name}_low $values] sqnr_loss_db]
        expr {abs($loss) < 0.1 ? "$name under" : "$name $loss dB"}
    }
} -result {{a_in under} {a_l1 under}}

# extracted summer
test loop_bench-6.1 {the extracted summer at tt gives every figure, the coef run's coefficients in its file and a loss near the hand estimate} -body {
    set folder [runFolder extracted]
    set run [bench {} -netlist $::extracted -corner tt -dir $folder]
    set values [figures [dict get $run output]]
    set numbers [lmap name {a_in a_l1 a_l2 sqnr_ideal_db sqnr_db sqnr_loss_db} {
        expr {[dict exists $values $name] && [::onepoint::isNumber [dict get $values $name]] ? $name : "no $name"}
    }]
    set file [lines [file join $folder coefficients.txt]]
    set printed [lrange [split [dict get $run output] \n] 0 2]
    set loss [dict get $values sqnr_loss_db]
    set hand [handLoss [dict get $values a_l2]]
    list [dict get $run status] [dict get $run closing] $numbers [expr {$file eq $printed}] \
        [expr {abs($loss - $hand) <= 0.1 ? "within" : "$loss dB against $hand dB"}]
} -result {0 {loop: PASS} {a_in a_l1 a_l2 sqnr_ideal_db sqnr_db sqnr_loss_db} 1 within}

cleanupTests
