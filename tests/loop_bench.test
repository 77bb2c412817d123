package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches loop.tcl]
set casesDirectory [file join $here cases loop_bench]
set runsDirectory [file join $root build tests loop_bench]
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

cleanupTests
