package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases netlist]
set out [makeDirectory netlist_out]

proc netlister {args} {
    global root
    set command [list tclsh [file join $root primitives netlist.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test netlist-1 "tg_pair at s1_sum splits each device into two fingers" -body {
    lassign [netlister -params $cases/params.tcl -out $out/a.spice \
        $root/primitives/tg_pair.spice=s1_sum] status output
    set text [slurp $out/a.spice]
    list $status [regexp -all {nfet_g5v0d10v5 w=2.1 l=0.5} $text] \
        [regexp -all {pfet_g5v0d10v5 w=4.2 l=0.5} $text] [regexp -all {\sm=} $text]
} -result {0 4 4 0}

test netlist-2 "a pair too narrow for two fingers keeps one finger a device" -body {
    lassign [netlister -params $cases/params.tcl -out $out/b.spice \
        $root/primitives/tg_pair.spice=narrow] status output
    set text [slurp $out/b.spice]
    list $status [regexp -all {nfet_g5v0d10v5 w=0.58 l=0.5} $text] \
        [regexp -all {pfet_g5v0d10v5 w=1.74 l=0.5} $text]
} -result {0 2 2}

test netlist-2.1 "a device under 0.42 um fails" -body {
    lassign [netlister -params $cases/params.tcl -out $out/b1.spice \
        $root/primitives/tg_pair.spice=tiny] status output
    list $status [string match *0.42* $output]
} -result {1 1}

test netlist-2.2 "the test cell takes the name given after the position" -body {
    lassign [netlister -params $cases/params.tcl -out $out/b2.spice \
        $root/primitives/tg_pair.spice=narrow $root/primitives/tg_pair_test.spice=narrow=small_test] status output
    set text [slurp $out/b2.spice]
    list $status [regexp -all {\.subckt small_test } $text] [regexp -all {tg_pair_narrow\n} $text]
} -result {0 1 1}

test netlist-3 "a half width off the grid fails" -body {
    lassign [netlister -params $cases/params.tcl -out $out/c.spice \
        $root/primitives/tg_pair.spice=odd] status output
    list $status [string match *grid* $output]
} -result {1 1}

test netlist-4 "a position missing from the parameters fails" -body {
    lassign [netlister -params $cases/params.tcl -out $out/d.spice \
        $root/primitives/tg_pair.spice=s9_none] status output
    set status
} -result 1

test netlist-5 "a missing template fails" -body {
    lassign [netlister -params $cases/params.tcl -out $out/e.spice \
        $root/primitives/none.spice=s1_sum] status output
    list $status [string match *none.spice* $output]
} -result {1 1}

test netlist-6 "a missing parameter file fails" -body {
    lassign [netlister -params $cases/none.tcl -out $out/f.spice \
        $root/primitives/tg_pair.spice=s1_sum] status output
    set status
} -result 1

cleanupTests
