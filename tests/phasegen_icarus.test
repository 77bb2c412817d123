package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set runnerScript [file join $root models phasegen_icarus.tcl]
set casesDirectory [file join $here cases phasegen_icarus]
set runsDirectory [file join $root build tests phasegen_icarus]

source $runnerScript

proc cases {name} {
    file join $::casesDirectory $name
}

# a copy of the model with the named patches applied
proc patched {args} {
    set copy [file join $::runsDirectory [join $args +]]
    file delete -force $copy
    file mkdir [file join $copy models]
    file copy [file join $::root models phasegen.v] [file join $copy models]
    foreach name $args {
        exec patch -s -d $copy -p1 < [cases $name.patch]
    }
    file join $copy models phasegen.v
}

# the testbench's gap, closing and verdict lines, and its exit status
proc testbench {model folder args} {
    set run [::phasegen_icarus::simulate $model [::phasegen::settings $args] [file join $::runsDirectory bench $folder]]
    set picked {}
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^(gap|closing|PASS|FAIL|refused)( |$)} $line]} {
            lappend picked $line
        }
    }
    list [dict get $run status] {*}$picked
}

proc runner {args} {
    set command [list [info nameofexecutable] $::runnerScript {*}$args << "" 2>@1]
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

proc line {run name} {
    foreach line [split [dict get $run output] \n] {
        if {[string match "$name: *" $line]} {
            return $line
        }
    }
    return ""
}

# a folder holding a stand-in for a tool, and the real iverilog when asked
proc toolFolder {name script {iverilog yes}} {
    set folder [file join $::runsDirectory $name bin]
    file delete -force [file dirname $folder]
    file mkdir $folder
    if {$iverilog} {
        file link -symbolic [file join $folder iverilog] [auto_execok iverilog]
    }
    if {$script ne ""} {
        set path [file join $folder vvp]
        ::phasegen_icarus::writeFile $path "#!/bin/sh\n$script\n"
        file attributes $path -permissions 0755
    }
    return $folder
}

proc withPath {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

# the runner's reading of testbench lines, with the exit status last
proc parsed {args} {
    ::phasegen_icarus::parse [join [lrange $args 0 end-1] \n] [lindex $args end]
}

set passLines [list {ph1 0 170} {ph1d 0 195} {ph2 205 375} {ph2d 205 390} {gap 10} {closing 10}]
set fatalLines [list {FATAL: models/phasegen_tb.v:204: phasegen_tb failed} {       Time: 1200000  Scope: phasegen_tb}]

proc tclSide {args} {
    ::phasegen_icarus::expected [::phasegen::settings $args]
}

proc icarusPass {edges gap closing} {
    dict create outcome pass edges $edges gap $gap closing $closing
}

# the project's model
test phasegen_icarus-1.1 {every case agrees with phasegen.tcl} -body {
    set run [runner -dir [file join $runsDirectory project]]
    list [dict get $run status] [dict get $run closing] [line $run defaults] [line $run delay2_25]
} -result {0 {phasegen_icarus: PASS 9 cases} {defaults: pass, ph1 0-170, ph1d 0-195, ph2 205-375, ph2d 205-390} {delay2_25: refused, ph2d falls at 400 ns, which reaches ph1 of the next period at 400 ns}}

test phasegen_icarus-1.2 {the defaults print the plan's clock table, both gaps and PASS} -body {
    set run [::phasegen_icarus::simulate [file join $root models phasegen.v] [::phasegen::settings {}] [file join $runsDirectory defaults]]
    list [dict get $run status] [dict get $run output]
} -result [list 0 [join [list {*}$passLines PASS ""] \n]]

test phasegen_icarus-1.3 {a refused setting prints the model's reason and refused} -body {
    set run [::phasegen_icarus::simulate [file join $root models phasegen.v] [::phasegen::settings {-delay2 25}] [file join $runsDirectory refused]]
    list [dict get $run status] [dict get $run output]
} -result {0 {phasegen: refused: ph2d falls at 400 ns, which reaches ph1 of the next period at 400 ns
refused
}}

test phasegen_icarus-1.4 {other refusals give the reasons of phasegen.tcl} -body {
    lmap {name options} {negative {-step -5} zero {-width2 0} whole {-step 5 -gap 12}} {
        set settings [::phasegen::settings $options]
        set run [::phasegen_icarus::simulate [file join $root models phasegen.v] $settings [file join $runsDirectory $name]]
        set icarus [::phasegen_icarus::parse [dict get $run output] [dict get $run status]]
        list [dict get $icarus reason] [::phasegen_icarus::judge $name refused [::phasegen_icarus::expected $settings] $icarus]
    }
} -result {{{step -5 ns is negative} {}} {{width2 is zero} {}} {{gap 12 ns is not a whole number of 5 ns steps} {}}}

test phasegen_icarus-1.5 {one step apart passes at both boundaries} -body {
    list [testbench [file join $root models phasegen.v] gap_1 -gap 1] \
        [testbench [file join $root models phasegen.v] delay2_24 -delay2 24]
} -result {{0 {gap 1} {closing 19} PASS} {0 {gap 10} {closing 1} PASS}}

# planted bugs in the model
test phasegen_icarus-2.1 {ph2 one step late fails, with the gap timed from ph2d} -body {
    testbench [patched ph2_late] ph2_late
} -result {1 {gap 10} {closing 10} {FAIL ph2 rises at 206, expected 205}}

test phasegen_icarus-2.2 {ph2d one step late fails, with the gap timed from ph2} -body {
    testbench [patched ph2d_late] ph2d_late
} -result {1 {gap 10} {closing 10} {FAIL ph2d rises at 206, expected 205}}

test phasegen_icarus-2.3 {ph1 one step late fails, with the closing gap timed to ph1d} -body {
    testbench [patched ph1_late] ph1_late
} -result {1 {gap 10} {closing 10} {FAIL ph1 rises at 1, expected 0}}

test phasegen_icarus-2.4 {ph1d one step late fails, with the closing gap timed to ph1} -body {
    testbench [patched ph1d_late] ph1d_late
} -result {1 {gap 10} {closing 10} {FAIL ph1d rises at 1, expected 0}}

test phasegen_icarus-2.5 {swapped widths fail, with both gaps timed from the plain phases} -body {
    testbench [patched swapped] swapped
} -result {1 {gap 10} {closing 10} {FAIL ph1 falls at 195, expected 170, ph1d falls at 170, expected 195, ph2 falls at 390, expected 375, ph2d falls at 375, expected 390}}

test phasegen_icarus-2.6 {ph1d one step long at a gap of one step meets ph2 and fails} -body {
    testbench [patched ph1d_long] ph1d_long -gap 1
} -result {1 {gap 0} {closing 19} {FAIL ph1d falls at 196, expected 195, gap 0 is below one step of 1}}

test phasegen_icarus-2.7 {ph1d one step long at a gap of zero overlaps ph2 for one step a period} -body {
    testbench [patched ph1d_long no_gap_refusal] ph1d_overlap -gap 0
} -result {1 {gap 0} {closing 20} {FAIL ph1d falls at 196, expected 195, the pairs overlap for 3 ns in all, first at 195, gap 0 is below one step of 1}}

test phasegen_icarus-2.8 {a gap of zero that is not refused fails on the gap alone} -body {
    testbench [patched no_gap_refusal] no_gap_refusal -gap 0
} -result {1 {gap 0} {closing 20} {FAIL gap 0 is below one step of 1}}

test phasegen_icarus-2.9 {a ph2d reaching the next ph1 that is not refused fails on the closing gap} -body {
    testbench [patched no_closing_refusal] no_closing_refusal -delay2 25
} -result {1 {gap 10} {closing 0} {FAIL ph2d falls at 0, expected 400, closing gap 0 is below one step of 1}}

test phasegen_icarus-2.10 {a closing gap just past one step passes and one step short fails} -body {
    set model [patched no_closing_refusal]
    list [testbench $model closing_2 -delay2 23] [testbench $model closing_0 -delay1 35]
} -result {{0 {gap 10} {closing 2} PASS} {1 {gap 10} {closing 0} {FAIL ph2d falls at 0, expected 400, closing gap 0 is below one step of 1}}}

# the runner on planted bugs
set passCases {phasegen_icarus: FAIL 5 of 9 cases (defaults, delay2_24, gap_1, delay1_34, step_5)}
foreach {number patches closing} [list \
    3.1 ph2_late $passCases \
    3.2 ph2d_late $passCases \
    3.3 ph1_late $passCases \
    3.4 ph1d_late $passCases \
    3.5 swapped $passCases \
    3.6 ph1d_long $passCases \
    3.7 no_gap_refusal {phasegen_icarus: FAIL 1 of 9 cases (gap_0)} \
    3.8 no_closing_refusal {phasegen_icarus: FAIL 2 of 9 cases (delay2_25, delay1_35)}] {
    test phasegen_icarus-$number "the runner fails on the $patches model" -body {
        set run [runner -model [patched $patches] -dir [file join $runsDirectory $patches runs]]
        list [dict get $run status] [dict get $run closing]
    } -result [list 1 $closing]
}

test phasegen_icarus-3.9 {the runner names the testbench's failure} -body {
    set run [runner -model [patched ph2_late] -dir [file join $runsDirectory ph2_late runs]]
    line $run defaults
} -result {defaults: MISMATCH icarus gives fail, expected pass, testbench: FAIL ph2 rises at 206, expected 205}

test phasegen_icarus-3.10 {the runner names a missing refusal} -body {
    set run [runner -model [patched no_gap_refusal] -dir [file join $runsDirectory no_gap_refusal runs]]
    line $run gap_0
} -result {gap_0: MISMATCH icarus gives fail, expected refused, testbench: FAIL gap 0 is below one step of 1}

# runs that cannot be judged
test phasegen_icarus-4.1 {a garbled vvp output fails every case} -body {
    set folder [toolFolder garbled "exec /bin/cat [cases garbled.txt]"]
    withPath $folder {
        set run [runner -dir [file join $runsDirectory garbled runs]]
    }
    list [dict get $run status] [dict get $run closing] [line $run defaults]
} -result {1 {phasegen_icarus: FAIL 9 of 9 cases (defaults, delay2_24, delay2_25, gap_1, gap_0, delay1_34, delay1_35, step_5, step_5_delay2_12)} {defaults: MISMATCH cannot run: vvp printed "ph2 205 37S", which is not a testbench line}}

test phasegen_icarus-4.2 {a vvp that crashes fails every case} -body {
    set folder [toolFolder crash {kill -SEGV $$}]
    withPath $folder {
        set run [runner -dir [file join $runsDirectory crash runs]]
    }
    list [dict get $run status] [string match {*FAIL 9 of 9 cases*} [dict get $run closing]] [line $run defaults]
} -result {1 1 {defaults: MISMATCH cannot run: vvp printed 0 verdicts, not one, with exit status killed by SIGSEGV}}

test phasegen_icarus-4.3 {a PATH without iverilog fails before any case} -body {
    set folder [toolFolder no_iverilog {exit 0} no]
    withPath $folder {
        set run [runner -dir [file join $runsDirectory no_iverilog runs]]
    }
    list [dict get $run status] [dict get $run output]
} -result {1 {phasegen_icarus: FAIL cannot run: iverilog is not on PATH}}

test phasegen_icarus-4.4 {a PATH without vvp fails before any case} -body {
    set folder [toolFolder no_vvp ""]
    withPath $folder {
        set run [runner -dir [file join $runsDirectory no_vvp runs]]
    }
    list [dict get $run status] [dict get $run output]
} -result {1 {phasegen_icarus: FAIL cannot run: vvp is not on PATH}}

test phasegen_icarus-4.5 {a model that does not compile fails every case} -setup {
    set model [file join $runsDirectory truncated phasegen.v]
    file mkdir [file dirname $model]
    set text [::phasegen_icarus::readFile [file join $root models phasegen.v]]
    ::phasegen_icarus::writeFile $model [string range $text 0 [string first endmodule $text]-1]
} -body {
    set run [runner -model $model -dir [file join $runsDirectory truncated runs]]
    list [dict get $run status] [string match {*FAIL 9 of 9 cases*} [dict get $run closing]] \
        [string match {defaults: MISMATCH cannot run: iverilog exited with status *} [line $run defaults]]
} -result {1 1 1}

test phasegen_icarus-4.6 {a missing model fails before any case} -body {
    set run [runner -model [file join $runsDirectory absent.v] -dir [file join $runsDirectory absent]]
    list [dict get $run status] [dict get $run output]
} -match glob -result {1 {phasegen_icarus: FAIL cannot run: no file */absent.v}}

test phasegen_icarus-4.7 {an unknown option is refused} -body {
    set run [runner -corner tt]
    list [dict get $run status] [string match usage:* [dict get $run closing]]
} -result {1 1}

# reading the testbench's output
test phasegen_icarus-5.1 {a pass is read with its edges and gaps} -body {
    parsed {*}$passLines PASS 0
} -result {outcome pass edges {ph1 {0 170} ph1d {0 195} ph2 {205 375} ph2d {205 390}} gap 10 closing 10}

test phasegen_icarus-5.2 {a FAIL with Icarus's two lines after it is read as a failure} -body {
    parsed {*}$passLines {FAIL ph2 rises at 206, expected 205} {*}$fatalLines 1
} -result {outcome fail failure {ph2 rises at 206, expected 205}}

test phasegen_icarus-5.3 {a FAIL with exit status 0 and a PASS with exit status 1 are errors} -body {
    list [catch {parsed {*}$passLines {FAIL ph2 rises at 206, expected 205} 0} one] $one \
        [catch {parsed {*}$passLines PASS 1} two] $two
} -result {1 {vvp exited with status 0 after FAIL ph2 rises at 206, expected 205} 1 {vvp exited with status 1 after PASS}}

test phasegen_icarus-5.4 {a PASS without its closing gap is an error} -body {
    parsed {*}[lrange $passLines 0 end-1] PASS 0
} -returnCodes error -result {vvp printed PASS without a closing line}

test phasegen_icarus-5.5 {a PASS with a missing edge is an error} -body {
    parsed {ph1 0 170} {ph1d 0 195} {ph2 none 375} {ph2d 205 390} {gap 10} {closing 10} PASS 0
} -returnCodes error -result {vvp printed PASS with no ph2 edge}

test phasegen_icarus-5.6 {two verdicts and none are errors} -body {
    list [catch {parsed {*}$passLines PASS PASS 0} one] $one [catch {parsed {*}$passLines 0} two] $two
} -result {1 {vvp printed 2 verdicts, not one, with exit status 0} 1 {vvp printed 0 verdicts, not one, with exit status 0}}

test phasegen_icarus-5.7 {Icarus's fatal lines without a FAIL before them are an error} -body {
    parsed {*}$passLines {*}$fatalLines 1
} -returnCodes error -result {vvp printed "FATAL: models/phasegen_tb.v:204: phasegen_tb failed" without a FAIL line before it}

test phasegen_icarus-5.8 {refused without the model's reason is an error} -body {
    parsed refused 0
} -returnCodes error -result {vvp printed refused without exactly one refusal line}

test phasegen_icarus-5.9 {a line printed twice is an error} -body {
    parsed {*}$passLines {gap 10} PASS 0
} -returnCodes error -result {vvp printed gap twice}

test phasegen_icarus-5.10 {an empty line is an error} -body {
    parsed {ph1 0 170} {} PASS 0
} -returnCodes error -result {vvp printed "", which is not a testbench line}

# judging a case
test phasegen_icarus-6.1 {an edge one step late or early in Icarus is a mismatch} -body {
    list [::phasegen_icarus::judge delay2_24 pass [tclSide -delay2 24] \
            [icarusPass {ph1 {0 170} ph1d {0 195} ph2 {205 375} ph2d {205 400}} 10 1]] \
        [::phasegen_icarus::judge delay2_24 pass [tclSide -delay2 24] \
            [icarusPass {ph1 {0 170} ph1d {0 195} ph2 {205 375} ph2d {205 398}} 10 1]]
} -result {{{ph2d at 205-400 in icarus, 205-399 in phasegen.tcl}} {{ph2d at 205-398 in icarus, 205-399 in phasegen.tcl}}}

test phasegen_icarus-6.2 {a gap that differs from phasegen.tcl is a mismatch} -body {
    ::phasegen_icarus::judge delay2_24 pass [tclSide -delay2 24] \
        [icarusPass {ph1 {0 170} ph1d {0 195} ph2 {205 375} ph2d {205 399}} 11 1]
} -result {{gap 11 in icarus, 10 in phasegen.tcl}}

test phasegen_icarus-6.3 {refusals with different reasons are a mismatch} -body {
    ::phasegen_icarus::judge gap_0 refused [tclSide -gap 0] {outcome refused reason {gap is zero}}
} -result {{icarus refuses with "gap is zero", phasegen.tcl with "gap is zero, so ph1d falls as ph2 rises"}}

test phasegen_icarus-6.4 {two sides that agree against the expected outcome are both named} -body {
    ::phasegen_icarus::judge delay2_25 pass [tclSide -delay2 25] [dict create outcome refused reason x]
} -result {{phasegen.tcl gives refused, expected pass} {icarus gives refused, expected pass}}

test phasegen_icarus-6.5 {defaults that differ from the plan's clock table are a mismatch on both sides} -body {
    set edges {period 400 closing 11 ph1 {0 170} ph1d {0 195} ph2 {205 375} ph2d {205 389}}
    ::phasegen_icarus::judge defaults pass [dict create outcome pass edges $edges] \
        [icarusPass [dict remove $edges period closing] 10 11]
} -result {{ph2d at 205-389 in phasegen.tcl, 205-390 in the plan's clock table} {ph2d at 205-389 in icarus, 205-390 in the plan's clock table}}

test phasegen_icarus-6.6 {the same edges in another case are not held to the table} -body {
    set edges {period 400 closing 11 ph1 {0 170} ph1d {0 195} ph2 {205 375} ph2d {205 389}}
    ::phasegen_icarus::judge other pass [dict create outcome pass edges $edges] \
        [icarusPass [dict remove $edges period closing] 10 11]
} -result {}

cleanupTests
