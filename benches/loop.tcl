namespace eval ::loop {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable model [file join $root loop ciff2.py]
    variable coefficients {a_in a_l1 a_l2}
    variable figures {sqnr_ideal_db sqnr_db sqnr_loss_db}
    variable lossTolerance 1e-3
}

source [file join $::loop::here onepoint.tcl]

# coefficient file
proc ::loop::coefficientText {values} {
    variable coefficients
    set lines {}
    foreach name $coefficients {
        if {![dict exists $values $name]} {
            error "the coef run gave no $name"
        }
        set value [dict get $values $name]
        if {![::onepoint::isPositive $value]} {
            error "$name is \"$value\", not a positive number"
        }
        lappend lines [format "%s = %.7g" $name $value]
    }
    return "[join $lines \n]\n"
}

# model output
proc ::loop::number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return 0
    }
    ::onepoint::isNumber [scan $text %g]
}

# every line of the model must be name = number, and its own extra figures are kept in its order
proc ::loop::readModel {text} {
    variable coefficients
    variable figures
    variable lossTolerance
    set measured [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] || ![number $value]} {
            error "the model printed \"[string trim $line]\" on line $number, not name = number"
        }
        if {[dict exists $measured $name]} {
            error "the model printed $name twice"
        }
        if {$name in $coefficients} {
            error "the model printed $name, which the coef run gives"
        }
        dict set measured $name $value
    }
    foreach name $figures {
        if {![dict exists $measured $name]} {
            error "the model printed no $name"
        }
    }

    # the sign of the loss decides the row where a_l2 is above 0.25, so a loss that is not
    # the ideal less the extracted SQNR is refused as a model fault
    set difference [expr {[scan [dict get $measured sqnr_ideal_db] %g] - [scan [dict get $measured sqnr_db] %g]}]
    if {abs([scan [dict get $measured sqnr_loss_db] %g] - $difference) > $lossTolerance} {
        error [format "the model printed sqnr_loss_db = %s, not sqnr_ideal_db - sqnr_db = %.4f" \
            [dict get $measured sqnr_loss_db] $difference]
    }
    return $measured
}

# model run
proc ::loop::runModel {folder values {script ""}} {
    variable model
    if {$script eq ""} {
        set script $model
    }
    set script [file normalize $script]
    if {![file isfile $script]} {
        error "no loop model $script"
    }
    set text [coefficientText $values]
    file mkdir $folder
    foreach name {coefficients.txt model.txt model.err} {
        file delete [file join $folder $name]
    }
    ::onepoint::writeFile [file join $folder coefficients.txt] $text

    # numpy's BLAS starts a thread per core unless told otherwise, so the model is held to
    # one thread as ngspice is
    set threads {OPENBLAS_NUM_THREADS OMP_NUM_THREADS MKL_NUM_THREADS}
    set saved [dict create]
    foreach name $threads {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) 1
    }
    set start [pwd]
    cd $folder
    try {
        set status [catch {
            exec python3 $script --coefficients coefficients.txt > model.txt 2> model.err < /dev/null
        } message details]
    } finally {
        cd $start
        foreach name $threads {
            unset ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }

    if {$status} {
        set code [dict get $details -errorcode]
        if {[lrange $code 0 1] eq {POSIX ENOENT}} {
            error "python3 is not on PATH"
        }
        set how [switch -- [lindex $code 0] {
            CHILDSTATUS {string cat "exited with status " [lindex $code 2]}
            CHILDKILLED {string cat "was killed by " [lindex $code 2]}
            default {set message}
        }]
        set complaint [string trim [::onepoint::readFile [file join $folder model.err]]]
        set last [lindex [split $complaint \n] end]
        error "the model $how[expr {$last eq "" ? "" : ": $last"}]"
    }
    readModel [::onepoint::readFile [file join $folder model.txt]]
}
