namespace eval ::mim_cap {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable deck [file join $here mim_cap.spice]
    variable devicesFile [file join $root sizing devices.tcl]
    variable corner tt
    variable figures {cf1_ff unit_ff cf1_bottom_ff cf1_top_ff}
    variable shown {cf1_bottom_ff cf1_top_ff}
}

source [file join $::mim_cap::here onepoint.tcl]
source [file join $::mim_cap::root sizing sizing.tcl]

# hand figures
proc ::mim_cap::hands {params} {
    variable devicesFile
    set values [::onepoint::params $params {mim.w_um cf1.units}]
    set side [dict get $values mim.w_um]
    set devices [::sizing::readDevices $devicesFile]
    set unit [::sizing::mimCap $devices nom $side $side]
    dict create cf1_ff [expr {[dict get $values cf1.units] * $unit}] unit_ff $unit
}

# the plate figures are shown, not judged: the bottom plates sit on driven nets
proc ::mim_cap::measure {netlist params folder} {
    variable deck
    variable corner
    variable figures
    variable shown
    set hands [hands $params]
    set measured [::onepoint::simulate $deck $netlist mim_array_test.spice $folder $corner $figures $shown]
    return [list $hands $measured]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::onepoint::main mim_cap $::argv [dict create \
        -netlist [file join $::mim_cap::root build extracted mim_array_test.spice] \
        -params [file join $::mim_cap::root sizing params.tcl] \
        -dir [file join $::mim_cap::root build mim_cap]] ::mim_cap::measure
}
