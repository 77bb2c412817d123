namespace eval ::phasegen_icarus {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable bench [file join $here phasegen_tb.v]
    variable phases {ph1 ph1d ph2 ph2d}
    variable table {ph1 {0 170} ph1d {0 195} ph2 {205 375} ph2d {205 390}}

    # name, settings over the defaults, expected outcome
    variable cases {
        defaults {} pass
        delay2_24 {-delay2 24} pass
        delay2_25 {-delay2 25} refused
        gap_1 {-gap 1} pass
        gap_0 {-gap 0} refused
        delay1_34 {-delay1 34} pass
        delay1_35 {-delay1 35} refused
        step_5 {-step 5 -period 500 -width1 200 -width2 180 -delay1 30 -delay2 20 -gap 15} pass
        step_5_delay2_12 {-step 5 -delay2 12} refused
    }
}

source [file join $::phasegen_icarus::here phasegen.tcl]

proc ::phasegen_icarus::readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::phasegen_icarus::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# output and exit status of a command, stdin empty
proc ::phasegen_icarus::execute {command} {
    set channel [open |[list {*}$command << "" 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
            }
            CHILDKILLED {
                set status "killed by [lindex $code 2]"
            }
            default {
                set status $message
            }
        }
    }
    return [list $output $status]
}

# the Tcl front end's outcome: pass with its edges, or refused with its reason
proc ::phasegen_icarus::expected {settings} {
    if {[catch {::phasegen::edges $settings} result details]} {
        if {[dict get $details -errorcode] ne {PHASEGEN REFUSED}} {
            return -code error "phasegen.tcl failed: $result"
        }
        return [dict create outcome refused reason [string range $result [string length "phasegen: refused: "] end]]
    }
    return [dict create outcome pass edges $result]
}

# compile the testbench for one setting and run it in its own folder
proc ::phasegen_icarus::simulate {model settings folder} {
    variable bench
    file delete -force $folder
    file mkdir $folder
    set program [file join $folder phasegen.vvp]
    set command [list iverilog -g2012 -s phasegen_tb -o $program]
    dict for {key value} $settings {
        lappend command -Pphasegen_tb.[string toupper $key]=$value
    }
    lappend command $model $bench

    lassign [execute $command] output status
    writeFile [file join $folder compile.log] $output
    if {$status ne "0"} {
        return -code error "iverilog exited with status $status: [lindex [split [string trim $output] \n] 0]"
    }
    if {[string trim $output] ne ""} {
        return -code error "iverilog printed: [lindex [split [string trim $output] \n] 0]"
    }

    lassign [execute [list vvp -n $program]] output status
    writeFile [file join $folder vvp.log] $output
    return [dict create output $output status $status]
}

# the testbench's lines: an outcome and, for a pass, its edges and gaps
proc ::phasegen_icarus::parse {output status} {
    variable phases
    set number {-?[0-9]+(?:\.[0-9]+)?(?:e[-+][0-9]+)?}
    set lines [split [string trimright $output \n] \n]
    set result [dict create]
    set verdicts {}
    foreach line $lines {
        if {[regexp {^phasegen: refused: (.+)$} $line -> reason]} {
            set key reason
            set value $reason
        } elseif {[regexp "^(ph1|ph1d|ph2|ph2d) ($number|none) ($number|none)\$" $line -> name rise fall]} {
            set key $name
            set value [list $rise $fall]
        } elseif {[regexp "^(gap|closing) ($number|none)\$" $line -> name value]} {
            set key $name
        } elseif {[regexp {^(PASS|refused)$} $line -> verdict]} {
            lappend verdicts $verdict
            continue
        } elseif {[regexp {^FAIL (.+)$} $line -> reason]} {
            lappend verdicts FAIL
            set key failure
            set value $reason
        } elseif {[regexp {^FATAL: \S+:[0-9]+: phasegen_tb failed$} $line]
                || [regexp {^\s+Time: [0-9]+\s+Scope: phasegen_tb$} $line]} {
            if {[lindex $verdicts end] ne "FAIL"} {
                return -code error "vvp printed \"$line\" without a FAIL line before it"
            }
            continue
        } else {
            return -code error "vvp printed \"$line\", which is not a testbench line"
        }
        if {[dict exists $result $key]} {
            return -code error "vvp printed $key twice"
        }
        dict set result $key $value
    }

    if {[llength $verdicts] != 1} {
        return -code error "vvp printed [llength $verdicts] verdicts, not one, with exit status $status"
    }
    set verdict [lindex $verdicts 0]
    if {$verdict eq "FAIL"} {
        if {$status ne "1"} {
            return -code error "vvp exited with status $status after FAIL [dict get $result failure]"
        }
        return [dict create outcome fail failure [dict get $result failure]]
    }
    if {$status ne "0"} {
        return -code error "vvp exited with status $status after $verdict"
    }
    if {$verdict eq "refused"} {
        if {![dict exists $result reason] || [dict size $result] != 1} {
            return -code error "vvp printed refused without exactly one refusal line"
        }
        return [dict create outcome refused reason [dict get $result reason]]
    }
    foreach key [list {*}$phases gap closing] {
        if {![dict exists $result $key]} {
            return -code error "vvp printed PASS without a $key line"
        }
        foreach value [dict get $result $key] {
            if {$value eq "none"} {
                return -code error "vvp printed PASS with no $key edge"
            }
        }
    }
    if {[dict exists $result reason]} {
        return -code error "vvp printed PASS after a refusal"
    }
    set edges [dict create]
    foreach phase $phases {
        dict set edges $phase [dict get $result $phase]
    }
    return [dict create outcome pass edges $edges gap [dict get $result gap] closing [dict get $result closing]]
}

# two lists of numbers, equal in length and in every value
proc ::phasegen_icarus::equal {one two} {
    if {[llength $one] != [llength $two]} {
        return 0
    }
    foreach a $one b $two {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

# one case line's problems, empty when the three outcomes agree
proc ::phasegen_icarus::judge {name wanted tcl icarus} {
    variable phases
    variable table
    set problems {}
    foreach {side outcome} [list phasegen.tcl [dict get $tcl outcome] icarus [dict get $icarus outcome]] {
        if {$outcome ne $wanted} {
            lappend problems "$side gives $outcome, expected $wanted"
        }
    }
    if {[dict get $icarus outcome] eq "fail"} {
        lappend problems "testbench: FAIL [dict get $icarus failure]"
    }
    if {[llength $problems]} {
        return $problems
    }

    if {$wanted eq "refused"} {
        if {[dict get $tcl reason] ne [dict get $icarus reason]} {
            lappend problems "icarus refuses with \"[dict get $icarus reason]\", phasegen.tcl with \"[dict get $tcl reason]\""
        }
        return $problems
    }

    set edges [dict get $tcl edges]
    foreach phase $phases {
        set mine [dict get $icarus edges $phase]
        if {![equal $mine [dict get $edges $phase]]} {
            lappend problems "$phase at [join $mine -] in icarus, [join [dict get $edges $phase] -] in phasegen.tcl"
        }
    }
    set gap [expr {[lindex [dict get $edges ph2] 0] - [lindex [dict get $edges ph1d] 1]}]
    foreach {key value} [list gap $gap closing [dict get $edges closing]] {
        if {[dict get $icarus $key] != $value} {
            lappend problems "$key [dict get $icarus $key] in icarus, $value in phasegen.tcl"
        }
    }
    if {$name eq "defaults"} {
        foreach {side values} [list phasegen.tcl $edges icarus [dict get $icarus edges]] {
            foreach phase $phases {
                if {![equal [dict get $values $phase] [dict get $table $phase]]} {
                    lappend problems "$phase at [join [dict get $values $phase] -] in $side, [join [dict get $table $phase] -] in the plan's clock table"
                }
            }
        }
    }
    return $problems
}

proc ::phasegen_icarus::describe {result} {
    switch -- [dict get $result outcome] {
        pass {
            set text pass
            dict for {phase edges} [dict get $result edges] {
                append text ", $phase [join $edges -]"
            }
            return $text
        }
        refused {
            return "refused, [dict get $result reason]"
        }
    }
}

proc ::phasegen_icarus::runCase {model folder name options wanted} {
    if {[catch {
        set settings [::phasegen::settings $options]
        set tcl [expected $settings]
        set run [simulate $model $settings [file join $folder $name]]
        set icarus [parse [dict get $run output] [dict get $run status]]
    } message]} {
        return [list 0 "$name: MISMATCH cannot run: $message"]
    }
    set problems [judge $name $wanted $tcl $icarus]
    if {[llength $problems]} {
        return [list 0 "$name: MISMATCH [join $problems {, }]"]
    }
    return [list 1 "$name: [describe $icarus]"]
}

proc ::phasegen_icarus::main {arguments} {
    variable root
    variable bench
    variable cases
    set options [dict create -dir [file join $root build phasegen_icarus] -model [file join $root models phasegen.v]]
    if {[llength $arguments] % 2} {
        puts stderr "usage: tclsh phasegen_icarus.tcl ?-dir RUNDIR? ?-model FILE?"
        exit 1
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            puts stderr "usage: tclsh phasegen_icarus.tcl ?-dir RUNDIR? ?-model FILE?"
            exit 1
        }
        dict set options $option $value
    }
    set folder [file normalize [dict get $options -dir]]
    set model [file normalize [dict get $options -model]]

    # tools and sources
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            puts "phasegen_icarus: FAIL cannot run: $tool is not on PATH"
            exit 1
        }
    }
    foreach path [list $model $bench] {
        if {![file isfile $path]} {
            puts "phasegen_icarus: FAIL cannot run: no file $path"
            exit 1
        }
    }

    set failed {}
    foreach {name settings wanted} $cases {
        lassign [runCase $model $folder $name $settings $wanted] agreed line
        puts $line
        if {!$agreed} {
            lappend failed $name
        }
    }
    set count [expr {[llength $cases] / 3}]
    if {[llength $failed]} {
        puts "phasegen_icarus: FAIL [llength $failed] of $count cases ([join $failed {, }])"
        exit 1
    }
    puts "phasegen_icarus: PASS $count cases"
    exit 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::phasegen_icarus::main $::argv
}
