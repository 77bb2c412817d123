namespace eval ::ron_tg {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here ron_tg.spice]
    variable key s1_sum.ron_tt_ohm
    variable corner tt
    variable figures {ron_p_ohm ron_n_ohm}
}

source [file join $::ron_tg::here onepoint.tcl]

# both halves against the one hand figure
proc ::ron_tg::hands {hand} {
    variable figures
    set hands [dict create]
    foreach name $figures {
        dict set hands $name $hand
    }
    return $hands
}

proc ::ron_tg::measure {netlist params folder} {
    variable deck
    variable key
    variable corner
    variable figures
    set hand [dict get [::onepoint::params $params [list $key]] $key]
    set measured [::onepoint::simulate $deck $netlist tg_pair_test.spice $folder $corner $figures]
    return [list [hands $hand] $measured]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::onepoint::main ron_tg $::argv [dict create \
        -netlist [file join $::ron_tg::root build extracted tg_pair_test.spice] \
        -params [file join $::ron_tg::root sizing params.tcl] \
        -dir [file join $::ron_tg::root build ron_tg]] ::ron_tg::measure
}
