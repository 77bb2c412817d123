package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches power.tcl]
set casesDirectory [file join $here cases power]
set runsDirectory [file join $root build tests power]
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
    set names [list SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP \
        FAKE_NGSPICE_LOGS FAKE_NGSPICE_STATUS {*}[dict keys $environment]]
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

proc fakeRun {folder logs args} {
    dict merge [signoffRun [cases summer.spice] $folder] \
        [dict create PATH [fakeSimulator] FAKE_NGSPICE_LOGS $logs] $args
}

# a log of the complete run with the given mean current in uA, written under name
proc runLog {name drawn} {
    set text [string map [list "drawn_ua = 2.500000e+00" "drawn_ua = $drawn"] [::onepoint::readFile [cases run.txt]]]
    set folder [file join $::runsDirectory logs]
    file mkdir $folder
    set path [file join $folder $name.txt]
    ::onepoint::writeFile $path $text
    return $path
}

# figures printed as name = value
proc figures {output} {
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

proc rounded {values {digits 6}} {
    dict map {name value} $values {format %.${digits}g $value}
}

# made-up figures of one run, 3.3 V and 2.5 uA unless changed
proc measured {args} {
    dict merge [dict create supply_v 3.3 drawn_ua 2.5 period_ns 400.0] $args
}

proc drive {args} {
    set params [dict create]
    foreach {-> name value} [regexp -all -inline -line {^\.param (\w+)=(\S+)$} [::power::driveText {*}$args]] {
        dict set params $name $value
    }
    return $params
}

# timing and drive
test power-1.1 {the window is twenty periods long and starts halfway through ph1 of the sixth period} -body {
    ::power::timing
} -result {period 400 start 2085.0 stop 10085.0 finish 10105.0}

test power-1.2 {the drive sets the sines at half their differential amplitudes, the load and the window} -body {
    drive 48.5 normal
} -result {in_half 0.5 in_frequency 10e3 l1_half 0.125 l1_frequency 7e3 l2_half 0.125 l2_frequency 13e3 cq 48.5f period 400n start 2085.0n stop 10085.0n finish 10105.0n max_step 50n}

test power-1.3 {the normal and the tight setting differ in reltol and maximum step alone} -body {
    set normal [split [::power::driveText 50.00 normal] \n]
    set tight [split [::power::driveText 50.00 tight] \n]
    list [lsearch -inline $normal {.options*}] [lsearch -inline $tight {.options*}] \
        [dict get [drive 50.00 tight] max_step] \
        [expr {[lsearch -all -inline -regexp -not $normal {^\.options|max_step}]
            eq [lsearch -all -inline -regexp -not $tight {^\.options|max_step}] ? "rest equal" : "rest differs"}]
} -result {{.options reltol=5e-4} {.options reltol=1e-5} 1n {rest equal}}

test power-1.4 {an unknown solver setting is an error} -body {
    ::power::driveText 50.00 nokit
} -returnCodes error -result {unknown solver setting "nokit", the settings are normal, tight}

test power-1.5 {the generator the deck includes has the edges the window is timed against} -body {
    expr {[::onepoint::readFile $::power::generator] eq [::phasegen::subckt [::phasegen::settings {}]]}
} -result 1

# arithmetic
test power-2.1 {the power is the supply times the mean current} -body {
    list [rounded [::power::results [measured]]] [rounded [::power::results [measured supply_v 3.6 drawn_ua 1.0]]]
} -result {{p_uw 8.25} {p_uw 3.6}}

test power-2.2 {a period 0.1 % off, or just inside, passes on either side} -body {
    lmap period {400.39 399.61} {
        rounded [::power::results [measured period_ns $period]]
    }
} -result {{p_uw 8.25} {p_uw 8.25}}

test power-2.3 {a period just past 0.1 % off fails on either side} -body {
    lmap period {400.41 399.59} {
        catch {::power::results [measured period_ns $period]} message
        set message
    }
} -result {{the phases ran at a period of 400.41 ns in the window, not 400 ns} {the phases ran at a period of 399.59 ns in the window, not 400 ns}}

test power-2.4 {no current, a current into the supply or a garbled current fails, and a small current passes} -body {
    set outcomes [lmap drawn {0.0 -0.2 abc} {
        catch {::power::results [measured drawn_ua $drawn]} message
        set message
    }]
    lappend outcomes [rounded [::power::results [measured drawn_ua 1e-6]]]
} -result {{the summer drew 0.0 uA from its vdd pin, which gives no power figure} {the summer drew -0.2 uA from its vdd pin, which gives no power figure} {the summer drew abc uA from its vdd pin, which gives no power figure} {p_uw 3.3e-06}}

test power-2.5 {a garbled period or supply fails, and so does a supply of zero} -body {
    set outcomes [lmap name {period_ns supply_v} {
        catch {::power::results [measured $name 3.3x]} message
        set message
    }]
    catch {::power::results [measured supply_v 0.0]} message
    lappend outcomes $message
} -result {{the phases ran at a period of 3.3x ns in the window, not 400 ns} {the supply is 3.3x V} {the supply is 0.0 V}}

test power-2.6 {a missing figure is an error} -body {
    ::power::results [dict remove [measured] drawn_ua]
} -returnCodes error -result {key "drawn_ua" not known in dictionary}

test power-2.7 {the move of the tight figure is the same whichever of the two is larger} -body {
    list [format %.6g [::power::move 8.0 8.08]] [format %.6g [::power::move 8.0 7.92]] [::power::move 8.0 8.0]
} -result {1 1 0.0}

test power-2.8 {a normal figure that is not positive has no move} -body {
    ::power::move 0.0 8.0
} -returnCodes error -result {the normal setting gives 0.0 uW}

# hand figure
test power-3.1 {each corner maps onto the hand sizing's condition} -body {
    list [::power::condition ff 3.6 -40] [::power::condition tt 3.3 27] [::power::condition ss 3 125] \
        [::power::condition ss 3.0 -40.0]
} -result {ff,3.6,-40 tt,3.3,27 ss,3.0,125 ss,3.0,-40}

test power-3.2 {at ff, 3.6 V and -40 C the hand figure is the one the sizing prints} -body {
    set hand [::power::hand ff,3.6,-40 3.6]
    list [format %.1f [dict get $hand switched_ff]] [format %.2f [dict get $hand hand_uw]] [dict get $hand frequency]
} -result {270.6 8.77 2500000.0}

test power-3.3 {a condition the hand sizing lacks is an error} -body {
    ::power::hand nokit,3.3,27 3.3
} -returnCodes error -result {the hand sizing has no condition nokit,3.3,27}

test power-3.4 {measured over hand just inside a factor of 1.5 passes on either side} -body {
    set hand {switched_ff 250.0 vdd 3.3 frequency 2.5e6 hand_uw 8.0}
    lmap value {11.99 5.34} {
        lindex [::power::compare $value $hand] 1
    }
} -result {{power: hand comparison PASS} {power: hand comparison PASS}}

test power-3.5 {measured over hand just past a factor of 1.5 fails on either side, and so does a factor of 2} -body {
    set hand {switched_ff 250.0 vdd 3.3 frequency 2.5e6 hand_uw 8.0}
    lmap value {12.01 5.33 16.0 4.0} {
        lindex [::power::compare $value $hand] 1
    }
} -result [lrepeat 4 {power: hand comparison FAIL}]

test power-3.6 {the comparison names the switched capacitance, the hand figure and the ratio} -body {
    lindex [::power::compare 9.0 {switched_ff 250.0 vdd 3.3 frequency 2.5e6 hand_uw 8.0}] 0
} -result {hand: 250.0 fF at 3.30 V and 2.50 MHz gives 8.000 uW, measured over hand 1.125, bar a factor of 1.5}

# inputs that cannot run
test power-4.1 {the complete log of the fake simulator gives the figure and the report} -body {
    set folder [runFolder complete]
    set run [bench [fakeRun $folder [list normal [cases run.txt]]]]
    list [dict get $run status] [dict get $run output] \
        [string trim [::onepoint::readFile [file join $folder power report.txt]]]
} -result {0 {p_uw = 8.25} {p_uw = 8.25}}

test power-4.2 {a log without the period fails without a figure} -body {
    set run [bench [fakeRun [runFolder truncated] [list normal [cases truncated.txt]]]]
    list [dict get $run status] [dict get $run output]
} -result {2 {power: FAIL cannot run: ngspice printed no period_ns}}

test power-4.3 {a garbled current fails without a figure} -body {
    set run [bench [fakeRun [runFolder garbled] [list normal [cases garbled.txt]]]]
    list [dict get $run status] [dict get $run output]
} -result {2 {power: FAIL cannot run: ngspice printed drawn_ua = "2.50@000e+0 0", not a number}}

test power-4.4 {a simulator that exits non-zero fails although its log is complete} -body {
    set run [bench [fakeRun [runFolder crashed] [list normal [cases run.txt]] FAKE_NGSPICE_STATUS 139]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {power: FAIL cannot run: ngspice failed in */crashed/power/normal: child process exited abnormally}}

test power-4.5 {no simulator on PATH fails} -body {
    set environment [fakeRun [runFolder no_simulator] [list normal [cases run.txt]]]
    dict set environment PATH [file join $::runsDirectory nokit]
    set run [bench $environment]
    list [dict get $run status] [dict get $run closing]
} -result {2 {power: FAIL cannot run: ngspice is not on PATH}}

test power-4.6 {under signoff a header that names no file fails} -body {
    set environment [fakeRun [runFolder no_header] [list normal [cases run.txt]]]
    dict set environment SIGNOFF_HEADER [cases absent.spice]
    set run [bench $environment]
    list [dict get $run status] [dict get $run closing]
} -result {2 {power: FAIL cannot run: SIGNOFF_HEADER names no file}}

test power-4.7 {under signoff a netlist that names no file fails} -body {
    set run [bench [signoffRun [cases absent.spice] [runFolder no_netlist]]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {power: FAIL cannot run: SIGNOFF_NETLIST names no file}}

test power-4.8 {a missing netlist fails} -body {
    set run [bench {} -netlist [cases absent.spice] -dir [runFolder absent]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {power: FAIL cannot run: no netlist */absent.spice}}

test power-4.9 {an unknown corner fails} -body {
    set run [bench {} -netlist [cases summer.spice] -dir [runFolder nokit] -corner nokit]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {power: FAIL cannot run: unknown corner "nokit", *}}

test power-4.10 {-accuracy maybe and -hand maybe fail before any simulation} -body {
    set folder [runFolder maybe]
    set accuracy [bench {} -netlist [cases summer.spice] -dir $folder -accuracy maybe]
    set hand [bench {} -netlist [cases summer.spice] -dir $folder -hand maybe]
    list [dict get $accuracy status] [dict get $accuracy closing] [dict get $hand status] [dict get $hand closing] \
        [file exists $folder]
} -result {2 {power: FAIL cannot run: -accuracy takes yes or no, not "maybe"} 2 {power: FAIL cannot run: -hand takes yes or no, not "maybe"} 0}

test power-4.11 {-hand yes under signoff without the corner's temperature fails before any simulation} -body {
    set folder [runFolder hand_no_temp]
    set run [bench [fakeRun $folder [list normal [cases run.txt]] SIGNOFF_PROCESS ff SIGNOFF_VDD 3.6] -hand yes]
    list [dict get $run status] [dict get $run closing] [file exists [file join $folder power]]
} -result {2 {power: FAIL cannot run: SIGNOFF_TEMP is not set} 0}

test power-4.12 {-hand yes under signoff takes the hand condition from the corner's variables} -body {
    set environment [fakeRun [runFolder hand_signoff] [list normal [cases run.txt]] \
        SIGNOFF_PROCESS ff SIGNOFF_VDD 3.6 SIGNOFF_TEMP -40]
    set run [bench $environment -hand yes]
    list [dict get $run status] [lrange [split [dict get $run output] \n] 1 end]
} -result {0 {{hand: 270.6 fF at 3.60 V and 2.50 MHz gives 8.769 uW, measured over hand 0.941, bar a factor of 1.5} {power: hand comparison PASS}}}

# accuracy runs
test power-5.1 {a tight figure just under 1 % from the normal one passes on either side} -body {
    lmap drawn {2.524 2.476} {
        set run [bench [fakeRun [runFolder under_$drawn] [list normal [cases run.txt] tight [runLog under_$drawn $drawn]]] \
            -accuracy yes]
        list [dict get $run status] [rounded [figures [dict get $run output]] 4] [dict get $run closing]
    }
} -result {{0 {p_uw 8.25 p_tight_uw 8.329 move_pct 0.96} {power: accuracy PASS}} {0 {p_uw 8.25 p_tight_uw 8.171 move_pct 0.96} {power: accuracy PASS}}}

test power-5.2 {a tight figure just past 1 % from the normal one fails on either side} -body {
    lmap drawn {2.526 2.474} {
        set run [bench [fakeRun [runFolder over_$drawn] [list normal [cases run.txt] tight [runLog over_$drawn $drawn]]] \
            -accuracy yes]
        list [dict get $run status] [dict get $run closing]
    }
} -result {{1 {power: accuracy FAIL the tight setting moves the figure by 1.04 %, not under 1 %}} {1 {power: accuracy FAIL the tight setting moves the figure by 1.04 %, not under 1 %}}}

test power-5.3 {a garbled tight log fails the accuracy run without a verdict} -body {
    set run [bench [fakeRun [runFolder tight_garbled] [list normal [cases run.txt] tight [cases garbled.txt]]] -accuracy yes]
    list [dict get $run status] [dict get $run output]
} -result {2 {power: FAIL cannot run: ngspice printed drawn_ua = "2.50@000e+0 0", not a number}}

# case summers
test power-6.1 {a summer of known current gives its power within 0.2 %, the current outside the window left out} -body {
    set run [bench [signoffRun [cases summer.spice] [runFolder known]]]
    set value [dict get [figures [dict get $run output]] p_uw]
    list [dict get $run status] [expr {abs($value / 15.518 - 1.0) < 0.002 ? "as predicted" : $value}]
} -result {0 {as predicted}}

test power-6.2 {a summer that feeds its vdd pin fails without a figure} -body {
    set run [bench [signoffRun [cases feeding.spice] [runFolder feeding]]]
    list [dict get $run status] [dict get $run output]
} -match glob -result {2 {power: FAIL cannot run: the summer drew -1.0* uA from its vdd pin, which gives no power figure}}

test power-6.3 {a summer that draws nothing fails without a figure} -body {
    set run [bench [signoffRun [cases idle.spice] [runFolder idle]]]
    list [dict get $run status] [dict get $run output]
} -match glob -result {2 {power: FAIL cannot run: the summer drew 0* uA from its vdd pin, which gives no power figure}}

test power-6.4 {at 3.0 V the summer of known current gives its power at that supply} -body {
    set environment [signoffRun [cases summer.spice] [runFolder known_3v0]]
    dict set environment SIGNOFF_HEADER [cases header_3v0.spice]
    set run [bench $environment]
    set value [dict get [figures [dict get $run output]] p_uw]
    list [dict get $run status] [expr {abs($value / 12.825 - 1.0) < 0.002 ? "as predicted" : $value}]
} -result {0 {as predicted}}

# extracted summer
test power-7.1 {the extracted summer at tt draws under 15 uW and within a factor of 1.5 of the hand figure} -body {
    set folder [runFolder extracted]
    set run [bench {} -netlist $::extracted -corner tt -dir $folder -hand yes]
    set lines [split [dict get $run output] \n]
    set values [figures [dict get $run output]]
    set figure [expr {[dict exists $values p_uw] && [::onepoint::isPositive [dict get $values p_uw]]
        && [dict get $values p_uw] < 15.0 ? "p_uw under 15" : "p_uw [dict get $values p_uw]"}]
    set report [string trim [::onepoint::readFile [file join $folder report.txt]]]
    list [dict get $run status] [llength $lines] $figure [dict get $run closing] \
        [expr {$report eq [dict get $run output]}]
} -result {0 3 {p_uw under 15} {power: hand comparison PASS} 1}

cleanupTests
