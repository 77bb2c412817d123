namespace eval lef {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell summer

    # magic class and use of each port
    variable roles {
        vdd  {bidirectional power}
        vss  {bidirectional ground}
        vcm  {bidirectional signal}
        inp  {input signal}
        inn  {input signal}
        l1p  {input signal}
        l1n  {input signal}
        l2p  {input signal}
        l2n  {input signal}
        sump {output signal}
        sumn {output signal}
        ph1  {input signal}
        ph2  {input signal}
        ph1d {input signal}
        ph2d {input signal}
    }
}

proc lef::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc lef::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the ports line of one [[cell]] table
proc lef::config_ports {path name} {
    if {![file isfile $path]} {
        error "configuration $path not found"
    }
    set table ""
    set cells [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set table $line
            set current ""
            continue
        }
        if {$table ne "\[\[cell\]\]"} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]*)"\s*$} $line -> value]} {
            set current $value
        } elseif {[regexp {^ports\s*=} $line]} {
            if {![regexp {^ports\s*=\s*"([^"]*)"\s*$} $line -> value]} {
                error "$path:$number: ports line not read: $line"
            }
            if {$current eq ""} {
                error "$path:$number: ports before the cell's name"
            }
            dict set cells $current $value
        }
    }
    if {![dict exists $cells $name]} {
        error "$path gives no ports for cell $name"
    }
    return [dict get $cells $name]
}

# magic reads a cut or garbled stream as far as it can, and carries on
proc lef::check_stream {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set position 0
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length type
        if {$position == 0 && $type != 0} {
            error "layout $path does not begin with a GDS header"
        }
        if {$type == 4} {
            return
        }
        if {$length < 4 || $length % 2} {
            error "layout $path has a record of $length bytes at byte $position"
        }
        incr position $length
    }
    error "layout $path ends before its ENDLIB record"
}

proc lef::make_ports {ports layout} {
    variable roles
    variable cell

    # every label first, so that no missing one is hidden by a later port
    set missing {}
    foreach name $ports {
        if {![dict exists $roles $name]} {
            error "port $name has no class and use in views/lef.tcl"
        }
        if {[port $name exists] eq ""} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "port label [join $missing {, }] not found in the top cell $cell of $layout"
    }
    for {set k 1} {$k <= [port last]} {incr k} {
        set name [port $k name]
        if {$name ne "" && $name ni $ports} {
            error "$layout has port $name, which is not a port of $cell"
        }
    }

    # ports drawn as ports take their index before plain labels are made
    set plain {}
    set index 0
    foreach name $ports {
        incr index
        if {[port $name exists]} {
            port $name index $index
        } else {
            lappend plain $name $index
        }
    }

    # a named port make does not return in magic 8.3, so the label is found
    # under the box instead
    foreach {name index} $plain {
        select top cell
        findlabel $name
        port make $index
        if {[port $name exists] != 1} {
            error "label $name could not be made a port"
        }
        port $name connections n s e w
    }

    set index 0
    foreach name $ports {
        incr index
        lassign [dict get $roles $name] class use
        port $name class $class
        port $name use $use
        set found [list [port $index name] [port $name class] [port $name use]]
        if {$found ne [list $name $class $use]} {
            error "port $index is \"$found\" after setting \"$name $class $use\""
        }
    }
    if {[port last] != [llength $ports]} {
        error "$cell has [port last] ports after setting [llength $ports]"
    }
}

proc lef::write {} {
    variable root
    variable cell
    set layout [setting ZARPS_LAYOUT [file join $root build gds $cell.gds]]
    set output [setting ZARPS_LEF [file join $root build lef $cell.lef]]
    set config [setting ZARPS_CONFIG [file join $root signoff $cell.toml]]

    # a stale abstract would outlive a failed run
    file delete -force $output
    if {![file isfile $layout]} {
        error "layout $layout not found"
    }
    check_stream $layout
    set ports [config_ports $config $cell]

    gds read $layout
    if {$cell ni [cellname list allcells]} {
        error "layout $layout holds no cell $cell"
    }
    load $cell -silent
    select top cell
    make_ports $ports $layout

    property LEFclass BLOCK
    file mkdir [file dirname $output]
    lef write $output -hide

    # magic can leave no file, or a file without some pins, and still return
    if {![file isfile $output]} {
        error "magic wrote no $output"
    }
    set text [slurp $output]
    set pins [regexp -all -inline -line {^\s*PIN (\S+)\s*$} $text]
    set names {}
    foreach {line name} $pins {
        lappend names $name
    }
    if {$names ne $ports} {
        error "$output holds the pins \"$names\", not \"$ports\""
    }

    set channel [open $output w]
    puts -nonewline $channel "# generated by views/lef.tcl from the layout of $cell\n$text"
    close $channel
}

# magic reports a failed script without the reason, and exits 0
if {[catch {lef::write} message]} {
    puts stderr "lef failed: $message"
    catch {file delete -force [lef::setting ZARPS_LEF [file join $lef::root build lef $lef::cell.lef]]}
    exit 1
}
quit -noprompt
