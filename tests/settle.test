package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches settle.tcl]
set casesDirectory [file join $here cases settle]
set runsDirectory [file join $root build tests settle]
set extracted [file join $root build extracted summer.spice]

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

# run the bench as a child with the signoff variables and the fake simulator's
# variables cleared, then those of environment set
proc bench {environment args} {
    set names [list SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST FAKE_NGSPICE_LOGS FAKE_NGSPICE_STATUS \
        {*}[dict keys $environment]]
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

proc fakeRun {folder logs} {
    dict merge [signoffRun [cases summer.spice] $folder] \
        [dict create PATH [fakeSimulator] FAKE_NGSPICE_LOGS $logs]
}

# figures printed as name = value
proc figures {output} {
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

proc rounded {values} {
    dict map {name value} $values {format %.6g $value}
}

# made-up sums of the four periods, the reference settled on 1, 0.25 and 0.25
proc sums {args} {
    dict merge [dict create sum_1 -1.5 sum_2 0.5 sum_3 1.0 sum_4 1.5] $args
}

proc errors {args} {
    rounded [::settle::errors [sums {*}$args] [sums]]
}

# the points of each source in the drive as time and value pairs
proc sources {text} {
    set points [dict create]
    foreach {-> name values} [regexp -all -inline -line {^(v\w+) \w+ vcm pwl\((.*)\)$} $text] {
        dict set points $name $values
    }
    return $points
}

proc runSettings {name} {
    ::phasegen::settings [dict get $::settle::runs $name settings]
}

# drive
test settle-1.1 {every path is held at -1.0 V and steps once to +1.0 V} -body {
    sources [::settle::driveText [runSettings main] 50.00 0.5]
} -result {vinp {0 -0.5 579.5n -0.5 580.5n 0.5} vinn {0 0.5 579.5n 0.5 580.5n -0.5} vl1p {0 -0.5 979.5n -0.5 980.5n 0.5} vl1n {0 0.5 979.5n 0.5 980.5n -0.5} vl2p {0 -0.5 1379.5n -0.5 1380.5n 0.5} vl2n {0 0.5 1379.5n 0.5 1380.5n -0.5}}

test settle-1.2 {in, l1 and l2 step in the second, third and fourth period, between the fall of ph1d and the rise of ph2} -body {
    lmap run {main reference longer} {
        set settings [runSettings $run]
        set edges [::phasegen::edges $settings]
        set period [dict get $edges period]
        set points [sources [::settle::driveText $settings 50.00 1]]
        set placed [list $run]
        foreach name {vinp vl1p vl2p} {
            set at [expr {([string trimright [lindex [dict get $points $name] 2] n] + 0.5)}]
            set offset [expr {$at - $period * floor($at / $period)}]
            set inside [expr {$offset > [lindex [dict get $edges ph1d] 1] && $offset < [lindex [dict get $edges ph2] 0]}]
            lappend placed [expr {int($at / $period) + 1}] $inside
        }
        set placed
    }
} -result {{main 2 1 3 1 4 1} {reference 2 1 3 1 4 1} {longer 2 1 3 1 4 1}}

test settle-1.3 {the run stops 20 ns after ph1 falls in the fifth period} -body {
    lmap run {main reference} step {0.5 10} {
        lsearch -all -inline [split [::settle::driveText [runSettings $run] 48.5 $step] \n] .param*
    }
} -result {{{.param cq=48.5f} {.param period=400n} {.param stop=1770n} {.param max_step=0.5n}} {{.param cq=48.5f} {.param period=3060n} {.param stop=13760n} {.param max_step=10n}}}

test settle-1.4 {the main run has 150 ns active phases, the reference 1.5 us and the longer run 3 us} -body {
    lmap run {main reference longer} {
        set edges [::phasegen::edges [runSettings $run]]
        list $run [expr {[lindex [dict get $edges ph1] 1] - [lindex [dict get $edges ph1] 0]}] \
            [expr {[lindex [dict get $edges ph2] 1] - [lindex [dict get $edges ph2] 0]}]
    }
} -result {{main 150 150} {reference 1500 1500} {longer 3000 3000}}

# errors
test settle-2.1 {a main sum below and one above the reference give the same positive error} -body {
    list [errors sum_2 0.4996] [errors sum_2 0.5004]
} -result {{err_in_pct 0.02 err_l1_pct 0 err_l2_pct 0} {err_in_pct 0.02 err_l1_pct 0 err_l2_pct 0}}

test settle-2.2 {l1 is read in the third period and l2 in the fourth} -body {
    list [errors sum_3 1.0003] [errors sum_4 1.4998]
} -result {{err_in_pct 0 err_l1_pct 0.06 err_l2_pct 0} {err_in_pct 0 err_l1_pct 0 err_l2_pct 0.04}}

test settle-2.3 {the sum before any step is not judged} -body {
    errors sum_1 -1.4
} -result {err_in_pct 0 err_l1_pct 0 err_l2_pct 0}

test settle-2.4 {each error is taken against the reference's change on its own path, which may fall} -body {
    set reference [sums sum_3 0.0 sum_4 0.25]
    set main [sums sum_3 0.0005 sum_4 0.2499]
    rounded [::settle::errors $main $reference]
} -result {err_in_pct 0 err_l1_pct 0.1 err_l2_pct 0.04}

test settle-2.5 {a reference without a step on in is an error} -body {
    ::settle::errors [sums] [sums sum_2 -1.5]
} -returnCodes error -result {the reference run shows no step on in}

test settle-2.6 {a reference without a step on l2 is an error} -body {
    ::settle::errors [sums] [sums sum_4 1.0]
} -returnCodes error -result {the reference run shows no step on l2}

test settle-2.7 {a sum missing from the main run is an error} -body {
    ::settle::errors [dict remove [sums] sum_4] [sums]
} -returnCodes error -result {key "sum_4" not known in dictionary}

test settle-2.8 {a sum missing from the reference is an error} -body {
    ::settle::errors [sums] [dict remove [sums] sum_1]
} -returnCodes error -result {key "sum_1" not known in dictionary}

# inputs that cannot run
test settle-3.1 {the fake simulator's complete logs give the errors of the main run against the reference} -body {
    set folder [runFolder complete]
    set run [bench [fakeRun $folder [list main [cases main.txt] reference [cases reference.txt]]]]
    list [dict get $run status] [rounded [figures [dict get $run output]]] \
        [string trim [::onepoint::readFile [file join $folder settle report.txt]]]
} -result [list 0 {err_in_pct 0.02 err_l1_pct 0.06 err_l2_pct 0.04} "err_in_pct = 0.02\nerr_l1_pct = 0.06\nerr_l2_pct = 0.04"]

test settle-3.2 {a reference log without the fourth sum fails} -body {
    set run [bench [fakeRun [runFolder truncated] [list main [cases main.txt] reference [cases truncated.txt]]]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {settle: FAIL cannot run: ngspice printed no sum_4}}

test settle-3.3 {a garbled sum in the main log fails} -body {
    set run [bench [fakeRun [runFolder garbled] [list main [cases garbled.txt] reference [cases reference.txt]]]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {settle: FAIL cannot run: ngspice printed sum_3 = "1.00@0300e+0 0", not a number}}

test settle-3.4 {a simulator that exits non-zero fails although its logs are complete} -body {
    set environment [fakeRun [runFolder crashed] [list main [cases main.txt] reference [cases reference.txt]]]
    dict set environment FAKE_NGSPICE_STATUS 139
    set run [bench $environment]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {settle: FAIL cannot run: ngspice failed in */crashed/settle/main: child process exited abnormally}}

test settle-3.5 {-accuracy yes runs the reference against the longer run and not the main run} -body {
    set folder [runFolder accuracy]
    set environment [dict create PATH [fakeSimulator] \
        FAKE_NGSPICE_LOGS [list reference [cases main.txt] longer [cases reference.txt]]]
    set run [bench $environment -netlist [cases summer.spice] -dir $folder -accuracy yes]
    list [dict get $run status] [rounded [figures [dict get $run output]]] \
        [lsort [glob -nocomplain -tails -directory $folder *]]
} -result {1 {reference_in_pct 0.02 reference_l1_pct 0.06 reference_l2_pct 0.04} {longer reference report.txt}}

test settle-3.5.1 {the accuracy run names every path over 0.01 % and passes when the two runs agree} -body {
    set environment [dict create PATH [fakeSimulator] \
        FAKE_NGSPICE_LOGS [list reference [cases main.txt] longer [cases reference.txt]]]
    set over [bench $environment -netlist [cases summer.spice] -dir [runFolder accuracy_over] -accuracy yes]
    set environment [dict create PATH [fakeSimulator] \
        FAKE_NGSPICE_LOGS [list reference [cases reference.txt] longer [cases reference.txt]]]
    set same [bench $environment -netlist [cases summer.spice] -dir [runFolder accuracy_same] -accuracy yes]
    list [dict get $over closing] [dict get $same status] [dict get $same closing]
} -match glob -result {{settle: accuracy FAIL reference_in_pct 0.02* % over 0.01 %, reference_l1_pct 0.06* % over 0.01 %, reference_l2_pct 0.04* % over 0.01 %} 0 {settle: accuracy PASS}}

test settle-3.6 {-accuracy maybe fails before any simulation} -body {
    set folder [runFolder accuracy_maybe]
    set run [bench {} -netlist [cases summer.spice] -dir $folder -accuracy maybe]
    list [dict get $run status] [dict get $run closing] [file exists $folder]
} -result {2 {settle: FAIL cannot run: -accuracy takes yes or no, not "maybe"} 0}

test settle-3.7 {under signoff a header that names no file fails} -body {
    set environment [signoffRun [cases summer.spice] [runFolder no_header]]
    dict set environment SIGNOFF_HEADER [cases absent.spice]
    set run [bench $environment]
    list [dict get $run status] [dict get $run closing]
} -result {2 {settle: FAIL cannot run: SIGNOFF_HEADER names no file}}

test settle-3.8 {a missing netlist fails} -body {
    set run [bench {} -netlist [cases absent.spice] -dir [runFolder absent]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {settle: FAIL cannot run: no netlist */absent.spice}}

test settle-3.9 {no simulator on PATH fails} -body {
    set environment [signoffRun [cases summer.spice] [runFolder no_simulator]]
    dict set environment PATH [file join $::runsDirectory nokit]
    set run [bench $environment]
    list [dict get $run status] [dict get $run closing]
} -result {2 {settle: FAIL cannot run: ngspice is not on PATH}}

# case summer
# the main run reads each sum 381 ns after its step, when the summer with a 100 ns time constant
# still lacks exp(-3.81) of it, and the residue of every earlier step adds in
test settle-4.1 {a first-order summer settles as its time constant predicts} -body {
    set folder [runFolder first_order]
    set run [bench [signoffRun [cases summer.spice] $folder]]
    set cq [dict get [::onepoint::params [file join $::root sizing params.tcl] {cq_ff}] cq_ff]
    set constant [expr {100e3 * (950e-15 + $cq * 1e-15) * 1e9}]
    set log [::onepoint::readFile [file join $folder settle main ngspice.log]]
    set reads [::onepoint::readLog $log [::settle::figures] [::settle::figures]]
    set values [figures [dict get $run output]]
    set outcome [list [dict get $run status]]
    set k 1
    foreach path {in l1 l2} coefficient {1.0 0.25 0.25} {
        incr k
        set read [dict get $reads read_${k}_ns]
        set residue 0.0
        set j 1
        foreach weight {1.0 0.25 0.25} {
            set at [expr {$j * 400 + 180}]
            if {$at < $read} {
                set residue [expr {$residue + 2.0 * $weight * exp(-($read - $at) / $constant)}]
            }
            incr j
        }
        set expected [expr {100.0 * $residue / (2.0 * $coefficient)}]
        set value [dict get $values err_${path}_pct]
        lappend outcome [expr {abs($value / $expected - 1.0) < 0.002 ? "$path as predicted" : "$path $value against $expected"}]
    }
    set outcome
} -result {0 {in as predicted} {l1 as predicted} {l2 as predicted}}

# extracted summer
test settle-5.1 {the extracted summer at tt settles every path within 0.1 %} -body {
    set folder [runFolder extracted]
    set run [bench {} -netlist $::extracted -corner tt -dir $folder]
    set values [figures [dict get $run output]]
    set errors [lmap path {in l1 l2} {
        set name err_${path}_pct
        if {![dict exists $values $name]} {
            string cat "no $name"
        } elseif {[::onepoint::isNumber [dict get $values $name]] && [dict get $values $name] < 0.1} {
            string cat "$name below 0.1"
        } else {
            string cat "$name [dict get $values $name]"
        }
    }]
    set report [string trim [::onepoint::readFile [file join $folder report.txt]]]
    list [dict get $run status] [llength [split [dict get $run output] \n]] $errors [expr {$report eq [dict get $run output]}]
} -result {0 3 {{err_in_pct below 0.1} {err_l1_pct below 0.1} {err_l2_pct below 0.1}} 1}

cleanupTests
