package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set generator [file join $root views lef.tcl]
set cases [file join $here cases lef]
set out [file join $root build tests lef]
set layout [file join $root build gds summer.gds]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set ports {vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d}
file delete -force $out
file mkdir $out

proc slurp {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc spill {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# run the generator in magic with the layout, output and configuration given,
# and return its status, its last line and the pins of what it wrote
proc generate {name from {config ""}} {
    global generator magicrc out
    set lef [file join $out $name.lef]
    set names {ZARPS_LAYOUT ZARPS_LEF ZARPS_CONFIG}
    set saved [dict create]
    foreach variable $names {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
        }
    }
    set ::env(ZARPS_LAYOUT) $from
    set ::env(ZARPS_LEF) $lef
    set ::env(ZARPS_CONFIG) $config
    try {
        set command [list magic -dnull -noconsole -rcfile $magicrc $generator]
        set status [catch {exec {*}$command < /dev/null 2>@1} output details]
        if {$status} {
            set code [dict get $details -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
            regsub {\n?child process exited abnormally$} $output "" output
        }
    } finally {
        foreach variable $names {
            unset -nocomplain ::env($variable)
        }
        dict for {variable value} $saved {
            set ::env($variable) $value
        }
    }
    spill [file join $out $name.txt] $output
    set pins {}
    if {[file exists $lef]} {
        set pins [pins [slurp $lef]]
    }
    list $status [lindex [split [string trim $output] \n] end] $pins
}

# name, direction and use of every pin, in order
proc pins {text} {
    set found {}
    foreach {line name} [regexp -all -inline -line {^\s*PIN (\S+)\s*$} $text] {
        set direction ""
        set use ""
        set body [string range $text [string first "PIN $name\n" $text] [string first "END $name\n" $text]]
        regexp {DIRECTION (\S+) ;} $body -> direction
        regexp {USE (\S+) ;} $body -> use
        lappend found [list $name $direction $use]
    }
    return $found
}

# gds records: record type, data type, payload
proc records {data} {
    set list {}
    set position 0
    while {$position + 4 <= [string length $data]} {
        binary scan $data @${position}Sucucu length type kind
        if {$length < 4} {
            error "gds record of $length bytes at byte $position"
        }
        lappend list [list $type $kind [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]]
        incr position $length
        if {$type == 4} {
            break
        }
    }
    return $list
}

proc record {type kind payload} {
    binary format Scca* [expr {[string length $payload] + 4}] $type $kind $payload
}

# a copy of a gds in which edit, given the elements of one structure as
# lists of records, returns the elements to keep
proc rewrite {from to structure edit} {
    set result ""
    set current ""
    set element {}
    foreach item [records [slurp $from]] {
        lassign $item type kind payload
        if {$type == 6} {
            set current [string trimright $payload \0]
        }
        if {[llength $element] || ($current eq $structure && $type in {8 9 10 11 12 21 45})} {
            lappend element $item
            if {$type == 17} {
                foreach kept [{*}$edit $element] {
                    foreach part $kept {
                        append result [record {*}$part]
                    }
                }
                set element {}
            }
            continue
        }
        append result [record {*}$item]
    }
    spill $to $result
    return $to
}

proc field {element type} {
    foreach item $element {
        if {[lindex $item 0] == $type} {
            return [lindex $item 2]
        }
    }
    return ""
}

proc label {element} {
    if {[lindex $element 0 0] != 12} {
        return ""
    }
    string trimright [field $element 25] \0
}

proc without_labels {names element} {
    if {[label $element] in $names} {
        return {}
    }
    list $element
}

# pin shapes on metal4 (71/16) left out, which leaves their labels plain
proc without_pin_shapes {element} {
    if {[lindex $element 0 0] == 8} {
        binary scan [field $element 13] Su layer
        binary scan [field $element 14] Su datatype
        if {$layer == 71 && $datatype == 16} {
            return {}
        }
    }
    list $element
}

# a pin shape on metal3 (70/16) under the ph1_on label, which makes the gate
# net a port
proc with_gate_port {element} {
    if {[label $element] ne "ph1_on"} {
        return [list $element]
    }
    binary scan [field $element 16] II x y
    set points {}
    foreach {dx dy} {-150 -150 150 -150 150 150 -150 150 -150 -150} {
        lappend points [expr {$x + $dx}] [expr {$y + $dy}]
    }
    set box [list {8 0 {}} [list 13 2 [binary format S 70]] [list 14 2 [binary format S 16]] \
        [list 16 3 [binary format I* $points]] {17 0 {}}]
    list $element $box
}

proc expected {} {
    set roles {}
    foreach name $::ports {
        switch -- $name {
            vdd { lappend roles {vdd INOUT POWER} }
            vss { lappend roles {vss INOUT GROUND} }
            vcm { lappend roles {vcm INOUT SIGNAL} }
            sump - sumn { lappend roles [list $name OUTPUT SIGNAL] }
            default { lappend roles [list $name INPUT SIGNAL] }
        }
    }
    return $roles
}

test lef-1.1 {a missing layout fails naming it} -body {
    generate missing [file join $out none.gds]
} -result [list 1 "lef failed: layout [file join $out none.gds] not found" {}]

test lef-1.2 {a file that is not gds fails} -body {
    spill [file join $out garbled.gds] "not a gds stream\n"
    generate garbled [file join $out garbled.gds]
} -result [list 1 "lef failed: layout [file join $out garbled.gds] does not begin with a GDS header" {}]

test lef-1.3 {a layout cut short fails} -body {
    spill [file join $out cut.gds] [string range [slurp $layout] 0 end-200]
    generate cut [file join $out cut.gds]
} -result [list 1 "lef failed: layout [file join $out cut.gds] ends before its ENDLIB record" {}]

test lef-1.4 {a configuration without the summer's ports fails} -body {
    generate no_summer $layout [file join $cases no_summer.toml]
} -result [list 1 "lef failed: [file join $cases no_summer.toml] gives no ports for cell summer" {}]

test lef-1.5 {an unquoted ports line fails} -body {
    generate unquoted $layout [file join $cases unquoted_ports.toml]
} -match glob -result [list 1 "lef failed: [file join $cases unquoted_ports.toml]:4: ports line not read: *" {}]

test lef-1.6 {a port without a class and use fails naming it} -body {
    generate extra $layout [file join $cases extra_port.toml]
} -result [list 1 "lef failed: port vbias has no class and use in views/lef.tcl" {}]

test lef-2.1 {the built layout gives every port in order, with its direction and use} -body {
    lassign [generate built $layout] status closing pins
    set first [lindex [split [slurp [file join $out built.lef]] \n] 0]
    list $status $first $pins
} -result [list 0 "# generated by views/lef.tcl from the layout of summer" [expected]]

test lef-2.2 {a copy without the vcm label fails naming it} -body {
    set copy [rewrite $layout [file join $out no_vcm.gds] summer {without_labels vcm}]
    generate no_vcm $copy
} -result [list 1 "lef failed: port label vcm not found in the top cell summer of [file join $out no_vcm.gds]" {}]

test lef-2.3 {a copy without two labels fails naming both} -body {
    set copy [rewrite $layout [file join $out no_vdd_sumn.gds] summer {without_labels {sumn vdd}}]
    generate no_vdd_sumn $copy
} -result [list 1 "lef failed: port label vdd, sumn not found in the top cell summer of [file join $out no_vdd_sumn.gds]" {}]

test lef-2.4 {plain labels on metal4 are made ports} -body {
    set copy [rewrite $layout [file join $out plain.gds] summer without_pin_shapes]
    lassign [generate plain $copy] status closing pins
    list $status $pins
} -result [list 0 [expected]]

test lef-2.5 {a port that the configuration does not name fails} -body {
    set copy [rewrite $layout [file join $out gate_port.gds] summer with_gate_port]
    generate gate_port $copy
} -result [list 1 "lef failed: [file join $out gate_port.gds] has port ph1_on, which is not a port of summer" {}]

cleanupTests
