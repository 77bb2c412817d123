package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root checks layout_presence.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cases [file join $root tests cases layout_presence]
set out [file join $root build tests layout_presence]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]

proc run_check {args} {
    global check python
    run_with $python $check {*}$args
}

proc run_with {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output "" output
            return [list [lindex $code 2] $output]
        }
        return [list error $output]
    }
    return [list 0 $output]
}

proc case {name} {
    global out
    file join $out $name.gds
}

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

proc failures {output} {
    regexp -all -line {^FAIL: } $output
}

# every case layout in one magic run
set case_cells {
    ring_none ring_gap_p ring_gap_n ring_loose ring_absent ring_nowell
    nest_inner_tied nest_outer_tied nest_inner_open nest_outer_open nest_untied
    mim_clean mim_skip_edge mim_skip_corner mim_top_loose mim_bottom_loose
    mim_skip_low mim_skip_high mim_no_ring mim_arrayed empty
}
testConstraint magic [expr {[auto_execok magic] ne "" && [file exists $magicrc]}]
set built 0
if {[testConstraint magic]} {
    file delete -force $out
    file mkdir $out
    set env(ZARPS_ROOT) $root
    set env(ZARPS_CASE_DIR) $out
    set command [list magic -dnull -noconsole -rcfile $magicrc [file join $cases build.tcl]]
    if {[catch {exec {*}$command < /dev/null > [file join $out magic.log] 2>@1} message]} {
        puts stderr "case build failed, see [file join $out magic.log]: $message"
    }
    set built 1
    foreach cell $case_cells {
        if {![file exists [case $cell]]} {
            puts stderr "case build wrote no [case $cell]"
            set built 0
        }
    }
}
testConstraint cases $built
testConstraint tg_pair_built [file exists [file join $root build gds tg_pair_test.gds]]
testConstraint guard_ring_built [file exists [file join $root build gds guard_ring_test.gds]]
testConstraint small_built [file exists [file join $root build gds tg_pair_small_test.gds]]
set project_cells {tg_pair_test tg_pair_small_test guard_ring_test mim_array_test summer}
set built_cells 1
foreach cell $project_cells {
    if {![file exists [file join $root build gds $cell.gds]]} {
        set built_cells 0
    }
}
testConstraint project_built $built_cells

# gds rewriting: y coordinates of boundaries on one layer, one record's type
proc move_edge {from to layer datatype old new} {
    set data [slurp $from]
    set position 0
    set current ""
    set result ""
    set moved 0
    while {$position < [string length $data]} {
        binary scan $data @${position}Sucucu length type kind
        set record [string range $data $position [expr {$position + $length - 1}]]
        switch -- $type {
            8 { set current "" }
            13 { binary scan $record @4S value; set current $value }
            14 { binary scan $record @4S value; append current /$value }
            16 {
                if {$current eq "$layer/$datatype"} {
                    binary scan $record @4I* points
                    set shifted {}
                    foreach {x y} $points {
                        if {$y == $old} {
                            set y $new
                            incr moved
                        }
                        lappend shifted $x $y
                    }
                    set record [binary format SucucuI* $length $type $kind $shifted]
                }
            }
        }
        append result $record
        incr position $length
        if {$type == 4} break
    }
    spill $to $result
    return $moved
}

proc retype_first {from to type new} {
    set data [slurp $from]
    set position 0
    while {$position < [string length $data]} {
        binary scan $data @${position}Sucu length found
        if {$found == $type} {
            spill $to [string replace $data [expr {$position + 2}] [expr {$position + 2}] [binary format cu $new]]
            return
        }
        incr position $length
    }
    error "no record of type $type in $from"
}

# boundaries in file order, each {start end layer datatype x1 y1 x2 y2}
# with its byte range from BOUNDARY to ENDEL
proc boundaries {data} {
    set result {}
    set position 0
    while {$position < [string length $data]} {
        binary scan $data @${position}Sucu length type
        set payload [expr {$position + 4}]
        switch -- $type {
            8 { set element [list $position] }
            9 - 10 - 11 - 12 - 21 - 45 { unset -nocomplain element }
            13 - 14 {
                if {[info exists element]} {
                    binary scan $data @${payload}S value
                    lappend element $value
                }
            }
            16 {
                if {[info exists element]} {
                    binary scan $data @${payload}I[expr {($length - 4) / 4}] points
                    set xs {}
                    set ys {}
                    foreach {x y} $points {
                        lappend xs $x
                        lappend ys $y
                    }
                    lappend element [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
                }
            }
            17 {
                if {[info exists element]} {
                    lassign $element start layer datatype x1 y1 x2 y2
                    lappend result [list $start [expr {$position + $length}] $layer $datatype $x1 $y1 $x2 $y2]
                    unset element
                }
            }
        }
        incr position $length
        if {$type == 4} break
    }
    return $result
}

# boundaries on one layer that lie inside a box
proc boundaries_in {data layer datatype box} {
    lassign $box a b c d
    set found {}
    foreach element [boundaries $data] {
        lassign $element - - on_layer on_datatype x1 y1 x2 y2
        if {$on_layer == $layer && $on_datatype == $datatype
                && $x1 >= $a && $y1 >= $b && $x2 <= $c && $y2 <= $d} {
            lappend found $element
        }
    }
    return $found
}

# copy without the first boundary on the layer inside the box
proc drop_boundary {from to layer datatype box} {
    set data [slurp $from]
    set found [boundaries_in $data $layer $datatype $box]
    if {[llength $found] == 0} {
        error "no $layer/$datatype boundary inside $box in $from"
    }
    lassign [lindex $found 0] start end
    spill $to [string replace $data $start [expr {$end - 1}] ""]
}

# copy with one more boundary at the end of the last cell, the top cell of
# a magic file
proc add_boundary {from to layer datatype x1 y1 x2 y2} {
    set data [slurp $from]
    set position 0
    set last -1
    while {$position < [string length $data]} {
        binary scan $data @${position}Sucu length type
        if {$type == 7} {
            set last $position
        }
        incr position $length
        if {$type == 4} break
    }
    if {$last < 0} {
        error "no ENDSTR in $from"
    }
    spill $to [string cat [string range $data 0 [expr {$last - 1}]] \
        [writer::boundary $layer $datatype $x1 $y1 $x2 $y2] [string range $data $last end]]
}

# the box of a ring named in a pass line, in database units
proc ring_box {output cell kind} {
    set number {(-?[0-9.]+)}
    if {![regexp "pass: $cell: $kind at \\($number $number\\)-\\($number $number\\) um has its contacts" \
            $output -> x1 y1 x2 y2]} {
        error "no $kind of $cell in the output"
    }
    lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}
}

# small gds writer for shapes magic does not write
namespace eval writer {}

proc writer::record {type kind {data ""}} {
    if {[string length $data] % 2} {
        append data "\0"
    }
    binary format Sucucua* [expr {4 + [string length $data]}] $type $kind $data
}

proc writer::header {layer datatype kind} {
    string cat [record $kind 0] [record 13 2 [binary format S $layer]] \
        [record [expr {$kind == 45 ? 46 : 14}] 2 [binary format S $datatype]]
}

proc writer::boundary {layer datatype x1 y1 x2 y2} {
    string cat [header $layer $datatype 8] \
        [record 16 3 [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] [record 17 0]
}

proc writer::polygon {layer datatype points} {
    string cat [header $layer $datatype 8] [record 16 3 [binary format I* $points]] [record 17 0]
}

proc writer::box {layer boxtype x1 y1 x2 y2} {
    string cat [header $layer $boxtype 45] \
        [record 16 3 [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] [record 17 0]
}

proc writer::path {layer datatype pathtype width points} {
    string cat [header $layer $datatype 9] [record 33 2 [binary format S $pathtype]] \
        [record 15 3 [binary format I $width]] [record 16 3 [binary format I* $points]] [record 17 0]
}

proc writer::text {layer texttype x y string} {
    string cat [record 12 0] [record 13 2 [binary format S $layer]] \
        [record 22 2 [binary format S $texttype]] [record 16 3 [binary format I2 [list $x $y]]] \
        [record 25 6 $string] [record 17 0]
}

# units 0.001 um and 1 nm as gds reals
proc writer::library {path body} {
    set dates [binary format S12 [lrepeat 12 0]]
    set units [binary format H* 3e4189374bc6a7ef3944b82fa09b5a51]
    spill $path [string cat [record 0 2 [binary format S 600]] [record 1 2 $dates] \
        [record 2 6 lib] [record 3 5 $units] [record 5 2 $dates] [record 6 6 top] \
        $body [record 7 0] [record 4 0]]
}

proc writer::sref {cell x y {strans ""} {angle ""}} {
    set body [string cat [record 10 0] [record 18 6 $cell]]
    if {$strans ne ""} {
        append body [record 26 1 [binary format Su $strans]]
    }
    if {$angle ne ""} {
        append body [record 28 5 [binary format H* $angle]]
    }
    string cat $body [record 16 3 [binary format I2 [list $x $y]]] [record 17 0]
}

# library of several cells, given as name and body
proc writer::cells {path cells} {
    set dates [binary format S12 [lrepeat 12 0]]
    set units [binary format H* 3e4189374bc6a7ef3944b82fa09b5a51]
    set data [string cat [record 0 2 [binary format S 600]] [record 1 2 $dates] \
        [record 2 6 lib] [record 3 5 $units]]
    foreach {name body} $cells {
        append data [record 5 2 $dates] [record 6 6 $name] $body [record 7 0]
    }
    spill $path [string cat $data [record 4 0]]
}

# nfet near the origin, as in the path ring below
proc writer::nfet {} {
    string cat [boundary 65 20 0 0 1000 1000] [boundary 66 20 400 -200 600 1200] \
        [boundary 93 44 -125 -125 1125 1125]
}

# a row of seven licon cuts along each side of the path ring, which is what
# its 2.6 um inner edges hold
proc writer::licon_rows {} {
    set rows ""
    for {set k 0} {$k < 7} {incr k} {
        set a [expr {-605 + 340 * $k}]
        set b [expr {$a + 170}]
        append rows [boundary 66 44 $a -1085 $b -915] [boundary 66 44 $a 1915 $b 2085] \
            [boundary 66 44 -1085 $a -915 $b] [boundary 66 44 1915 $a 2085 $b]
    }
    return $rows
}

# nfet with a p-tap ring drawn as a path, a psdm box on each side, li and
# licon cuts along every side and a vss label on the li; the last vertex of
# the ring ends at close
proc writer::path_ring {path pathtype close {extra ""}} {
    set ring [list -1000 -1000 2000 -1000 2000 2000 -1000 2000 -1000 $close]
    writer::library $path [string cat [nfet] \
        [path 65 44 $pathtype 400 $ring] \
        [box 94 20 -1325 -1325 2325 -675] [box 94 20 -1325 1675 2325 2325] \
        [box 94 20 -1325 -1325 -675 2325] [box 94 20 1675 -1325 2325 2325] \
        [path 67 20 2 300 {-1000 -1000 2000 -1000}] [path 67 20 2 300 {2000 -1000 2000 2000}] \
        [path 67 20 2 300 {2000 2000 -1000 2000}] [path 67 20 2 300 {-1000 2000 -1000 -1000}] \
        [licon_rows] [text 67 5 500 -1000 vss] $extra]
}

# nfet in a p-tap ring of four walls, each with its own psdm, and a vss
# label on the tap of the bottom wall
proc writer::wall_ring {path walls} {
    set body [nfet]
    foreach wall $walls {
        append body [boundary 65 44 {*}$wall] [boundary 94 20 {*}$wall]
    }
    writer::library $path [string cat $body [text 65 5 0 -750 vss]]
}

test layout_presence-1 "the clean guard ring cell passes" -constraints cases -body {
    lassign [run_check [case ring_none]] status output
    list $status [failures $output] [regexp -all -line {^pass: ring_none: [np]fet x[np] in a closed} $output]
} -result {0 0 2}

test layout_presence-2 "the clean mim grid passes with rotated and mirrored units" -constraints cases -body {
    lassign [run_check [case mim_clean]] status output
    list $status [failures $output] [regexp -all -line {^pass: mim_clean: dummy unit at row \d column \d tied to vss$} $output]
} -result {0 0 8}

test layout_presence-3 "an arrayed reference turned by 90 degrees passes" -constraints cases -body {
    lassign [run_check [case mim_arrayed]] status output
    list $status [failures $output] [string match "*grid of 3 rows and 3 columns*" $output]
} -result {0 0 1}

test layout_presence-4 "a missing dummy on an edge fails at its place" -constraints cases -body {
    lassign [run_check [case mim_skip_edge]] status output
    list $status [failures $output] [regexp -line {^FAIL: .*dummy ring missing: no unit at row 0 column 1$} $output]
} -result {1 1 1}

test layout_presence-5 "a missing dummy at a corner fails at its place" -constraints cases -body {
    lassign [run_check [case mim_skip_corner]] status output
    list $status [failures $output] [regexp -line {^FAIL: .*dummy ring missing: no unit at row 2 column 2$} $output]
} -result {1 1 1}

test layout_presence-6 "a dummy whose top plate is loose fails" -constraints cases -body {
    lassign [run_check [case mim_top_loose]] status output
    list $status [failures $output] \
        [regexp -line {dummy ring missing: unit at row 1 column 2 has its top plate not tied to vss$} $output]
} -result {1 1 1}

test layout_presence-7 "a dummy whose bottom plate is loose fails" -constraints cases -body {
    lassign [run_check [case mim_bottom_loose]] status output
    list $status [failures $output] \
        [regexp -line {dummy ring missing: unit at row 1 column 0 has its bottom plate not tied to vss$} $output]
} -result {1 1 1}

test layout_presence-8 "a missing and a loose dummy are both named, in either order" -constraints cases -body {
    set result {}
    foreach name {mim_skip_low mim_skip_high} {
        lassign [run_check [case $name]] status output
        lappend result $status [failures $output] \
            [regexp -all -line {dummy ring missing: (no unit at|unit at) row [02] column 1} $output]
    }
    set result
} -result {1 2 2 1 2 2}

test layout_presence-9 "a grid without its dummy ring fails" -constraints cases -body {
    lassign [run_check [case mim_no_ring]] status output
    list $status [string match "*dummy ring missing*" $output] \
        [string match "*row 0 column 0 has its top plate and bottom plate not tied to vss*" $output]
} -result {1 1 1}

test layout_presence-10 "a five unit gap in the p ring fails" -constraints cases -body {
    lassign [run_check [case ring_gap_p]] status output
    list $status [failures $output] [regexp -line {^FAIL: ring_gap_p: guard ring missing: p-tap ring .* around nfet xn has a gap$} $output]
} -result {1 1 1}

# the cases cut the p ring from y 0.5 to 0.505 um and the n ring from
# 4.175 to 4.180 um; moving one edge leaves a gap of one or two units
test layout_presence-11 "gaps of one and two units in either ring fail" -constraints cases -body {
    set result {}
    foreach {name old new device} {
        ring_gap_p 500 504 nfet ring_gap_p 500 503 nfet
        ring_gap_n 4175 4179 pfet ring_gap_n 4175 4178 pfet
    } {
        set narrow [file join $out ${name}_[expr {$new - $old}].gds]
        set moved [move_edge [case $name] $narrow 65 44 $old $new]
        lassign [run_check $narrow] status output
        lappend result [expr {$moved > 0}] $status \
            [regexp -all -line "guard ring missing: .* around $device x\[np\] has a gap\$" $output]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test layout_presence-12 "closed rings without a tie fail as not tied" -constraints cases -body {
    lassign [run_check [case ring_loose]] status output
    list $status [failures $output] \
        [regexp -line {guard ring not tied: p-tap ring .* around nfet xn does not reach a vss label$} $output] \
        [regexp -line {guard ring not tied: n-tap ring in n-well .* around pfet xp does not reach a vdd label$} $output] \
        [string match "*guard ring missing*" $output]
} -result {1 2 1 1 0}

test layout_presence-13 "devices without rings fail as missing" -constraints cases -body {
    lassign [run_check [case ring_absent]] status output
    list $status [regexp -all -line {guard ring missing: no .* around [np]fet x[np]$} $output]
} -result {1 2}

test layout_presence-14 "an n-tap ring outside any n-well is no ring" -constraints cases -body {
    lassign [run_check [case ring_nowell]] status output
    list $status [failures $output] [string match "*guard ring missing: no n-tap ring in n-well around pfet xp*" $output]
} -result {1 1 1}

test layout_presence-15 "of two nested rings either may be the tied one" -constraints cases -body {
    set result {}
    foreach name {nest_inner_tied nest_outer_tied nest_inner_open nest_outer_open} {
        lassign [run_check [case $name]] status output
        lappend result $status
    }
    set result
} -result {0 0 0 0}

test layout_presence-16 "two nested closed rings, neither tied, fail as not tied" -constraints cases -body {
    lassign [run_check [case nest_untied]] status output
    list $status [string match "*guard ring not tied*" $output]
} -result {1 1}

test layout_presence-17 "a top cell with no device and no mim unit fails" -constraints cases -body {
    lassign [run_check [case empty]] status output
    list $status [string match "*nothing to check*" $output]
} -result {1 1}

test layout_presence-18 "a missing file fails" -body {
    lassign [run_check [file join $out none.gds]] status output
    list $status [string match "*none.gds: no such file*" $output]
} -result {1 1}

test layout_presence-19 "random bytes fail" -body {
    file mkdir $out
    expr {srand(7)}
    set bytes {}
    for {set i 0} {$i < 64} {incr i} {
        lappend bytes [expr {int(rand() * 256)}]
    }
    spill [file join $out garbled.gds] [binary format cu* $bytes]
    lassign [run_check [file join $out garbled.gds]] status output
    list $status [string match "*not a GDS file*" $output]
} -result {1 1}

test layout_presence-20 "a real gds cut short fails" -constraints cases -body {
    set data [slurp [case ring_none]]
    set result {}
    foreach keep [list [expr {[string length $data] / 2}] [expr {[string length $data] / 3}] 5] {
        set short [file join $out truncated_$keep.gds]
        spill $short [string range $data 0 [expr {$keep - 1}]]
        lassign [run_check $short] status output
        lappend result $status [failures $output]
    }
    set result
} -result {1 1 1 1 1 1}

test layout_presence-21 "an empty file and a text file fail" -body {
    file mkdir $out
    spill [file join $out empty_file.gds] ""
    spill [file join $out text.gds] "not a layout\n"
    set result {}
    foreach name {empty_file text} {
        lassign [run_check [file join $out $name.gds]] status output
        lappend result $status [string match "*not a GDS file*" $output]
    }
    set result
} -result {1 1 1 1}

test layout_presence-22 "an unknown record type fails" -constraints cases -body {
    set odd [file join $out unknown_record.gds]
    retype_first [case ring_none] $odd 17 0x70
    lassign [run_check $odd] status output
    list $status [string match "*unknown record type 112*" $output]
} -result {1 1}

test layout_presence-23 "a path ring with extended ends closes and passes" -body {
    file mkdir $out
    writer::path_ring [file join $out path_closed.gds] 2 -1000
    lassign [run_check [file join $out path_closed.gds]] status output
    list $status [string match "*nfet gate at * in a closed p-tap ring * tied to vss*" $output]
} -result {0 1}

test layout_presence-24 "a path ring with flush ends one unit short fails" -body {
    file mkdir $out
    writer::path_ring [file join $out path_open.gds] 0 -799
    lassign [run_check [file join $out path_open.gds]] status output
    list $status [string match "*guard ring missing*has a gap*" $output]
} -result {1 1}

test layout_presence-25 "a flush path ring that meets itself passes" -body {
    file mkdir $out
    writer::path_ring [file join $out path_flush.gds] 0 -800
    lassign [run_check [file join $out path_flush.gds]] status output
    set status
} -result 0

test layout_presence-26 "a slanted shape fails on a layer the check reads, not elsewhere" -body {
    file mkdir $out
    set slant {0 0 500 500 0 500 0 0}
    writer::path_ring [file join $out slant_met1.gds] 2 -1000 [writer::polygon 68 20 $slant]
    writer::path_ring [file join $out slant_other.gds] 2 -1000 [writer::polygon 81 4 $slant]
    lassign [run_check [file join $out slant_met1.gds]] first output
    list $first [string match "*68/20 (met1) is not rectilinear*" $output] \
        [lindex [run_check [file join $out slant_other.gds]] 0]
} -result {1 1 0}

test layout_presence-27 "every file is checked and one failure fails the run" -constraints cases -body {
    lassign [run_check [case ring_none] [file join $out none.gds] [case mim_clean]] status output
    list $status [failures $output] [string match "*top cell ring_none*" $output] \
        [string match "*top cell mim_clean*" $output] \
        [regexp {\nlayout presence FAIL: \d+ items in 3 files, 1 failing$} [string trim $output]]
} -result {1 1 1 1 1}

test layout_presence-28 "no file at all is a usage error" -body {
    lindex [run_check] 0
} -result 1

test layout_presence-29 "a corner touch closes a ring and a one unit slit opens it" -body {
    file mkdir $out
    set bottom {-1000 -1000 2000 -500}
    set left {-1000 -500 -500 2000}
    set top {-500 1500 2000 2000}
    writer::wall_ring [file join $out wall_corner.gds] [list $bottom $left $top {2000 -500 2500 1500}]
    writer::wall_ring [file join $out wall_slit.gds] [list $bottom $left $top {1500 -500 2000 1499}]
    set result {}
    foreach name {wall_corner wall_slit} {
        lassign [run_check [file join $out $name.gds]] status output
        lappend result [regexp {nfet gate at .* in a closed p-tap ring} $output]
    }
    set result
} -result {1 0}

test layout_presence-30 "the project's tg_pair_test passes" -constraints tg_pair_built -body {
    lassign [run_check [file join $root build gds tg_pair_test.gds]] status output
    list $status [failures $output] [regexp -all -line {^pass: tg_pair_test: [np]fet } $output]
} -result {0 0 8}

test layout_presence-31 "the project's guard_ring_test passes" -constraints guard_ring_built -body {
    lassign [run_check [file join $root build gds guard_ring_test.gds]] status output
    list $status [failures $output] [regexp -all -line {^pass: guard_ring_test: [np]fet } $output]
} -result {0 0 2}

# left side of the p ring of tg_pair_small_test between its corners, from
# the ring's outline and the drawn tap width of 0.41 um
proc small_left_side {} {
    global root
    set small [file join $root build gds tg_pair_small_test.gds]
    lassign [run_check $small] status output
    lassign [ring_box $output tg_pair_small_test "p-tap ring"] x1 y1 x2 y2
    list $x1 [expr {$y1 + 410}] [expr {$x1 + 410}] [expr {$y2 - 410}]
}

test layout_presence-32 "every ring side of the project's cells holds exactly the cuts that fit" -constraints project_built -body {
    set paths [lmap cell $project_cells {file join $root build gds $cell.gds}]
    lassign [run_check {*}$paths] status output
    set sides 0
    set unequal {}
    foreach {- found fit cut} [regexp -all -inline {(\d+)/(\d+) (licon|mcon)} $output] {
        incr sides
        if {$found != $fit} {
            lappend unequal "$found/$fit $cut"
        }
    }
    list $status [failures $output] [regexp -all -line {^pass: .* has its contacts} $output] $sides $unequal
} -result {0 0 10 72 {}}

test layout_presence-33 "one mcon cut off the left side of tg_pair_small_test's p ring fails there" -constraints small_built -body {
    file mkdir $out
    set short [file join $out small_mcon_3.gds]
    drop_boundary [file join $root build gds tg_pair_small_test.gds] $short 67 44 [small_left_side]
    lassign [run_check $short] status output
    list $status [failures $output] [regexp -line \
        {^FAIL: tg_pair_small_test: guard ring short of contacts: p-tap ring at .* um, left side, 3 mcon where 4 fit$} $output]
} -result {1 1 1}

test layout_presence-34 "one licon cut off the same side fails there" -constraints small_built -body {
    file mkdir $out
    set short [file join $out small_licon_4.gds]
    drop_boundary [file join $root build gds tg_pair_small_test.gds] $short 66 44 [small_left_side]
    lassign [run_check $short] status output
    list $status [failures $output] [regexp -line \
        {^FAIL: tg_pair_small_test: guard ring short of contacts: p-tap ring at .* um, left side, 4 licon where 5 fit$} $output]
} -result {1 1 1}

test layout_presence-35 "the same side at its count passes, and with one cut over it" -constraints small_built -body {
    file mkdir $out
    set small [file join $root build gds tg_pair_small_test.gds]
    lassign [small_left_side] x1 y1 x2 y2
    set top [tcl::mathfunc::max {*}[lmap cut [boundaries_in [slurp $small] 67 44 [list $x1 $y1 $x2 $y2]] {lindex $cut 7}]]
    set x [expr {($x1 + $x2) / 2 - 85}]
    set over [file join $out small_mcon_5.gds]
    add_boundary $small $over 67 44 $x [expr {$top + 20}] [expr {$x + 170}] [expr {$top + 190}]
    set result {}
    foreach path [list $small $over] {
        lassign [run_check $path] status output
        regexp -line {^pass: tg_pair_small_test: p-tap ring .* left ([^,]*),} $output -> left
        lappend result $status $left
    }
    list [expr {$top + 190 <= $y2}] {*}$result
} -result {1 0 {5/5 licon 4/4 mcon} 0 {5/5 licon 5/4 mcon}}

test layout_presence-36 "a closed ring whose opening is not a rectangle fails" -body {
    file mkdir $out
    set notched [file join $out path_notched.gds]
    writer::path_ring $notched 2 -1000 [writer::boundary 65 44 -800 -800 -600 -600]
    lassign [run_check $notched] status output
    list $status [failures $output] [string match "*guard ring contacts not counted: p-tap ring at *" $output]
} -result {1 1 1}

test layout_presence-37 "a gds without its ENDLIB, which klayout reads, fails" -constraints cases -body {
    set data [slurp [case ring_none]]
    binary scan [string range $data end-3 end] Sucu length type
    set cut [file join $out no_endlib.gds]
    spill $cut [string range $data 0 end-4]
    lassign [run_check $cut] status output
    list $length $type $status [string match "*truncated: no ENDLIB record*" $output]
} -result {4 4 1 1}

test layout_presence-38 "undefined, doubled and extra cells, an absolute or slanted placement fail" -body {
    file mkdir $out
    set unit [writer::boundary 68 20 0 0 100 100]
    set result {}
    foreach {name cells message} [list \
        undefined [list top [writer::sref none 0 0]] "*cell top places none, which the file does not define*" \
        doubled [list a $unit a $unit top [writer::sref a 0 0]] "*already exists*" \
        two_tops [list a $unit b $unit] "*more than one top cell: a, b*" \
        absolute [list a $unit top [writer::sref a 0 0 2]] "*absolute magnification or angle*" \
        slanted [list a $unit top [writer::sref a 0 0 0 422D000000000000]] "*rotation by 45 degrees of a in cell top*" \
        recursive [list a [writer::sref b 0 0] b [writer::sref a 0 0]] "*FAIL: *recursive.gds: *" \
    ] {
        set path [file join $out $name.gds]
        writer::cells $path $cells
        lassign [run_check $path] status output
        lappend result $name $status [failures $output] [string match $message $output]
    }
    set result
} -result {undefined 1 1 1 doubled 1 1 1 two_tops 1 1 1 absolute 1 1 1 slanted 1 1 1 recursive 1 1 1}

test layout_presence-39 "a python without the klayout module fails with a message" -constraints cases -body {
    lassign [run_with $python -I -S $check [case ring_none]] status output
    list $status [string match "*klayout Python module cannot be loaded*" $output] \
        [string match "*layout presence FAIL*" $output]
} -result {1 1 1}

test layout_presence-40 "an unreadable file fails" -constraints cases -body {
    set path [file join $out unreadable.gds]
    file delete -force $path
    file mkdir $path
    lassign [run_check $path] status output
    list $status [string match "*unreadable.gds: cannot be read*" $output]
} -result {1 1}

cleanupTests
