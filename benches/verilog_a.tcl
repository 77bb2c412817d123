namespace eval ::verilog_a {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable wrapper [file join $here summer_va.spice]
    variable noiseDeck [file join $here verilog_a_noise.spice]
    variable source [file join $root views summer.va]
    variable coefficients {a_in a_l1 a_l2}
    variable readBack {a_in a_l1 a_l2 vos_in_mv l2_window_gain vn_in_uv}
    variable extractedLimit 0.002
    variable parameterLimit 0.01
}

source [file join $::verilog_a::here coef.tcl]

# parameters
proc ::verilog_a::defaults {path} {
    if {![file isfile $path]} {
        error "no Verilog-A source $path"
    }
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^\s*parameter\s+real\s+(\w+)\s*=\s*(\S+?)\s*(?:from\s.*)?;} \
            [::onepoint::readFile $path]] {
        if {[dict exists $values $name]} {
            error "$path sets $name twice"
        }
        if {![::onepoint::isNumber $value]} {
            error "$path sets $name to \"$value\", not a number"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "$path sets no parameter"
    }
    return $values
}

# each override is name=value, for a parameter the source declares
proc ::verilog_a::overrides {defaults settings} {
    set values [dict create]
    foreach setting $settings {
        if {![regexp {^(\w+)=(.*)$} $setting -> name value]} {
            error "\"$setting\" is not name=value"
        }
        if {![dict exists $defaults $name]} {
            error "the model has no parameter $name"
        }
        if {![::onepoint::isNumber $value]} {
            error "$name=$value is not a number"
        }
        dict set values $name $value
    }
    return $values
}

# the wrapper with the overrides on its model line
proc ::verilog_a::wrapperText {path values} {
    set text [::onepoint::readFile $path]
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^\.model summer_va summer_va\s*$}]
    if {[llength $found] != 1} {
        error "$path has [llength $found] model lines for summer_va, not one"
    }
    set index [lindex $found 0]
    set line [string trimright [lindex $lines $index]]
    dict for {name value} $values {
        append line " $name=$value"
    }
    join [lreplace $lines $index $index $line] \n
}

# the coef bench's figures on the extracted summer at tt
proc ::verilog_a::reference {path} {
    variable coefficients
    ::coef::readReport $path [concat $coefficients l2_window_gain vos_in_mv] $coefficients
}

# judging
# one row a figure: name, measured, target, relative difference, pass or fail
proc ::verilog_a::compare {measured targets names limit} {
    set rows {}
    foreach name $names {
        foreach {side values} [list measured $measured target $targets] {
            if {![dict exists $values $name]} {
                error "no $side $name"
            }
            if {![::onepoint::isNumber [dict get $values $name]]} {
                error "$side $name is \"[dict get $values $name]\", not a number"
            }
        }
        set value [dict get $measured $name]
        set target [dict get $targets $name]
        if {$target == 0} {
            error "$name has a target of zero, which no relative difference can be taken from"
        }
        set difference [expr {(double($value) - $target) / abs($target)}]
        lappend rows [list $name $value $target $difference [expr {abs($difference) <= $limit ? "pass" : "fail"}]]
    }
    return $rows
}

proc ::verilog_a::worst {rows} {
    set chosen ""
    foreach row $rows {
        if {$chosen eq "" || abs([lindex $row 3]) > abs([lindex $chosen 3])} {
            set chosen $row
        }
    }
    return $chosen
}

proc ::verilog_a::failures {rows against limit} {
    set failures {}
    foreach row $rows {
        lassign $row name value target difference outcome
        if {$outcome ne "pass"} {
            lappend failures [format "%s %+.4f %% from %s, over %.1f %%" $name [expr {100 * $difference}] \
                $against [expr {100 * $limit}]]
        }
    }
    return $failures
}

proc ::verilog_a::closing {extractedRows parameterRows faults} {
    variable extractedLimit
    variable parameterLimit
    set failures [concat [failures $extractedRows extracted $extractedLimit] \
        [failures $parameterRows parameter $parameterLimit] $faults]
    if {[llength $extractedRows] == 0} {
        lappend failures "no coefficients compared"
    }
    if {[llength $failures]} {
        return "verilog_a: FAIL [join $failures {, }]"
    }
    return "verilog_a: PASS"
}

# the coefficients are judged against the extracted summer and every row against its parameter
proc ::verilog_a::table {extractedRows parameterRows reference} {
    set lines [list [format "%-15s %12s %12s %12s %11s %11s" figure parameter model extracted "to param" "to extr"]]
    foreach row $parameterRows {
        lassign $row name value target difference
        set extracted -
        set against -
        if {[dict exists $reference $name]} {
            set extracted [format %.7g [dict get $reference $name]]
            set against [format "%+.4f %%" [expr {100.0 * ($value - $extracted) / abs($extracted)}]]
        }
        lappend lines [format "%-15s %12.7g %12.7g %12s %11s %11s" $name $target $value $extracted \
            [format "%+.4f %%" [expr {100 * $difference}]] $against]
    }
    lassign [worst $extractedRows] name value target difference
    lappend lines [format "worst coefficient against the extracted summer: %s %+.4f %%" $name [expr {100 * $difference}]]
    join $lines \n
}

# runs
# the model reports a refused parameter set on a line of its own, which says more than ngspice's error
proc ::verilog_a::modelComplaint {folder} {
    set log [file join $folder ngspice.log]
    if {[file isfile $log] && [regexp -line {(summer_va: .*|Parameter \w+ is out of bounds!)$} \
            [::onepoint::readFile $log] -> line]} {
        return $line
    }
    return ""
}

proc ::verilog_a::noise {osdi wrapperPath header folder params} {
    variable noiseDeck
    set cq [dict get [::onepoint::params $params {cq_ff}] cq_ff]
    set files [dict create models.spice $header osdi.spice [::coef::osdiText $osdi] load.spice ".param cq=${cq}f\n"]
    set measured [::onepoint::simulate $noiseDeck $wrapperPath summer.spice $folder "" onoise_total {} $files]
    dict get $measured onoise_total
}

# the reset level reaches the held sum scaled by the island without cf1 and cf2, 1 - (a_in + a_l1) / 2
proc ::verilog_a::noiseFigure {onoise values} {
    set a_in [dict get $values a_in]
    set a_l1 [dict get $values a_l1]
    expr {1e6 * $onoise * (1.0 - ($a_in + $a_l1) / 2.0) / $a_in}
}

proc ::verilog_a::measure {osdi wrapperPath folder params} {
    set header [::onepoint::header tt]
    set coefFolder [file join $folder coef]
    set noiseFolder [file join $folder noise]
    set start [clock milliseconds]
    if {[catch {::coef::measure $wrapperPath $header $coefFolder 1 $params $osdi} result]} {
        set line [modelComplaint $coefFolder]
        error [expr {$line ne "" ? "the model refused its parameters: $line" : $result}]
    }
    lassign $result values faults
    set coefSeconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set start [clock milliseconds]
    if {[catch {noise $osdi $wrapperPath $header $noiseFolder $params} onoise]} {
        set line [modelComplaint $noiseFolder]
        error [expr {$line ne "" ? "the model refused its parameters: $line" : $onoise}]
    }
    dict set values vn_in_uv [noiseFigure $onoise $values]
    set noiseSeconds [expr {([clock milliseconds] - $start) / 1000.0}]
    list $values $faults $coefSeconds $noiseSeconds
}

# command line
proc ::verilog_a::main {arguments} {
    variable root
    variable wrapper
    variable source
    variable coefficients
    variable readBack
    variable extractedLimit
    variable parameterLimit
    set options [::onepoint::options $arguments [dict create \
        -osdi [file join $root build va summer.osdi] -reference [file join $root build coef_tt coef.txt] \
        -dir [file join $root build va run] -params [file join $root sizing params.tcl] -set {}]]

    # an exit status of 2 means nothing was judged
    if {[catch {
        set osdi [dict get $options -osdi]
        if {![file isfile $osdi]} {
            error "no OSDI library $osdi"
        }
        if {[file mtime $osdi] < [file mtime $source]} {
            error "$osdi is older than $source"
        }
        set reference [reference [dict get $options -reference]]
        set defaults [defaults $source]
        set changed [overrides $defaults [dict get $options -set]]
        set parameters [dict merge $defaults $changed]

        set folder [dict get $options -dir]
        file mkdir $folder
        set wrapperPath [file join $folder summer_va.spice]
        ::onepoint::writeFile $wrapperPath [wrapperText $wrapper $changed]

        lassign [measure $osdi $wrapperPath $folder [dict get $options -params]] values faults coefSeconds noiseSeconds
        set extractedRows [compare $values $reference $coefficients $extractedLimit]
        set parameterRows [compare $values $parameters $readBack $parameterLimit]
    } message]} {
        puts "verilog_a: FAIL cannot run: $message"
        exit 2
    }

    if {[dict size $changed]} {
        puts "parameters set: [join [lmap {name value} $changed {string cat $name = $value}] {, }]"
    }
    puts [table $extractedRows $parameterRows $reference]
    puts [format "coef run %.1f s, noise run %.1f s" $coefSeconds $noiseSeconds]
    set verdict [closing $extractedRows $parameterRows $faults]
    puts $verdict
    exit [expr {$verdict ne "verilog_a: PASS"}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::verilog_a::main $::argv
}
