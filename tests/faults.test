package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set patches [file join $root tests faults]
set out [file join $root build tests faults]
set faults {cf2_two_units cf1_bottom_to_vip summing_switches_tenth}
set floor 0.42
file delete -force $out
file mkdir $out

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# files that a patch for patch -p1 writes
proc touched {patch} {
    set paths {}
    foreach line [split [slurp $patch] \n] {
        if {[regexp {^\+\+\+ b/(\S+)} $line -> path]} {
            lappend paths $path
        }
    }
    if {![llength $paths]} {
        error "$patch touches no file"
    }
    return [lsort -unique $paths]
}

# a fresh copy of the project's files that a patch touches, in its own folder
proc freshCopy {patch folder} {
    global root
    file delete -force $folder
    foreach path [touched $patch] {
        if {![file isfile [file join $root $path]]} {
            error "$patch touches $path, which the project does not hold"
        }
        file mkdir [file dirname [file join $folder $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
}

proc applyPatch {patch folder args} {
    set status [catch {exec patch -p1 --batch --forward {*}$args -d $folder -i $patch 2>@1} output]
    list $status [string trim $output]
}

proc deliberate {patch} {
    string match "deliberate test bug*" [lindex [split [slurp $patch] \n] 0]
}

proc readParams {path} {
    if {![file isfile $path]} {
        error "no parameter file $path"
    }
    set child [interp create -safe]
    set status [catch {$child eval [slurp $path]} message]
    set values [expr {$status ? {} : [$child eval {array get param}]}]
    interp delete $child
    if {$status} {
        error "$path does not read: $message"
    }
    return [dict create {*}$values]
}

proc width {params key} {
    if {![dict exists $params $key]} {
        error "no param($key)"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value] || $value < 0} {
        error "param($key) is not a width: \"$value\""
    }
    return $value
}

# positions switched by ph1 or ph1d, read from the schematic template
proc summingPositions {template} {
    set positions {}
    foreach line [split [slurp $template] \n] {
        if {[regexp {^\[netlist::nfet \S+ \S+ (\S+) \S+ (\S+)\]$} $line -> gate position]
                || [regexp {^x\S+ \S+ \S+ \S+ \S+ (\S+) \S+ \S+ \S+ tg_pair_(\S+)$} $line -> gate position]} {
            if {$gate in {ph1_on ph1d_on}} {
                lappend positions $position
            }
        }
    }
    if {![llength $positions]} {
        error "$template switches nothing on ph1 or ph1d"
    }
    return [lsort -unique $positions]
}

# tenth, floor, or an error
proc judgeWidth {key original patched} {
    global floor
    set tenth [expr {$original / 10.0}]
    set due [expr {max($tenth, $floor)}]
    if {abs($patched - $due) > 1e-6} {
        error "$key is $patched um, not [format %g $due] um (a tenth of $original um, at least $floor um)"
    }
    expr {$tenth < $floor ? "floor" : "tenth"}
}

# device widths of one position, the pfet only where the position has one
proc widthKeys {params position} {
    set keys [list $position.wn]
    if {[width $params $position.wp] > 0} {
        lappend keys $position.wp
    }
    return $keys
}

proc narrowest {params} {
    set least {}
    dict for {key value} $params {
        if {![string match *.wn $key] && ![string match *.wp $key]} continue
        set value [width $params $key]
        if {$value == 0} continue
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $key $value]
        }
    }
    if {$least eq ""} {
        error "no device width"
    }
    return $least
}

# parameters of a copy with summing_switches_tenth applied
proc tenthParams {name} {
    global patches out
    set patch [file join $patches summing_switches_tenth.patch]
    set folder [file join $out $name]
    freshCopy $patch $folder
    lassign [applyPatch $patch $folder] status output
    if {$status} {
        error "summing_switches_tenth does not apply: $output"
    }
    readParams [file join $folder sizing params.tcl]
}

# the three patches

foreach fault $faults {
    set patch [file join $patches $fault.patch]

    test faults-1.$fault "$fault says first that it is a deliberate test bug" -body {
        deliberate $patch
    } -result 1

    test faults-2.$fault "$fault applies cleanly to the project's files" -body {
        set folder [file join $out $fault]
        freshCopy $patch $folder
        lassign [applyPatch $patch $folder --dry-run] status output
        list $status [regexp -nocase {fuzz|reject|fail} $output]
    } -result {0 0}
}

test faults-3.1 "summing_switches_tenth cuts every ph1 and ph1d device to a tenth or the floor" -body {
    set before [readParams [file join $root sizing params.tcl]]
    set after [tenthParams tenth_widths]
    set judged {}
    foreach position [summingPositions [file join $root blocks summer summer.spice]] {
        foreach key [widthKeys $before $position] {
            lappend judged $key [judgeWidth $key [width $before $key] [width $after $key]]
        }
    }
    set judged
} -result {s1_cm.wn tenth s1_sum.wn tenth s1_sum.wp tenth s2_cm.wn floor s2_sum.wn floor s2_sum.wp floor s3_sum.wn floor s3_sum.wp tenth}

test faults-3.2 "summing_switches_tenth leaves no device under 0.42 um" -body {
    set after [tenthParams tenth_floor]
    expr {[lindex [narrowest $after] 1] >= $floor - 1e-9}
} -result 1

# the judgements

test faults-4.1 "a width just under the floor fails" -body {
    judgeWidth x.wn 4.19 0.419
} -returnCodes error -result "x.wn is 0.419 um, not 0.42 um (a tenth of 4.19 um, at least 0.42 um)"

test faults-4.2 "the floor stands where a tenth would be just under it" -body {
    judgeWidth x.wn 4.19 0.42
} -result floor

test faults-4.3 "the floor fails where a tenth lies just over it" -body {
    judgeWidth x.wn 4.21 0.42
} -returnCodes error -match glob -result "x.wn is 0.42 um, not 0.421 um *"

test faults-4.4 "a tenth just over the floor passes" -body {
    judgeWidth x.wn 4.21 0.421
} -result tenth

test faults-4.5 "an unchanged width fails" -body {
    judgeWidth x.wn 4.2 4.2
} -returnCodes error -match glob -result "x.wn is 4.2 um, not 0.42 um *"

test faults-4.6 "the narrowest device is found in either order, and an absent pfet is no device" -body {
    list [narrowest {a.wn 0.5 b.wn 0.42 b.wp 0}] [narrowest {b.wn 0.42 a.wn 0.5 a.wp 0}]
} -result {{b.wn 0.42} {b.wn 0.42}}

test faults-4.7 "a garbled width fails" -body {
    narrowest {a.wn 0.5 b.wp abc}
} -returnCodes error -result {param(b.wp) is not a width: "abc"}

test faults-4.8 "a missing width fails" -body {
    widthKeys {s1_sum.wn 0.42} s1_sum
} -returnCodes error -result "no param(s1_sum.wp)"

test faults-4.9 "a missing parameter file fails" -body {
    readParams [file join $out none.tcl]
} -returnCodes error -match glob -result "no parameter file *"

test faults-4.10 "a garbled parameter file fails" -body {
    spill [file join $out garbled.tcl] "set param(s1_cm.wn) \{0.42\n"
    readParams [file join $out garbled.tcl]
} -returnCodes error -match glob -result "* does not read: *"

test faults-4.11 "a patch without the deliberate line is refused" -body {
    spill [file join $out plain.patch] "--- a/sizing/params.tcl\n+++ b/sizing/params.tcl\n"
    deliberate [file join $out plain.patch]
} -result 0

test faults-4.12 "a patch that touches no file fails" -body {
    spill [file join $out empty.patch] "deliberate test bug: nothing\n"
    touched [file join $out empty.patch]
} -returnCodes error -match glob -result "* touches no file"

test faults-4.13 "a patch whose context the project lacks does not apply" -body {
    set patch [file join $out stale.patch]
    spill $patch [join {
        "deliberate test bug: stale context"
        "--- a/sizing/params.tcl"
        "+++ b/sizing/params.tcl"
        "@@ -1,1 +1,1 @@"
        "-set param(nothing) 1"
        "+set param(nothing) 2"
        ""
    } \n]
    freshCopy $patch [file join $out stale]
    lindex [applyPatch $patch [file join $out stale] --dry-run] 0
} -result 1

test faults-4.14 "a template that switches nothing on ph1 fails" -body {
    spill [file join $out none.spice] ".subckt none a b\n.ends\n"
    summingPositions [file join $out none.spice]
} -returnCodes error -match glob -result "* switches nothing on ph1 or ph1d"

cleanupTests
