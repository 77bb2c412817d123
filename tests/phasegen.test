package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set generatorScript [file join $root models phasegen.tcl]
set benchScript [file join $root benches phasegen.tcl]
set runsDirectory [file join $root build tests phasegen]

source $benchScript

proc settings {args} {
    ::phasegen::settings $args
}

# the message of a refused setting, or "accepted"
proc refusal {settings} {
    if {[catch {::phasegen::edges $settings} message details]} {
        if {[dict get $details -errorcode] ne {PHASEGEN REFUSED}} {
            return "not a refusal: $message"
        }
        return $message
    }
    return accepted
}

proc run {script args} {
    set command [list [info nameofexecutable] $script {*}$args << "" 2>@1]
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

# measured figures that match the default edges, with one changed
proc measured {args} {
    set values [dict create]
    dict for {phase edges} {ph1 {0 170} ph1d {0 195} ph2 {205 375} ph2d {205 390}} {
        lassign $edges rise fall
        dict set values ${phase}_rise_ns [expr {$rise + 0.001}]
        dict set values ${phase}_fall_ns [expr {$fall + 0.001}]
        dict set values ${phase}_high_v 3.3
        dict set values ${phase}_low_v 0.0
    }
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}

proc verdict {measured} {
    ::phasegen_bench::closing [::phasegen_bench::judge [settings] $measured 3.3]
}

# the plan's clock table
test phasegen-1.1 {the defaults give the plan's clock table} -body {
    ::phasegen::edges [settings]
} -result {period 400 closing 10 ph1 {0 170} ph1d {0 195} ph2 {205 375} ph2d {205 390}}

test phasegen-1.2 {a setting in steps of 5 ns} -body {
    ::phasegen::edges [settings -step 5 -width1 150 -width2 160 -delay1 20 -delay2 30 -gap 15]
} -result {period 400 closing 25 ph1 {0 150} ph1d {0 170} ph2 {185 345} ph2d {185 375}}

# delayed phase against the other pair
test phasegen-2.1 {ph2d one step short of the next ph1 passes} -body {
    refusal [settings -delay2 24]
} -result accepted

test phasegen-2.2 {ph2d reaching the next ph1 is refused} -body {
    refusal [settings -delay2 25]
} -result {phasegen: refused: ph2d falls at 400 ns, which reaches ph1 of the next period at 400 ns}

test phasegen-2.3 {a longer ph1d pushes ph2d to the boundary and passes} -body {
    refusal [settings -delay1 34]
} -result accepted

test phasegen-2.4 {a longer ph1d pushes ph2d into the next ph1 and is refused} -body {
    refusal [settings -delay1 35]
} -result {phasegen: refused: ph2d falls at 400 ns, which reaches ph1 of the next period at 400 ns}

test phasegen-2.5 {a gap of one step passes} -body {
    refusal [settings -gap 1]
} -result accepted

test phasegen-2.6 {a gap of zero is refused} -body {
    refusal [settings -gap 0]
} -result {phasegen: refused: gap is zero, so ph1d falls as ph2 rises}

test phasegen-2.7 {a longer ph2 is refused as ph2d reaches the next ph1} -body {
    refusal [settings -width2 180]
} -match glob -result {phasegen: refused: ph2d falls at 400 ns*}

test phasegen-2.8 {the boundary in steps of 5 ns} -body {
    list [refusal [settings -step 5 -width1 150 -width2 160 -delay1 20 -delay2 50 -gap 15]] \
        [refusal [settings -step 5 -width1 150 -width2 160 -delay1 20 -delay2 55 -gap 15]]
} -result {accepted {phasegen: refused: ph2d falls at 400 ns, which reaches ph1 of the next period at 400 ns}}

# missing, negative and garbled settings
test phasegen-3.1 {a missing setting is refused} -body {
    refusal [dict remove [settings] delay2]
} -result {phasegen: refused: delay2 is missing}

test phasegen-3.2 {a negative setting is refused} -body {
    refusal [settings -delay1 -5]
} -result {phasegen: refused: delay1 -5 ns is negative}

test phasegen-3.3 {garbled settings are refused} -body {
    lmap value {abc "" 17x nan inf 1e400} {refusal [settings -width1 $value]}
} -result [list \
    {phasegen: refused: width1 "abc" is not a number} \
    {phasegen: refused: width1 "" is not a number} \
    {phasegen: refused: width1 "17x" is not a number} \
    {phasegen: refused: width1 "nan" is not a number} \
    {phasegen: refused: width1 "inf" is not a number} \
    {phasegen: refused: width1 "1e400" is not a number}]

test phasegen-3.4 {a setting off the step is refused} -body {
    list [refusal [settings -width1 170.5]] [refusal [settings -step 3]]
} -result {{phasegen: refused: width1 170.5 ns is not a whole number of 1 ns steps} {phasegen: refused: period 400 ns is not a whole number of 3 ns steps}}

test phasegen-3.5 {a zero step and a zero width are refused} -body {
    list [refusal [settings -step 0]] [refusal [settings -width2 0]]
} -result {{phasegen: refused: step is zero} {phasegen: refused: width2 is zero}}

test phasegen-3.6 {an unknown setting and an odd list are refused} -body {
    list [catch {::phasegen::edges [settings -width 170]} one] $one \
        [catch {::phasegen::settings {-delay1}} two] $two
} -result {1 {phasegen: refused: unknown setting width} 1 {phasegen: refused: settings come in pairs, not "-delay1"}}

test phasegen-3.7 {a setting far below a step is refused, not rounded to zero} -body {
    list [refusal [settings -gap 1e-7]] [refusal [settings -delay2 24.0000005]]
} -result {{phasegen: refused: gap 1e-7 ns is not a whole number of 1 ns steps} {phasegen: refused: delay2 24.0000005 ns is not a whole number of 1 ns steps}}

test phasegen-3.8 {a leading zero is read as decimal} -body {
    dict get [::phasegen::edges [settings -delay1 010]] ph1d
} -result {0 180}

test phasegen-3.9 {an option with two dashes is refused} -body {
    catch {::phasegen::settings {--gap 0}} message
    set message
} -result {phasegen: refused: "--gap" is not a setting}

test phasegen-3.10 {a period just past the divider's count is refused} -body {
    list [refusal [settings -step 0.004 -width1 170 -width2 170 -delay1 25 -delay2 15 -gap 10 -period 400]] \
        [refusal [settings -step 0.004 -period 400.004]]
} -result {accepted {phasegen: refused: the period is 100001 steps, more than the 100000 a divider is given}}

# the subcircuit
test phasegen-4.1 {each divider counts one step past its phase's start} -body {
    set text [::phasegen::subckt [settings]]
    regexp -all -inline {d_fdiv\(div_factor=\d+ high_cycles=\d+ i_count=\d+} $text
} -result {{d_fdiv(div_factor=400 high_cycles=170 i_count=1} {d_fdiv(div_factor=400 high_cycles=195 i_count=1} {d_fdiv(div_factor=400 high_cycles=170 i_count=196} {d_fdiv(div_factor=400 high_cycles=185 i_count=196}}

test phasegen-4.2 {the committed generator is the one the defaults write} -body {
    expr {[::onepoint::readFile [file join $root models phasegen.spice]] eq [::phasegen::subckt [settings]]}
} -result 1

test phasegen-4.3 {a refused setting writes nothing} -setup {
    set out [file join $runsDirectory refused.spice]
    file mkdir $runsDirectory
    file delete $out
} -body {
    set run [run $generatorScript -out $out -delay2 25]
    list [dict get $run status] [dict get $run closing] [file exists $out]
} -result {1 {phasegen: refused: ph2d falls at 400 ns, which reaches ph1 of the next period at 400 ns} 0}

# judging the measured edges
test phasegen-5.1 {edges a thousandth of a step late pass} -body {
    verdict [measured]
} -result {phasegen: PASS}

test phasegen-5.2 {an edge just inside half a step passes, late or early} -body {
    list [verdict [measured ph2_rise_ns 205.499]] [verdict [measured ph2_rise_ns 204.501]]
} -result {{phasegen: PASS} {phasegen: PASS}}

test phasegen-5.3 {an edge just past half a step fails, late or early} -body {
    list [verdict [measured ph2d_fall_ns 390.501]] [verdict [measured ph1_rise_ns -0.501]]
} -result {{phasegen: FAIL ph2d_fall_ns off by 0.501, beyond 0.5} {phasegen: FAIL ph1_rise_ns off by -0.501, beyond 0.5}}

test phasegen-5.4 {a high level just past a millivolt from vdd fails, in both senses} -body {
    list [verdict [measured ph1d_high_v 3.3011]] [verdict [measured ph1d_high_v 3.2989]] \
        [verdict [measured ph1d_high_v 3.2991]]
} -result {{phasegen: FAIL ph1d_high_v off by 0.0011, beyond 0.001} {phasegen: FAIL ph1d_high_v off by -0.0011, beyond 0.001} {phasegen: PASS}}

test phasegen-5.5 {a missing figure is an error} -body {
    ::phasegen_bench::judge [settings] [dict remove [measured] ph2_fall_ns] 3.3
} -returnCodes error -result {no ph2_fall_ns measured}

test phasegen-5.6 {two failures are both named} -body {
    verdict [measured ph1_fall_ns 171.0 ph2_low_v 0.1]
} -result {phasegen: FAIL ph1_fall_ns off by 1, beyond 0.5, ph2_low_v off by 0.1, beyond 0.001}

# the bench in ngspice
test phasegen-6.1 {the eight edges of the defaults in ngspice} -body {
    set run [run $benchScript -dir [file join $runsDirectory defaults]]
    list [dict get $run status] [dict get $run closing]
} -result {0 {phasegen: PASS}}

test phasegen-6.2 {a setting in steps of 5 ns in ngspice} -body {
    set run [run $benchScript -dir [file join $runsDirectory step5] \
        -step 5 -width1 150 -width2 160 -delay1 20 -delay2 30 -gap 15]
    list [dict get $run status] [dict get $run closing]
} -result {0 {phasegen: PASS}}

test phasegen-6.3 {a refused setting stops the bench before any simulation} -setup {
    set folder [file join $runsDirectory refused]
    file delete -force $folder
} -body {
    set run [run $benchScript -dir $folder -gap 0]
    list [dict get $run status] [dict get $run closing] [file exists $folder]
} -result {2 {phasegen: FAIL phasegen: refused: gap is zero, so ph1d falls as ph2 rises} 0}

test phasegen-6.4 {a generator whose counts are one step off fails the bench} -setup {
    set copy [file join $runsDirectory late]
    file delete -force $copy
    file mkdir [file join $copy models] [file join $copy benches]
    file copy [file join $root models phasegen.tcl] [file join $copy models]
    foreach name {phasegen.tcl phasegen.spice onepoint.tcl} {
        file copy [file join $root benches $name] [file join $copy benches]
    }
} -body {
    exec patch -s -d $copy -p1 < [file join $here cases phasegen late_count.patch]
    set run [run [file join $copy benches phasegen.tcl] -dir [file join $copy run]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {1 {phasegen: FAIL ph1_rise_ns off by 1.001, beyond 0.5, ph1_fall_ns off by 1.001*}}

test phasegen-6.5 {ngspice missing from PATH fails the bench} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set run [run $benchScript -dir [file join $runsDirectory nopath]]
    set ::env(PATH) $saved
    list [dict get $run status] [dict get $run closing]
} -result {2 {phasegen: FAIL cannot run: ngspice is not on PATH}}

cleanupTests
