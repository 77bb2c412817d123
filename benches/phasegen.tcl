namespace eval ::phasegen_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here phasegen.spice]
    variable corner tt
    variable phases {ph1 ph1d ph2 ph2d}
    variable levelTolerance 1e-3
}

source [file join $::phasegen_bench::here onepoint.tcl]
source [file join $::phasegen_bench::root models phasegen.tcl]

proc ::phasegen_bench::figures {} {
    variable phases
    set names {}
    foreach phase $phases {
        lappend names ${phase}_rise_ns ${phase}_fall_ns ${phase}_high_v ${phase}_low_v
    }
    return $names
}

# the run's figures against the generator's own edges and its 0 V and vdd
proc ::phasegen_bench::judge {settings measured vdd} {
    variable phases
    variable levelTolerance
    set edges [::phasegen::edges $settings]
    set bar [expr {[dict get $settings step] / 2.0}]
    set rows {}
    foreach phase $phases {
        foreach edge {rise fall} expected [dict get $edges $phase] {
            set name ${phase}_${edge}_ns
            if {![dict exists $measured $name]} {
                error "no $name measured"
            }
            set value [dict get $measured $name]
            set error [expr {$value - $expected}]
            lappend rows [list $name $expected $value $error $bar \
                [expr {abs($error) <= $bar ? "pass" : "fail"}]]
        }
        foreach level {high low} expected [list $vdd 0] {
            set name ${phase}_${level}_v
            if {![dict exists $measured $name]} {
                error "no $name measured"
            }
            set value [dict get $measured $name]
            set error [expr {$value - $expected}]
            lappend rows [list $name $expected $value $error $levelTolerance \
                [expr {abs($error) <= $levelTolerance ? "pass" : "fail"}]]
        }
    }
    return $rows
}

proc ::phasegen_bench::table {rows} {
    set lines [list [format "%-12s %9s %9s %9s %7s  %s" figure expected measured error bar result]]
    foreach row $rows {
        lassign $row name expected value error bar outcome
        lappend lines [format "%-12s %9.3f %9.3f %9.4f %7.3g  %s" $name $expected $value $error $bar $outcome]
    }
    return [join $lines \n]
}

proc ::phasegen_bench::closing {rows} {
    set failures {}
    foreach row $rows {
        lassign $row name expected value error bar outcome
        if {$outcome ne "pass"} {
            lappend failures [format "%s off by %.4g, beyond %.3g" $name $error $bar]
        }
    }
    if {[llength $rows] == 0} {
        return "phasegen: FAIL no figures"
    }
    if {[llength $failures]} {
        return "phasegen: FAIL [join $failures {, }]"
    }
    return "phasegen: PASS"
}

proc ::phasegen_bench::measure {settings folder} {
    variable deck
    variable corner
    set subckt [::phasegen::subckt $settings]
    set period [dict get [::phasegen::steps $settings] period]
    set files [dict create \
        models.spice [::onepoint::header $corner] \
        period.spice [format ".param period=%.12gn\n.param ramp=%gn\n" \
            [expr {$period * [dict get $settings step]}] $::phasegen::edge]]
    set vdd [dict get [::onepoint::corner $corner] vdd]

    # the generator stands in the place of a netlist
    file mkdir $folder
    set generator [file join $folder generator.spice]
    ::onepoint::writeFile $generator $subckt
    set measured [::onepoint::simulate $deck $generator phasegen.spice $folder "" [figures] [figures] $files]
    return [judge $settings $measured $vdd]
}

proc ::phasegen_bench::main {arguments} {
    variable root
    set folder [file join $root build phasegen]
    set options {}
    foreach {option value} $arguments {
        if {$option eq "-dir"} {
            set folder $value
        } else {
            lappend options $option $value
        }
    }
    if {[llength $arguments] % 2} {
        puts stderr "usage: tclsh phasegen.tcl ?-dir RUNDIR? ?-SETTING NS ...?"
        exit 2
    }

    # a refused setting is an error before any simulation
    if {[catch {
        set settings [::phasegen::settings $options]
        ::phasegen::edges $settings
    } message]} {
        puts "phasegen: FAIL $message"
        exit 2
    }
    if {[catch {measure $settings $folder} rows]} {
        puts "phasegen: FAIL cannot run: $rows"
        exit 2
    }
    puts [table $rows]
    set verdict [closing $rows]
    puts $verdict
    exit [expr {$verdict ne "phasegen: PASS"}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::phasegen_bench::main $::argv
}
