package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set summaryScript [file join $root benches first_look_corners.tcl]
set casesDirectory [file join $here cases first_look_corners]
set runsDirectory [file join $root build tests first_look_corners]

source $summaryScript

proc cases {name} {
    file join $::casesDirectory $name
}

# run the summary
proc summary {args} {
    set command [list [info nameofexecutable] $::summaryScript {*}$args << "" 2>@1]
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

# made-up corner folders
# each path gets the corner's models and the case log with its held sum set to the coefficient times the drive.
proc layCorner {folder corner coefficients {models ""}} {
    if {$models eq ""} {
        set models [::onepoint::header $corner]
    }
    set log [::onepoint::readFile [cases run.log]]
    foreach path {in l1 l2} coefficient $coefficients {
        foreach {polarity sign} $::first_look::polarities {
            set run [file join $folder $corner $path $polarity]
            file mkdir $run
            ::onepoint::writeFile [file join $run models.spice] $models
            set held [format %.7e [expr {$sign * $coefficient * $::first_look::drive}]]
            ::onepoint::writeFile [file join $run ngspice.log] \
                [regsub -line {^sum_held_v = .*$} $log "sum_held_v = $held"]
        }
    }
}

proc freshFolder {name} {
    set folder [file join $::runsDirectory $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

testConstraint kit [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A libs.tech combined]]}]

# bars
test first_look_corners-1.1 {corners just inside their bars pass} -constraints kit -body {
    set folder [freshFolder inside]
    layCorner $folder tt {1.00499 0.2487525 0.25}
    layCorner $folder ss_high_3v0_m40 {0.9801 0.25 0.254975}
    set run [summary -dir $folder -corners {tt ss_high_3v0_m40}]
    list [dict get $run status] [dict get $run closing]
} -result {0 {first_look_corners: PASS}}

test first_look_corners-1.2 {a_in 0.501 % above the ideal at tt fails} -constraints kit -body {
    set folder [freshFolder tt_past]
    layCorner $folder tt {1.00501 0.25 0.25}
    layCorner $folder ss_high_3v0_m40 {1.0 0.25 0.25}
    set run [summary -dir $folder -corners {tt ss_high_3v0_m40}]
    list [dict get $run status] [dict get $run closing]
} -result {1 {first_look_corners: FAIL tt (a_in)}}

test first_look_corners-1.3 {a_l2 2.01 % below the ideal at ff_low_3v6_125 fails and a_l1 at 1.99 % passes} -constraints kit -body {
    set folder [freshFolder corner_past]
    layCorner $folder ff_low_3v6_125 {1.0 0.254975 0.244975}
    set run [summary -dir $folder -corners ff_low_3v6_125]
    list [dict get $run status] [dict get $run closing]
} -result {1 {first_look_corners: FAIL ff_low_3v6_125 (a_l2)}}

test first_look_corners-1.4 {the table shows every coefficient, its distance from the ideal and the bar} -constraints kit -body {
    set folder [freshFolder table]
    layCorner $folder tt {1.0562 0.2654 0.25}
    layCorner $folder sf_3v0_125 {1.01 0.25 0.25}
    lrange [split [dict get [summary -dir $folder -corners {tt sf_3v0_125}] output] \n] 0 end-1
} -result {{corner                         a_in               a_l1               a_l2    bar  result} {tt                 1.0562 (+5.62 %)   0.2654 (+6.16 %)   0.2500 (+0.00 %)  0.5 %  fail a_in, a_l1} {sf_3v0_125         1.0100 (+1.00 %)   0.2500 (+0.00 %)   0.2500 (+0.00 %)  2.0 %  pass}}

test first_look_corners-1.5 {failing corners are listed in the order they were given} -constraints kit -body {
    set folder [freshFolder order]
    layCorner $folder tt {1.0 0.26 0.25}
    layCorner $folder fs_3v6_m40 {1.03 0.25 0.25}
    list [dict get [summary -dir $folder -corners {tt fs_3v6_m40}] closing] \
        [dict get [summary -dir $folder -corners {fs_3v6_m40 tt}] closing]
} -result {{first_look_corners: FAIL tt (a_l1), fs_3v6_m40 (a_in)} {first_look_corners: FAIL fs_3v6_m40 (a_in), tt (a_l1)}}

# runs that cannot be judged
test first_look_corners-2.1 {a corner without runs fails beside a judged one} -constraints kit -body {
    set folder [freshFolder missing]
    layCorner $folder tt {1.0 0.25 0.25}
    set run [summary -dir $folder -corners {tt ss_low_3v0_m40}]
    list [dict get $run status] [dict get $run closing] \
        [regexp -line {^ss_low_3v0_m40 +cannot run: .*/ss_low_3v0_m40/in/plus holds no run$} [dict get $run output]]
} -result {1 {first_look_corners: FAIL ss_low_3v0_m40 (cannot run)} 1}

test first_look_corners-2.2 {no corner that can be judged exits with 2} -constraints kit -body {
    set run [summary -dir [freshFolder empty] -corners tt]
    list [dict get $run status] [dict get $run closing]
} -result {2 {first_look_corners: FAIL tt (cannot run)}}

test first_look_corners-2.3 {a run with another corner's models is refused} -constraints kit -body {
    set folder [freshFolder other_models]
    layCorner $folder ss_high_3v0_125 {1.0 0.25 0.25} [::onepoint::header ss_high_3v0_m40]
    ::first_look_corners::readCorner $folder ss_high_3v0_125
} -returnCodes error -match glob -result {*/ss_high_3v0_125/in/plus was run with other models than ss_high_3v0_125}

test first_look_corners-2.4 {a garbled held sum is refused} -constraints kit -body {
    set folder [freshFolder garbled]
    layCorner $folder tt {1.0 0.25 0.25}
    set log [file join $folder tt l1 minus ngspice.log]
    ::onepoint::writeFile $log [regsub -line {^sum_held_v = .*$} [::onepoint::readFile $log] "sum_held_v = 1.3#4e-01"]
    ::first_look_corners::readCorner $folder tt
} -returnCodes error -match glob -result {*/tt/l1/minus/ngspice.log: ngspice printed sum_held_v = "1.3#4e-01", not a number}

test first_look_corners-2.5 {a log cut short is refused} -constraints kit -body {
    set folder [freshFolder truncated]
    layCorner $folder tt {1.0 0.25 0.25}
    set log [file join $folder tt l2 plus ngspice.log]
    ::onepoint::writeFile $log [regsub -line {^overlap_ph1d_off_ph2d_off_ns = .*$} [::onepoint::readFile $log] ""]
    ::first_look_corners::readCorner $folder tt
} -returnCodes error -match glob -result {*/tt/l2/plus/ngspice.log: ngspice printed no overlap_ph1d_off_ph2d_off_ns}

test first_look_corners-2.6 {an unknown corner fails before any folder is read} -body {
    set run [summary -dir [file join $runsDirectory absent] -corners {tt ss}]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {first_look_corners: FAIL cannot run: unknown corner "ss", the corners are tt, *}}

test first_look_corners-2.7 {an empty list of corners fails} -body {
    set run [summary -corners {}]
    list [dict get $run status] [dict get $run closing]
} -result {2 {first_look_corners: FAIL cannot run: no corners}}

test first_look_corners-2.8 {an unknown option is refused} -body {
    set run [summary -corner tt]
    list [dict get $run status] [string match usage:* [dict get $run closing]]
} -result {2 1}

cleanupTests
