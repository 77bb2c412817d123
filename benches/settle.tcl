namespace eval ::settle {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here settle.spice]
    variable paths {in l1 l2}
    variable sources {in {vinp vinn} l1 {vl1p vl1n} l2 {vl2p vl2n}}
    variable accuracyBar 0.01
    variable held -1.0
    variable stepped 1.0
    variable runs {
        main      {settings {-width1 150 -width2 150} max_step 2}
        reference {settings {-width1 1500 -width2 1500 -period 3060} max_step 10}
        longer    {settings {-width1 3000 -width2 3000 -period 6060} max_step 10}
    }
}

source [file join $::settle::here onepoint.tcl]
source [file join $::settle::root models phasegen.tcl]

proc ::settle::figures {} {
    set names {}
    foreach k {1 2 3 4} {
        lappend names sum_$k read_${k}_ns
    }
    return $names
}

# every path held, and each in turn stepped between the fall of ph1d and the
# rise of ph2, the input path in the second period; the first sum after a
# step is read in the next period
proc ::settle::driveText {settings cqFf maxStep} {
    variable paths
    variable sources
    variable held
    variable stepped
    set edges [::phasegen::edges $settings]
    set period [dict get $edges period]
    set change [expr {([lindex [dict get $edges ph1d] 1] + [lindex [dict get $edges ph2] 0]) / 2.0}]
    set stop [expr {4 * $period + [lindex [dict get $edges ph1] 1] + 20}]
    set text ""
    set k 0
    foreach name $paths {
        incr k
        lassign [dict get $sources $name] plus minus
        set low [expr {$held / 2.0}]
        set high [expr {$stepped / 2.0}]
        set at [expr {$k * $period + $change}]
        set points [list 0 $low [format %gn [expr {$at - 0.5}]] $low [format %gn [expr {$at + 0.5}]] $high]
        set negated [concat {*}[lmap {time value} $points {list $time [expr {-$value}]}]]
        append text "$plus ${name}p_src vcm pwl([join $points { }])\n"
        append text "$minus ${name}n_src vcm pwl([join $negated { }])\n"
    }
    append text ".param cq=${cqFf}f\n.param period=${period}n\n.param stop=${stop}n\n.param max_step=${maxStep}n\n"
    return $text
}

# the error of each path at its first read after the step, against the
# reference, relative to the reference's change over the step
proc ::settle::errors {run reference} {
    variable paths
    set values [dict create]
    set k 1
    foreach path $paths {
        set before [dict get $reference sum_$k]
        incr k
        set after [dict get $reference sum_$k]
        set step [expr {$after - $before}]
        if {$step == 0} {
            error "the reference run shows no step on $path"
        }
        dict set values err_${path}_pct [expr {100.0 * abs([dict get $run sum_$k] - $after) / abs($step)}]
    }
    return $values
}

# one run's arguments for ::onepoint::simulateAll
proc ::settle::run {netlist header folder name cqFf} {
    variable deck
    variable runs
    set settings [::phasegen::settings [dict get $runs $name settings]]
    set files [dict create models.spice $header phasegen.spice [::phasegen::subckt $settings] \
        drive.spice [driveText $settings $cqFf [dict get $runs $name max_step]]]
    list $deck $netlist summer.spice [file join $folder $name] "" [figures] [figures] $files
}

# the main run against the 1.5 us reference, side by side; with accuracy, the
# reference against the 3 us run
proc ::settle::measure {netlist header folder {pair {main reference}} {params ""}} {
    variable root
    if {$params eq ""} {
        set params [file join $root sizing params.tcl]
    }
    set cq [dict get [::onepoint::params $params {cq_ff}] cq_ff]
    set both {}
    foreach name $pair {
        lappend both [run $netlist $header $folder $name $cq]
    }
    errors {*}[::onepoint::simulateAll $both]
}

# under signoff the corner comes from its header and netlist; alone, from -corner and -netlist
proc ::settle::main {arguments} {
    variable root
    variable accuracyBar
    global env
    set options [::onepoint::options $arguments [dict create \
        -netlist [file join $root build extracted summer.spice] -corner tt \
        -dir [file join $root build settle] -accuracy no]]
    if {[catch {
        set accuracy [dict get $options -accuracy]
        if {$accuracy ni {yes no}} {
            error "-accuracy takes yes or no, not \"$accuracy\""
        }
        lassign [::onepoint::benchInputs settle $arguments $options] header netlist folder
        set pair [expr {$accuracy eq "yes" ? {reference longer} : {main reference}}]
        set values [measure $netlist $header $folder $pair]
    } message]} {
        puts "settle: FAIL cannot run: $message"
        exit 2
    }
    set lines {}
    set failures {}
    dict for {name value} $values {
        if {$accuracy eq "yes"} {
            set name [string map {err_ reference_} $name]
            if {!($value <= $accuracyBar)} {
                lappend failures [format "%s %.4g %% over %.4g %%" $name $value $accuracyBar]
            }
        }
        lappend lines [format "%s = %.6g" $name $value]
    }
    if {$accuracy eq "yes"} {
        lappend lines [expr {[llength $failures] ? "settle: accuracy FAIL [join $failures {, }]" : "settle: accuracy PASS"}]
    }
    if {[catch {::onepoint::writeFile [file join $folder report.txt] "[join $lines \n]\n"} message]} {
        puts "settle: FAIL cannot run: $message"
        exit 2
    }
    puts [join $lines \n]
    exit [expr {[llength $failures] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::settle::main $::argv
}
