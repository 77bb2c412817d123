package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches verilog_a.tcl]
set casesDirectory [file join $here cases verilog_a]
set runsDirectory [file join $root build tests verilog_a]
set signoffValues [file join $here fixtures signoff_6953b4a values.csv]
set modelSource [file join $root views summer.va]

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

# the model compiled once for each run of the suite
proc compiled {} {
    set path [file join $::runsDirectory osdi summer.osdi]
    if {![info exists ::compiledOnce]} {
        if {[auto_execok openvaf] eq ""} {
            error "openvaf is not on PATH"
        }
        file delete $path
        file mkdir [file dirname $path]
        exec openvaf $::modelSource -o $path 2>@1
        set ::compiledOnce 1
    }
    return $path
}

proc bench {args} {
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
    return [dict create status $status closing [lindex [split $output \n] end] output $output]
}

# the model's figures from the bench's table, name and model column
proc tableFigures {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(a_in|a_l1|a_l2|vos_in_mv|l2_window_gain|vn_in_uv)\s+(\S+)\s+(\S+)} $line -> name parameter model]} {
            dict set values $name $model
        }
    }
    return $values
}

# the four tt points of a row of signoff's values.csv
proc ttPoints {path row} {
    set points {}
    foreach line [split [::onepoint::readFile $path] \n] {
        if {[regexp "^$row,tt (temp=\[^ ,\]+ vdd=\[^ ,\]+),(\[^,\]+)," $line -> where value]} {
            lappend points $where $value
        }
    }
    return $points
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

set figures {a_in 1.0 a_l1 0.25 a_l2 0.25}

# against the extracted summer
test verilog_a-1.1 {a coefficient a hair more than 0.2 % above the extracted one fails and is named} -body {
    set rows [::verilog_a::compare {a_in 1.002001 a_l1 0.25 a_l2 0.25} $figures {a_in a_l1 a_l2} 0.002]
    ::verilog_a::failures $rows extracted 0.002
} -result {{a_in +0.2001 % from extracted, over 0.2 %}}

test verilog_a-1.2 {a coefficient a hair more than 0.2 % below the extracted one fails and is named} -body {
    set rows [::verilog_a::compare {a_in 1.0 a_l1 0.2494997 a_l2 0.25} $figures {a_in a_l1 a_l2} 0.002]
    ::verilog_a::failures $rows extracted 0.002
} -result {{a_l1 -0.2001 % from extracted, over 0.2 %}}

test verilog_a-1.3 {coefficients just inside 0.2 % on either side pass} -body {
    set rows [::verilog_a::compare {a_in 1.001999 a_l1 0.2495003 a_l2 0.2504997} $figures {a_in a_l1 a_l2} 0.002]
    list [lmap row $rows {lindex $row 4}] [::verilog_a::failures $rows extracted 0.002]
} -result {{pass pass pass} {}}

test verilog_a-1.4 {the worst of three unequal differences is found in either order} -body {
    set measured {a_in 0.9990 a_l1 0.25025 a_l2 0.2496}
    set forward [::verilog_a::compare $measured $figures {a_in a_l1 a_l2} 0.002]
    set backward [::verilog_a::compare $measured $figures {a_l2 a_l1 a_in} 0.002]
    list [lindex [::verilog_a::worst $forward] 0] [lindex [::verilog_a::worst $backward] 0]
} -result {a_l2 a_l2}

test verilog_a-1.5 {the worst is the largest magnitude whichever sign comes first} -body {
    set one [::verilog_a::compare {a_in 1.0015 a_l1 0.2498 a_l2 0.25} $figures {a_in a_l1 a_l2} 0.002]
    set two [::verilog_a::compare {a_in 0.9985 a_l1 0.2502 a_l2 0.25} $figures {a_l2 a_l1 a_in} 0.002]
    list [lindex [::verilog_a::worst $one] 0] [lindex [::verilog_a::worst $two] 0]
} -result {a_in a_in}

test verilog_a-1.6 {every coefficient outside its bar is named} -body {
    set rows [::verilog_a::compare {a_in 0.99 a_l1 0.2510 a_l2 0.2490} $figures {a_in a_l1 a_l2} 0.002]
    ::verilog_a::failures $rows extracted 0.002
} -result {{a_in -1.0000 % from extracted, over 0.2 %} {a_l1 +0.4000 % from extracted, over 0.2 %} {a_l2 -0.4000 % from extracted, over 0.2 %}}

test verilog_a-1.7 {a missing model figure is an error} -body {
    ::verilog_a::compare {a_in 1.0 a_l1 0.25} $figures {a_in a_l1 a_l2} 0.002
} -returnCodes error -result {no measured a_l2}

test verilog_a-1.8 {a garbled model figure is an error} -body {
    ::verilog_a::compare {a_in 1.0 a_l1 0.25x a_l2 0.25} $figures {a_in a_l1 a_l2} 0.002
} -returnCodes error -result {measured a_l1 is "0.25x", not a number}

test verilog_a-1.9 {a target of zero is an error, not a pass} -body {
    ::verilog_a::compare {vos_in_mv 0.0} {vos_in_mv 0} {vos_in_mv} 0.01
} -returnCodes error -result {vos_in_mv has a target of zero, which no relative difference can be taken from}

# against the model's own parameters
test verilog_a-2.1 {a figure a hair more than 1 % off its parameter fails on either side, and just inside passes} -body {
    set targets {vn_in_uv 150.0 l2_window_gain 0.5}
    list [::verilog_a::failures [::verilog_a::compare {vn_in_uv 151.5015 l2_window_gain 0.5} $targets {vn_in_uv l2_window_gain} 0.01] parameter 0.01] \
        [::verilog_a::failures [::verilog_a::compare {vn_in_uv 150.0 l2_window_gain 0.494995} $targets {vn_in_uv l2_window_gain} 0.01] parameter 0.01] \
        [::verilog_a::failures [::verilog_a::compare {vn_in_uv 151.4985 l2_window_gain 0.495005} $targets {vn_in_uv l2_window_gain} 0.01] parameter 0.01]
} -result {{{vn_in_uv +1.0010 % from parameter, over 1.0 %}} {{l2_window_gain -1.0010 % from parameter, over 1.0 %}} {}}

test verilog_a-2.2 {a negative parameter is compared by its magnitude} -body {
    lassign [lindex [::verilog_a::compare {vos_in_mv -0.1005} {vos_in_mv -0.1} {vos_in_mv} 0.01] 0] name value target difference outcome
    list [format %.4f $difference] $outcome
} -result {-0.0050 pass}

# verdict
test verilog_a-3.1 {both comparisons within their bars and no coef fault pass} -body {
    set extracted [::verilog_a::compare {a_in 1.001 a_l1 0.25 a_l2 0.25} $figures {a_in a_l1 a_l2} 0.002]
    set own [::verilog_a::compare {a_in 1.001} {a_in 1.0} {a_in} 0.01]
    ::verilog_a::closing $extracted $own {}
} -result {verilog_a: PASS}

test verilog_a-3.2 {a coef fault, a parameter failure and a coefficient failure are each named} -body {
    set extracted [::verilog_a::compare {a_in 1.003 a_l1 0.25 a_l2 0.25} $figures {a_in a_l1 a_l2} 0.002]
    set own [::verilog_a::compare {vn_in_uv 120} {vn_in_uv 100} {vn_in_uv} 0.01]
    ::verilog_a::closing $extracted $own {{gate overlap ph1_on_ph2_on 0.1 ns}}
} -result {verilog_a: FAIL a_in +0.3000 % from extracted, over 0.2 %, vn_in_uv +20.0000 % from parameter, over 1.0 %, gate overlap ph1_on_ph2_on 0.1 ns}

test verilog_a-3.3 {nothing compared fails} -body {
    ::verilog_a::closing {} {} {}
} -result {verilog_a: FAIL no coefficients compared}

test verilog_a-3.4 {the bench's bars are 0.2 % against the extracted summer and 1 % against the parameters} -body {
    list $::verilog_a::extractedLimit $::verilog_a::parameterLimit
} -result {0.002 0.01}

# reference
test verilog_a-4.1 {a complete coef report is read} -body {
    ::verilog_a::reference [cases reference.txt]
} -result {a_in 1 a_l1 0.25 a_l2 0.25 vos_in_mv 0.1 vos_abs_mv 0.1 l2_window_gain 0.58}

test verilog_a-4.2 {a missing report is an error} -body {
    ::verilog_a::reference [cases absent.txt]
} -returnCodes error -match glob -result {no coef report */absent.txt}

test verilog_a-4.3 {a garbled coefficient is an error} -body {
    ::verilog_a::reference [cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt gives a_l1 = "0.25O2699", not a number}

test verilog_a-4.4 {a report without a_l2 is an error} -body {
    ::verilog_a::reference [cases no_l2.txt]
} -returnCodes error -match glob -result {*no_l2.txt gives no a_l2}

test verilog_a-4.5 {a report of a failed coef run is an error} -body {
    ::verilog_a::reference [cases failed.txt]
} -returnCodes error -match glob -result {*failed.txt does not end in "coef: PASS"}

test verilog_a-4.6 {a coefficient given twice is an error} -body {
    ::verilog_a::reference [cases twice.txt]
} -returnCodes error -match glob -result {*twice.txt gives a_in twice}

test verilog_a-4.7 {a truncated report is an error} -body {
    ::verilog_a::reference [cases truncated.txt]
} -returnCodes error -match glob -result {*truncated.txt does not end in "coef: PASS"}

test verilog_a-4.8 {a negative coefficient is an error} -body {
    ::verilog_a::reference [cases negative.txt]
} -returnCodes error -match glob -result {*negative.txt gives a_in = "-1", not a positive number}

test verilog_a-4.9 {a line that is not name = value is an error} -body {
    ::verilog_a::reference [cases unreadable.txt]
} -returnCodes error -match glob -result {*unreadable.txt has the unreadable line "a_l1: 0.25"}

# defaults of the model
test verilog_a-5.1 {the fixture holds the four tt points of each row the defaults come from} -body {
    lsort -unique [lmap row {gain_in coef_l1 coef_l2 noise offset_sys} {
        dict keys [ttPoints $::signoffValues $row]
    }]
} -result {{{temp=-40 vdd=3.0} {temp=-40 vdd=3.6} {temp=125 vdd=3.0} {temp=125 vdd=3.6}}}

test verilog_a-5.2 {the coefficients, noise and offset of the model are the means of the four tt points of the named run} -body {
    set defaults [::verilog_a::defaults $::modelSource]
    lmap {name row} {a_in gain_in a_l1 coef_l1 a_l2 coef_l2 vn_in_uv noise vos_in_mv offset_sys} {
        set expected [mean [dict values [ttPoints $::signoffValues $row]]]
        set value [dict get $defaults $name]
        expr {abs($value - $expected) <= 1e-12 * abs($expected) ? "$name equal" : "$name $value, not $expected"}
    }
} -result {{a_in equal} {a_l1 equal} {a_l2 equal} {vn_in_uv equal} {vos_in_mv equal}}

test verilog_a-5.3 {the load and the window gain default to the coef bench's cq and its tt reading} -body {
    dict filter [::verilog_a::defaults $::modelSource] key cq l2_window_gain
} -result {l2_window_gain 0.5858652 cq 50e-15}

test verilog_a-5.4 {a garbled default is an error} -body {
    ::verilog_a::defaults [cases bad_value.va]
} -returnCodes error -match glob -result {*bad_value.va sets a_in to "0.99x", not a number}

test verilog_a-5.5 {a source without parameters is an error} -body {
    ::verilog_a::defaults [cases no_parameter.va]
} -returnCodes error -match glob -result {*no_parameter.va sets no parameter}

test verilog_a-5.6 {a parameter declared twice is an error} -body {
    ::verilog_a::defaults [cases twice.va]
} -returnCodes error -match glob -result {*twice.va sets a_in twice}

test verilog_a-5.7 {a missing source is an error} -body {
    ::verilog_a::defaults [cases absent.va]
} -returnCodes error -match glob -result {no Verilog-A source */absent.va}

# overrides and wrapper
test verilog_a-6.1 {overrides go on the model line of the wrapper} -body {
    set values [::verilog_a::overrides [::verilog_a::defaults $::modelSource] {a_in=0.9 vn_in_uv=100}]
    lsearch -inline [split [::verilog_a::wrapperText $::verilog_a::wrapper $values] \n] .model*
} -result {.model summer_va summer_va a_in=0.9 vn_in_uv=100}

test verilog_a-6.2 {without overrides the wrapper is unchanged} -body {
    expr {[::verilog_a::wrapperText $::verilog_a::wrapper {}] eq [::onepoint::readFile $::verilog_a::wrapper]}
} -result 1

test verilog_a-6.3 {an unknown parameter, a value that is no number and a bare word are errors} -body {
    set defaults [::verilog_a::defaults $::modelSource]
    lmap setting {nokit=1 a_in=0.9x a_in} {
        catch {::verilog_a::overrides $defaults [list $setting]} message
        set message
    }
} -result {{the model has no parameter nokit} {a_in=0.9x is not a number} {"a_in" is not name=value}}

test verilog_a-6.4 {a wrapper without the model line is an error} -body {
    ::verilog_a::wrapperText [cases no_model.spice] {}
} -returnCodes error -match glob -result {*no_model.spice has 0 model lines for summer_va, not one}

# compiled model
test verilog_a-7.1 {the compiled model reads back every parameter within 1 % and the coefficients are within 0.2 % of the reference} -body {
    set run [bench -osdi [compiled] -reference [cases reference.txt] -dir [runFolder defaults]]
    set values [tableFigures [dict get $run output]]
    list [dict get $run status] [dict get $run closing] [lsort [dict keys $values]]
} -result {0 {verilog_a: PASS} {a_in a_l1 a_l2 l2_window_gain vn_in_uv vos_in_mv}}

test verilog_a-7.2 {a_in set to 0.9 reads 0.9 and fails against the reference} -body {
    set run [bench -osdi [compiled] -reference [cases reference.txt] -dir [runFolder a_in] -set a_in=0.9]
    set values [tableFigures [dict get $run output]]
    list [dict get $run status] [format %.4f [dict get $values a_in]] [dict get $run closing]
} -match glob -result {1 0.9000 {verilog_a: FAIL a_in -10.00* % from extracted, over 0.2 %}}

test verilog_a-7.3 {offset, window gain and noise set away from their defaults read back} -body {
    set run [bench -osdi [compiled] -reference [cases reference.txt] -dir [runFolder others] \
        -set {vos_in_mv=0.5 l2_window_gain=0.5 vn_in_uv=100}]
    set values [tableFigures [dict get $run output]]
    list [dict get $run status] [format %.3f [dict get $values vos_in_mv]] [format %.4f [dict get $values l2_window_gain]] \
        [format %.1f [dict get $values vn_in_uv]]
} -result {0 0.500 0.5000 100.0}

test verilog_a-7.4 {a window gain the model cannot reach fails with the model's own message} -body {
    set run [bench -osdi [compiled] -reference [cases reference.txt] -dir [runFolder window] -set l2_window_gain=0.7]
    list [dict get $run status] [dict get $run closing]
} -result {2 {verilog_a: FAIL cannot run: the model refused its parameters: summer_va: l2_window_gain must lie between a_l2 and cf3 over the island without cf1 and cf2}}

test verilog_a-7.5 {a missing OSDI library fails} -body {
    set run [bench -osdi [file join $::runsDirectory absent.osdi] -reference [cases reference.txt] -dir [runFolder absent]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {verilog_a: FAIL cannot run: no OSDI library */absent.osdi}}

test verilog_a-7.6 {an OSDI library older than the source fails} -body {
    set folder [runFolder stale]
    file mkdir $folder
    set path [file join $folder summer.osdi]
    file copy -force [compiled] $path
    file mtime $path [expr {[file mtime $::modelSource] - 60}]
    set run [bench -osdi $path -reference [cases reference.txt] -dir $folder]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {verilog_a: FAIL cannot run: */stale/summer.osdi is older than */views/summer.va}}

test verilog_a-7.7 {a file that is no library fails} -body {
    set folder [runFolder garbage]
    file mkdir $folder
    set path [file join $folder summer.osdi]
    ::onepoint::writeFile $path "not a library\n"
    set run [bench -osdi $path -reference [cases reference.txt] -dir $folder]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {verilog_a: FAIL cannot run: ngspice failed in */garbage/coef: Error opening osdi lib *}}

test verilog_a-7.12 {a source that does not compile leaves no library, and the bench then fails} -body {
    set folder [runFolder broken]
    file mkdir $folder
    set path [file join $folder summer.osdi]
    set compiled [expr {[catch {exec openvaf [cases broken.va] -o $path 2>@1}] ? "refused" : "compiled"}]
    set run [bench -osdi $path -reference [cases reference.txt] -dir $folder]
    list $compiled [file exists $path] [dict get $run status] [dict get $run closing]
} -match glob -result {refused 0 2 {verilog_a: FAIL cannot run: no OSDI library */broken/summer.osdi}}

test verilog_a-7.8 {a missing reference fails before any run} -body {
    set folder [runFolder no_reference]
    set run [bench -osdi [compiled] -reference [cases absent.txt] -dir $folder]
    list [dict get $run status] [dict get $run closing] [file exists $folder]
} -match glob -result {2 {verilog_a: FAIL cannot run: no coef report */absent.txt} 0}

test verilog_a-7.9 {an unknown parameter fails before any run} -body {
    set folder [runFolder unknown]
    set run [bench -osdi [compiled] -reference [cases reference.txt] -dir $folder -set nokit=1]
    list [dict get $run status] [dict get $run closing] [file exists $folder]
} -result {2 {verilog_a: FAIL cannot run: the model has no parameter nokit} 0}

test verilog_a-7.10 {a parameter outside its declared range fails with the model's own message} -body {
    set run [bench -osdi [compiled] -reference [cases reference.txt] -dir [runFolder range] -set a_in=-1]
    list [dict get $run status] [dict get $run closing]
} -result {2 {verilog_a: FAIL cannot run: the model refused its parameters: Parameter a_in is out of bounds!}}

test verilog_a-7.11 {coefficients that leave no room for cq fail with the model's own message} -body {
    set run [bench -osdi [compiled] -reference [cases reference.txt] -dir [runFolder full] -set a_l2=0.4]
    list [dict get $run status] [dict get $run closing]
} -result {2 {verilog_a: FAIL cannot run: the model refused its parameters: summer_va: a_in / 2 + a_l1 / 2 + a_l2 leaves no room for cq in c_total}}

# the coef bench's -osdi option
test verilog_a-8.1 {the load is a control block with the library's full path} -body {
    set path [compiled]
    expr {[::coef::osdiText $path] eq ".control\npre_osdi [file normalize $path]\n.endc\n"}
} -result 1

test verilog_a-8.2 {a missing library is an error before any run} -body {
    ::coef::osdiText [file join $::runsDirectory absent.osdi]
} -returnCodes error -match glob -result {no OSDI library */absent.osdi}

test verilog_a-8.3 {the coef bench alone runs the wrapper with -osdi and passes} -body {
    set folder [runFolder coef]
    set command [list [info nameofexecutable] [file join $::root benches coef.tcl] -netlist $::verilog_a::wrapper \
        -osdi [compiled] -corner tt -dir $folder << "" 2>@1]
    set channel [open |$command r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel}]
    set drive [::onepoint::readFile [file join $folder drive.spice]]
    list $status [lindex [split $output \n] end] [expr {$drive eq "[::coef::osdiText [compiled]][::coef::driveText 50.00 1]"}]
} -result {0 {coef: PASS} 1}

cleanupTests
