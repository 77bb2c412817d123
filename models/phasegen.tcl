namespace eval ::phasegen {
    variable here [file dirname [file normalize [info script]]]
    variable keys {step period width1 width2 delay1 delay2 gap}
    variable defaults {step 1 period 400 width1 170 width2 170 delay1 25 delay2 15 gap 10}
    variable phases {ph1 ph1d ph2 ph2d}
    variable edge 2
    variable most 100000
}

proc ::phasegen::refuse {message} {
    return -code error -errorcode {PHASEGEN REFUSED} "phasegen: refused: $message"
}

# a decimal number, read with scan because expr takes a leading zero as octal
proc ::phasegen::number {key value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %f%s number rest] != 1 || !($number > -Inf && $number < Inf)} {
        refuse "$key \"$value\" is not a number"
    }
    return $number
}

# every setting in ns, a positive whole number of steps
proc ::phasegen::check {settings} {
    variable keys
    variable most
    foreach key [dict keys $settings] {
        if {$key ni $keys} {
            refuse "unknown setting $key"
        }
    }
    set values [dict create]
    foreach key $keys {
        if {![dict exists $settings $key]} {
            refuse "$key is missing"
        }
        set value [number $key [dict get $settings $key]]
        if {$value < 0} {
            refuse "$key [dict get $settings $key] ns is negative"
        }
        dict set values $key $value
    }

    set step [dict get $values step]
    if {$step == 0} {
        refuse "step is zero"
    }
    set counts [dict create]
    foreach key [lrange $keys 1 end] {
        set ratio [expr {[dict get $values $key] / $step}]
        set count [expr {round($ratio)}]
        if {abs($ratio - $count) > 1e-9 * max(1.0, $ratio)} {
            refuse "$key [dict get $settings $key] ns is not a whole number of [dict get $settings step] ns steps"
        }
        if {$count < 1 && $key eq "gap"} {
            refuse "gap is zero, so ph1d falls as ph2 rises"
        }
        if {$count < 1} {
            refuse "$key is zero"
        }
        dict set counts $key $count
    }
    if {[dict get $counts period] > $most} {
        refuse "the period is [dict get $counts period] steps, more than the $most a divider is given"
    }
    return $counts
}

# edges in steps from the rise of ph1; the d phases rise with their pair
proc ::phasegen::steps {settings} {
    set counts [check $settings]
    dict with counts {
        set start2 [expr {$width1 + $delay1 + $gap}]
        set end2d [expr {$start2 + $width2 + $delay2}]
        set closing [expr {$period - $end2d}]
    }
    if {$closing < 1} {
        set step [dict get $settings step]
        refuse [format "ph2d falls at %s ns, which reaches ph1 of the next period at %s ns" \
            [expr {$end2d * $step}] [expr {$period * $step}]]
    }
    dict create period $period closing $closing \
        ph1 [list 0 $width1] ph1d [list 0 [expr {$width1 + $delay1}]] \
        ph2 [list $start2 [expr {$start2 + $width2}]] ph2d [list $start2 $end2d]
}

# edges in ns
proc ::phasegen::edges {settings} {
    set counts [steps $settings]
    set step [dict get $settings step]
    set edges [dict create]
    dict for {name value} $counts {
        dict set edges $name [lmap count $value {expr {$count * $step}}]
    }
    return $edges
}

# the settings given over the defaults, as option value pairs without the dash
proc ::phasegen::settings {options} {
    variable defaults
    if {[llength $options] % 2} {
        refuse "settings come in pairs, not \"$options\""
    }
    set settings $defaults
    foreach {option value} $options {
        if {![regexp {^-([a-z0-9]+)$} $option -> key]} {
            refuse "\"$option\" is not a setting"
        }
        dict set settings $key $value
    }
    return $settings
}

# a d_osc of one step drives one d_fdiv per phase; a divider raises its
# output on the clock edge after its count wraps, so each count is set one
# step past the phase's start to put the edges on the settings
proc ::phasegen::subckt {settings} {
    variable phases
    variable edge
    set counts [steps $settings]
    set step [dict get $settings step]
    set period [dict get $counts period]
    set frequency [format %.12g [expr {1e9 / $step}]]

    set lines [list "* phase generator, written by models/phasegen.tcl" \
        "* [join [lmap {key value} $settings {format "%s %s" $key $value}] {, }] (ns)"]
    lappend lines ".subckt phasegen ph1 ph2 ph1d ph2d" \
        "vctl ctl 0 dc 1" \
        "aclock ctl clk clock" \
        ".model clock d_osc(cntl_array=\[0 2\] freq_array=\[$frequency $frequency\] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)"
    foreach phase $phases {
        lassign [dict get $counts $phase] rise fall
        set count [expr {($period - $rise + 1) % $period}]
        lappend lines "adiv_$phase clk q_$phase div_$phase" \
            ".model div_$phase d_fdiv(div_factor=$period high_cycles=[expr {$fall - $rise}] i_count=$count rise_delay=1e-12 fall_delay=1e-12)"
    }
    set ramp [format %gn $edge]
    lappend lines "abridge \[q_ph1 q_ph2 q_ph1d q_ph2d\] \[ph1 ph2 ph1d ph2d\] bridge" \
        ".model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=$ramp t_fall=$ramp)" \
        ".ends phasegen"
    return "[join $lines \n]\n"
}

proc ::phasegen::main {arguments} {
    set out ""
    set options {}
    foreach {option value} $arguments {
        if {$option eq "-out"} {
            set out $value
        } else {
            lappend options $option $value
        }
    }
    if {[llength $arguments] % 2} {
        puts stderr "usage: tclsh phasegen.tcl ?-out FILE? ?-step NS? ?-period NS? ?-width1 NS? ?-width2 NS? ?-delay1 NS? ?-delay2 NS? ?-gap NS?"
        exit 1
    }
    if {[catch {subckt [settings $options]} text]} {
        puts stderr $text
        exit 1
    }
    if {$out eq ""} {
        puts -nonewline $text
    } else {
        set channel [open $out w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::phasegen::main $::argv
}
