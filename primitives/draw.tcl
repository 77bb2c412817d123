namespace eval draw {
    variable grid 0.005
}

proc draw::um {value} {
    variable grid
    set steps [expr {round($value / $grid)}]
    return [format %.3fum [expr {$steps * $grid}]]
}

proc draw::area {x1 y1 x2 y2} {
    magic::box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# a port label on a shape that is painted here, so that it lies in the top cell
proc draw::pin {name layer x1 y1 x2 y2 index {class inout}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use signal
}

# a net label that is not a port
proc draw::net_label {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

proc draw::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# device from the kit's generator, placed with its origin at x y
proc draw::device {type name x y w l args} {
    magic::box 0um 0um 0um 0um
    if {[string match ?fet_* $type]} {
        lappend args m 1 nf 1 guard 0
    }
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l {*}$args
    select cell $name
    set definition [instance list celldef $name]
    delete
    getcell $definition child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    return $definition
}

proc draw::new_cell {name} {
    load $name -silent
    select top cell
    erase *
    select clear
}

proc draw::write_gds {cell path} {
    load $cell -silent
    file mkdir [file dirname $path]
    gds write $path
}

proc draw::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc draw::via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc draw::via4 {x y} {
    rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}
