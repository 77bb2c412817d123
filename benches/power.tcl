namespace eval ::power {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here power.spice]
    variable generator [file join $root models phasegen.spice]
    variable skipped 5
    variable cycles 20
    variable sines {
        in {amplitude 1.0 frequency 10e3}
        l1 {amplitude 0.25 frequency 7e3}
        l2 {amplitude 0.25 frequency 13e3}
    }
    variable solvers {
        normal {reltol 5e-4 max_step 50}
        tight {reltol 1e-5 max_step 1}
    }
    variable periodTolerance 0.001
    variable accuracyBar 1.0
    variable handFactor 1.5
}

source [file join $::power::here onepoint.tcl]
source [file join $::power::root models phasegen.tcl]
source [file join $::power::root sizing sizing.tcl]

proc ::power::figures {} {
    list supply_v drawn_ua period_ns
}

# the window starts and ends halfway through ph1, where no phase switches,
# so that its ends cut no edge of the drivers
proc ::power::timing {} {
    variable skipped
    variable cycles
    set edges [::phasegen::edges [::phasegen::settings {}]]
    set period [dict get $edges period]
    set quiet [expr {([lindex [dict get $edges ph1] 0] + [lindex [dict get $edges ph1] 1]) / 2.0}]
    set start [expr {$skipped * $period + $quiet}]
    set stop [expr {$start + $cycles * $period}]
    dict create period $period start $start stop $stop finish [expr {$stop + 20}]
}

proc ::power::driveText {cqFf solver} {
    variable sines
    variable solvers
    if {![dict exists $solvers $solver]} {
        error "unknown solver setting \"$solver\", the settings are [join [dict keys $solvers] {, }]"
    }
    set timing [timing]
    set text ".options reltol=[dict get $solvers $solver reltol]\n"
    dict for {path sine} $sines {
        append text ".param ${path}_half=[expr {[dict get $sine amplitude] / 2.0}]\n"
        append text ".param ${path}_frequency=[dict get $sine frequency]\n"
    }
    append text ".param cq=${cqFf}f\n"
    foreach name {period start stop finish} {
        append text ".param $name=[dict get $timing $name]n\n"
    }
    append text ".param max_step=[dict get $solvers $solver max_step]n\n"
    return $text
}

# mean power from the measured supply and the mean current into the vdd pin
proc ::power::results {measured} {
    variable periodTolerance
    set period [dict get [timing] period]
    set measuredPeriod [dict get $measured period_ns]
    if {![::onepoint::isNumber $measuredPeriod] || abs($measuredPeriod / $period - 1.0) > $periodTolerance} {
        error [format "the phases ran at a period of %s ns in the window, not %s ns" $measuredPeriod $period]
    }
    set drawn [dict get $measured drawn_ua]
    if {![::onepoint::isPositive $drawn]} {
        error "the summer drew $drawn uA from its vdd pin, which gives no power figure"
    }
    set supply [dict get $measured supply_v]
    if {![::onepoint::isPositive $supply]} {
        error "the supply is $supply V"
    }
    dict create p_uw [expr {$supply * $drawn}]
}

# the device condition of the hand sizing that matches a corner
proc ::power::condition {process vdd temp} {
    format %s,%.1f,%g $process $vdd $temp
}

# C VDD^2 fs from the nets of ::sizing::phaseNets at the corner's condition
proc ::power::hand {condition vdd} {
    variable root
    set inputs [::sizing::readInputs [file join $root sizing inputs.tcl]]
    set devices [::sizing::readDevices [file join $root sizing devices.tcl]]
    if {$condition ni [dict get $devices conditions]} {
        error "the hand sizing has no condition $condition"
    }
    set sizing [::sizing::run $inputs $devices]
    set switched [::sizing::switchedCap $devices $condition $inputs \
        [dict get $sizing sizes] [dict get $sizing driver]]
    set frequency [expr {1e9 / [dict get [timing] period]}]
    dict create switched_ff $switched vdd $vdd frequency $frequency \
        hand_uw [::sizing::powerUw $switched $vdd $frequency]
}

proc ::power::compare {value hand} {
    variable handFactor
    set ratio [expr {$value / [dict get $hand hand_uw]}]
    set verdict [expr {$ratio >= 1.0 / $handFactor && $ratio <= $handFactor ? "PASS" : "FAIL"}]
    list [format "hand: %.1f fF at %.2f V and %.2f MHz gives %.3f uW, measured over hand %.3f, bar a factor of %g" \
        [dict get $hand switched_ff] [dict get $hand vdd] [expr {[dict get $hand frequency] / 1e6}] \
        [dict get $hand hand_uw] $ratio $handFactor] "power: hand comparison $verdict"
}

# the figure of the tight setting against the normal one, in percent
proc ::power::move {normal tight} {
    if {!($normal > 0)} {
        error "the normal setting gives $normal uW"
    }
    expr {100.0 * abs($tight - $normal) / $normal}
}

# one run's arguments for ::onepoint::simulateAll
proc ::power::run {netlist header folder solver cqFf} {
    variable deck
    variable generator
    if {![file isfile $generator]} {
        error "no phase generator $generator"
    }
    set files [dict create models.spice $header phasegen.spice [::onepoint::readFile $generator] \
        drive.spice [driveText $cqFf $solver]]
    list $deck $netlist summer.spice [file join $folder $solver] "" [figures] [figures] $files
}

# the power of each named setting, side by side
proc ::power::measure {netlist header folder settings {params ""}} {
    variable root
    if {$params eq ""} {
        set params [file join $root sizing params.tcl]
    }
    set cq [dict get [::onepoint::params $params {cq_ff}] cq_ff]
    set runs [lmap solver $settings {run $netlist $header $folder $solver $cq}]
    lmap measured [::onepoint::simulateAll $runs] {
        dict get [results $measured] p_uw
    }
}

# under signoff the corner comes from its header and netlist; alone, from -corner and -netlist
proc ::power::main {arguments} {
    variable root
    variable accuracyBar
    global env
    set options [::onepoint::options $arguments [dict create \
        -netlist [file join $root build extracted summer.spice] -corner tt \
        -dir [file join $root build power] -accuracy no -hand no]]
    if {[catch {
        foreach option {-accuracy -hand} {
            if {[dict get $options $option] ni {yes no}} {
                error "$option takes yes or no, not \"[dict get $options $option]\""
            }
        }
        lassign [::onepoint::benchInputs power $arguments $options] header netlist folder underSignoff
        if {$underSignoff} {
            if {[dict get $options -hand] eq "yes"} {
                foreach name {SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
                    if {![info exists env($name)]} {
                        error "$name is not set"
                    }
                }
                set condition [condition $env(SIGNOFF_PROCESS) $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)]
                set vdd $env(SIGNOFF_VDD)
            }
        } else {
            set corner [::onepoint::corner [dict get $options -corner]]
            set condition [condition [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
            set vdd [dict get $corner vdd]
        }
        if {[dict get $options -hand] eq "yes"} {
            set hand [hand $condition $vdd]
        }
        set settings [expr {[dict get $options -accuracy] eq "yes" ? {normal tight} : {normal}}]
        set values [measure $netlist $header $folder $settings]
    } message]} {
        puts "power: FAIL cannot run: $message"
        exit 2
    }

    set lines [list [format "p_uw = %.6g" [lindex $values 0]]]
    set failed 0
    if {[dict get $options -accuracy] eq "yes"} {
        set moved [move {*}$values]
        lappend lines [format "p_tight_uw = %.6g" [lindex $values 1]] [format "move_pct = %.4g" $moved]
        if {$moved < $accuracyBar} {
            lappend lines "power: accuracy PASS"
        } else {
            lappend lines [format "power: accuracy FAIL the tight setting moves the figure by %.3g %%, not under %g %%" \
                $moved $accuracyBar]
            set failed 1
        }
    }
    if {[dict get $options -hand] eq "yes"} {
        lappend lines {*}[compare [lindex $values 0] $hand]
        if {[string match *FAIL [lindex $lines end]]} {
            set failed 1
        }
    }
    if {[catch {::onepoint::writeFile [file join $folder report.txt] "[join $lines \n]\n"} message]} {
        puts "power: FAIL cannot run: $message"
        exit 2
    }
    puts [join $lines \n]
    exit $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::power::main $::argv
}
