package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set runnerScript [file join $here all.tcl]
set casesDirectory [file join $here cases runner]

proc cases {name} {
    file join $::casesDirectory $name
}

proc missesFile {name} {
    file join $::casesDirectory lists $name
}

# run the runner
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

proc shows {run pattern} {
    expr {[lsearch -glob [split [dict get $run output] \n] $pattern] >= 0}
}

# passing suites
test runner-1.1 {passing suites exit 0 with their count} -body {
    set run [runner -dir [cases pass] -misses [missesFile empty]]
    list [dict get $run status] [dict get $run closing]
} -result {0 {3 passed, 0 failed}}

test runner-1.2 {misses are counted just before the closing line} -body {
    set run [runner -dir [cases pass] -misses [missesFile empty]]
    lrange [split [dict get $run output] \n] end-1 end
} -result {{0 missed} {3 passed, 0 failed}}

test runner-1.3 {the file pattern picks suites} -body {
    set run [runner -dir [cases pass] -misses [missesFile empty] -file alpha.test]
    list [dict get $run status] [dict get $run closing]
} -result {0 {2 passed, 0 failed}}

# failing tests
test runner-2.1 {a failing test fails the run and is named} -body {
    set run [runner -dir [cases fail] -misses [missesFile empty]]
    list [dict get $run status] [dict get $run closing] [shows $run {failed: gamma-1.2}]
} -result {1 {1 passed, 1 failed} 1}

test runner-2.2 {a listed failure passes the run with its reason} -body {
    set run [runner -dir [cases fail] -misses [missesFile gamma]]
    list [dict get $run status] [dict get $run closing] \
        [shows $run {miss: gamma-1.2: sum rounds the wrong way}] \
        [shows $run {1 missed}] [shows $run {failed: *}]
} -result {0 {1 passed, 0 failed} 1 1 0}

test runner-2.3 {first failure listed, second named} -body {
    set run [runner -dir [cases two] -misses [missesFile first]]
    list [dict get $run status] [dict get $run closing] \
        [shows $run {failed: delta-1.2}] [shows $run {failed: delta-1.1}] \
        [shows $run {miss: delta-1.1: *}]
} -result {1 {1 passed, 1 failed} 1 0 1}

test runner-2.4 {second failure listed, first named} -body {
    set run [runner -dir [cases two] -misses [missesFile second]]
    list [dict get $run status] [dict get $run closing] \
        [shows $run {failed: delta-1.1}] [shows $run {failed: delta-1.2}] \
        [shows $run {miss: delta-1.2: *}]
} -result {1 {1 passed, 1 failed} 1 0 1}

test runner-2.5 {the report of an unlisted failure leaves out the listed one} -body {
    set run [runner -dir [cases two] -misses [missesFile first]]
    list [shows $run {*==== delta-1.1 *}] [shows $run {*==== delta-1.2 *}]
} -result {0 1}

# broken suites
test runner-3.1 {a suite that exits before its summary fails} -body {
    set run [runner -dir [cases exit] -misses [missesFile empty]]
    list [dict get $run status] [dict get $run closing] [shows $run {failed: early.test: *}]
} -result {1 {0 passed, 1 failed} 1}

test runner-3.2 {a listed broken suite is a miss} -body {
    set run [runner -dir [cases exit] -misses [missesFile early]]
    list [dict get $run status] [dict get $run closing] \
        [shows $run {miss: early.test: exits before its summary}]
} -result {0 {0 passed, 0 failed} 1}

test runner-3.3 {a suite with a syntax error fails} -body {
    set run [runner -dir [cases syntax] -misses [missesFile empty]]
    list [dict get $run status] [dict get $run closing] \
        [shows $run {failed: broken.test: *}] [shows $run {*missing close-brace*}]
} -result {1 {0 passed, 1 failed} 1 1}

test runner-3.4 {no suites fails and subfolders are not searched} -body {
    set run [runner -dir [cases empty] -misses [missesFile empty]]
    list [dict get $run status] [shows $run {no suites *}]
} -result {1 1}

# misses file
test runner-4.1 {a name without a reason is garbled} -body {
    set run [runner -dir [cases fail] -misses [missesFile garbled]]
    list [dict get $run status] [shows $run {*:2: *has no reason}]
} -result {1 1}

test runner-4.2 {a missing misses file given by name fails} -body {
    set run [runner -dir [cases pass] -misses [missesFile absent]]
    list [dict get $run status] [shows $run {*does not exist}]
} -result {1 1}

test runner-4.3 {stale entries are notes only} -body {
    set run [runner -dir [cases pass] -misses [missesFile stale]]
    list [dict get $run status] [dict get $run closing] \
        [shows $run {note: gone-1.1 *}] [shows $run {note: alpha-1.1 *}]
} -result {0 {3 passed, 0 failed} 1 1}

test runner-4.4 {an unknown option fails} -body {
    dict get [runner -dir [cases pass] -speed high] status
} -result 1

cleanupTests
