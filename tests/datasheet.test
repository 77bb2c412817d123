package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set generator [file join $root views datasheet.tcl]
set picture [file join $root views layout_picture.py]
set casesDirectory [file join $here cases datasheet]
set fixture [file join $here fixtures signoff_a1fd67d]
set fixtureRun "signoff run in CI on commit a1fd67d"
set runsDirectory [file join $root build tests datasheet]
set layout [file join $root build gds summer.gds]

proc cases {name} {
    file join $::casesDirectory $name
}

proc runFolder {name} {
    set folder [file join $::runsDirectory $name]
    file delete -force $folder
    return $folder
}

proc slurp {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc isPng {path} {
    expr {[file isfile $path] && [file size $path] > 0
        && [string range [slurp $path] 0 7] eq "\x89PNG\r\n\x1a\n"}
}

# run a command as a child and return its exit status and output
proc child {args} {
    set channel [open |[list {*}$args << "" 2>@1] r]
    set output [string trimright [read $channel]]
    set status 0
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    dict create status $status output $output
}

proc generate {name args} {
    child [info nameofexecutable] $::generator -out [runFolder $name] {*}$args
}

# the small case with one of its three files replaced
proc generateCase {name args} {
    set options [dict create -table [cases table.md] -values [cases values.csv] -limits [cases limits.toml] \
        -run "case run"]
    foreach {option value} $args {
        dict set options $option $value
    }
    generate $name {*}$options
}

# the exit status, and whether the output holds a FAIL line with the fragment
proc failure {result fragment} {
    set lines [regexp -all -inline -line {^datasheet: FAIL .*$} [dict get $result output]]
    list [dict get $result status] [expr {[lsearch -glob $lines "*$fragment*"] >= 0}]
}

proc specLine {folder name} {
    set text [slurp [file join $::runsDirectory $folder datasheet.md]]
    lindex [regexp -line -inline "^\\| $name \\|.*\$" $text] 0
}

# the committed page
test datasheet-1.1 {the page regenerated from the fixture equals the committed doc/datasheet.md byte for byte} -body {
    set result [generate fixture -table [file join $fixture table.md] -values [file join $fixture values.csv] \
        -run $fixtureRun]
    list [dict get $result status] \
        [expr {[slurp [file join $runsDirectory fixture datasheet.md]] eq [slurp [file join $root doc datasheet.md]]}]
} -result {0 1}

test datasheet-1.2 {the coefficient plot is a PNG of non-zero size} -body {
    isPng [file join $runsDirectory fixture summer_coefficients.png]
} -result 1

test datasheet-1.3 {a second run gives the same page byte for byte} -body {
    set result [generate fixture_again -table [file join $fixture table.md] -values [file join $fixture values.csv] \
        -run $fixtureRun]
    list [dict get $result status] [expr {[slurp [file join $runsDirectory fixture_again datasheet.md]]
        eq [slurp [file join $runsDirectory fixture datasheet.md]]}]
} -result {0 1}

test datasheet-1.4 {the page names the run, and every spec row of the summer with its status} -body {
    set text [slurp [file join $root doc datasheet.md]]
    set found [list [string match "*from the $fixtureRun,*" $text]]
    foreach {name status} {gain_in met coef_l1 met coef_l2 met settle_in met settle_l1 met settle_l2 met
            mm_in met mm_l1 met mm_l2 met power met area met noise {missed (stretch)}
            offset {met (stretch)} offset_sys {met (stretch)} sqnr_loss {met (stretch)}} {
        lappend found [regexp -line "^\\| $name \\|.*\\| [string map {( \\( ) \\)} $status] \\|\$" $text]
    }
    return $found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test datasheet-1.5 {the committed pictures are PNG files of non-zero size} -body {
    list [isPng [file join $root doc summer_layout.png]] [isPng [file join $root doc summer_coefficients.png]]
} -result {1 1}

# the small case
test datasheet-2.1 {the small case gives its page and plot} -body {
    set result [generateCase good]
    list [dict get $result status] [file size [file join $runsDirectory good datasheet.md]] \
        [isPng [file join $runsDirectory good summer_coefficients.png]] \
        [specLine good noise]
} -match regexp -result {^0 [1-9][0-9]* 1 \{\| noise \| sampled kT/C noise \| at most 100 \| 182\.04 \| uV rms \| ss, 3\.0 V, 125 C \| 127\.69 \| 182\.04 \| missed \(stretch\) \|\}$}

test datasheet-2.2 {the plot data holds the eight points in the order of the input path} -body {
    set lines [split [string trim [slurp [file join $runsDirectory good summer_coefficients.dat]]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result [list 8 "1\ttt, 3.0 V, -40 C\t0.9996\t0.2504\t0.2501" "8\tss, 3.6 V, 125 C\t0.9931\t0.2510\t0.2476"]

# statuses are copied from the sign-off, and the generator judges no limit
test datasheet-2.3 {a worst figure just outside its limit with the status met stays met} -body {
    set result [generateCase met_outside -table [cases table_met_outside.md]]
    list [dict get $result status] [specLine met_outside gain_in]
} -result {0 {| gain_in | input-path gain | at least 0.97, at most 1.03 | 1.0301 | V/V | ss, 3.6 V, 125 C | 0.9931 | 1.0301 | met |}}

test datasheet-2.4 {a worst figure just inside its limit with the status missed stays missed} -body {
    set result [generateCase missed_inside -table [cases table_missed_inside.md]]
    list [dict get $result status] [specLine missed_inside gain_in] \
        [string match "*Of the binding rows, coef_l1, coef_l2 and mm_in are met and gain_in is missed.*" \
            [string map {\n " "} [slurp [file join $runsDirectory missed_inside datasheet.md]]]]
} -result {0 {| gain_in | input-path gain | at least 0.97, at most 1.03 | 1.0299 | V/V | ss, 3.6 V, 125 C | 0.9931 | 1.0299 | missed |} 1}

# missing files
test datasheet-3.1 {a missing spec table fails} -body {
    failure [generateCase no_table -table [cases nokit.md]] {no spec table}
} -result {1 1}

test datasheet-3.2 {a missing values file fails} -body {
    failure [generateCase no_values -values [cases nokit.csv]] {no values file}
} -result {1 1}

test datasheet-3.3 {a missing limits file fails} -body {
    failure [generateCase no_limits -limits [cases nokit.toml]] {no limits file}
} -result {1 1}

test datasheet-3.4 {a run without a name is refused} -body {
    dict get [generateCase no_run -run ""] status
} -result 2

test datasheet-3.5 {a failed run leaves no page of an earlier run behind} -body {
    generateCase stale
    set before [file exists [file join $runsDirectory stale datasheet.md]]
    set result [child [info nameofexecutable] $generator -out [file join $runsDirectory stale] \
        -table [cases table_missing_row.md] -values [cases values.csv] -limits [cases limits.toml] -run "case run"]
    list $before [dict get $result status] [file exists [file join $runsDirectory stale datasheet.md]]
} -result {1 1 0}

# garbled or incomplete spec table
test datasheet-4.1 {a table without the Status column fails} -body {
    failure [generateCase no_status -table [cases table_no_status.md]] {has no column Status}
} -result {1 1}

test datasheet-4.2 {a spec row missing from the table fails} -body {
    set result [generateCase missing_row -table [cases table_missing_row.md]]
    failure $result "no row for the spec row coef_l2"
} -result {1 1}

test datasheet-4.3 {a table line with a cell too few fails} -body {
    failure [generateCase garbled_table -table [cases table_garbled.md]] {table_garbled.md:4: cannot read the line}
} -result {1 1}

test datasheet-4.4 {a worst figure that is not a number fails} -body {
    failure [generateCase bad_worst -table [cases table_bad_worst.md]] {cannot read the figure "0.99x1" of gain_in}
} -result {1 1}

test datasheet-4.5 {an unknown status fails} -body {
    failure [generateCase bad_status -table [cases table_bad_status.md]] {cannot read the status "passed"}
} -result {1 1}

test datasheet-4.6 {a table row that is not in the specification fails} -body {
    failure [generateCase unknown_row -table [cases table_unknown_row.md]] {the row "output swing" is not in the specification}
} -result {1 1}

test datasheet-4.7 {a limit other than the specification's fails} -body {
    failure [generateCase other_limit -table [cases table_other_limit.md]] {is not that of the spec row gain_in}
} -result {1 1}

test datasheet-4.8 {a stretch row whose status does not say so fails} -body {
    failure [generateCase not_stretch -table [cases table_not_stretch.md]] {whether noise is a stretch row}
} -result {1 1}

# garbled or incomplete values
test datasheet-5.1 {a values file without the value column fails} -body {
    failure [generateCase no_value -values [cases values_no_value.csv]] {has no column value}
} -result {1 1}

test datasheet-5.2 {a value of nan fails} -body {
    failure [generateCase nan -values [cases values_nan.csv]] {cannot read the value "nan"}
} -result {1 1}

test datasheet-5.3 {a value that is not a number fails} -body {
    failure [generateCase bad_value -values [cases values_bad_value.csv]] {cannot read the value "0.25.11"}
} -result {1 1}

test datasheet-5.4 {a values line with a field too few fails} -body {
    failure [generateCase garbled_values -values [cases values_garbled.csv]] {values_garbled.csv:4: cannot read the line}
} -result {1 1}

test datasheet-5.5 {a coefficient missing at one point fails} -body {
    set result [generateCase missing_point -values [cases values_missing_point.csv]]
    failure $result "no value of coef_l2 at ss temp=-40 vdd=3.6"
} -result {1 1}

test datasheet-5.6 {a coefficient given twice at one point fails} -body {
    failure [generateCase twice -values [cases values_twice.csv]] {coef_l2 has a second value at}
} -result {1 1}

test datasheet-5.7 {a point at a corner outside the specification fails} -body {
    failure [generateCase other_corner -values [cases values_other_corner.csv]] {the corner nokit is not in the specification}
} -result {1 1}

test datasheet-5.8 {a point without its temperature fails} -body {
    failure [generateCase bad_point -values [cases values_bad_point.csv]] {cannot read the point "tt vdd=3.0" of coef_l1}
} -result {1 1}

test datasheet-5.9 {a value of a row outside the specification fails} -body {
    failure [generateCase unknown_value_row -values [cases values_unknown_row.csv]] {the row swing is not in the specification}
} -result {1 1}

test datasheet-5.10 {an unreadable line of the limits file fails} -body {
    failure [generateCase garbled_limits -limits [cases limits_garbled.toml]] {limits_garbled.toml:22: cannot read the line}
} -result {1 1}

# plot tool
test datasheet-6.1 {a missing plot tool fails} -body {
    set result [generateCase no_tool -gnuplot [file join $runsDirectory nokit gnuplot]]
    list {*}[failure $result "is not on PATH"] [file exists [file join $runsDirectory no_tool datasheet.md]]
} -result {1 1 0}

test datasheet-6.2 {a plot tool that fails fails the run} -body {
    failure [generateCase tool_fails -gnuplot false] {false failed}
} -result {1 1}

test datasheet-6.3 {a plot tool that writes no picture fails the run} -body {
    failure [generateCase no_picture -gnuplot true] {true wrote no picture}
} -result {1 1}

test datasheet-6.4 {the plot script refuses a call without the limits} -body {
    set folder [runFolder plot_arguments]
    file mkdir $folder
    dict get [child gnuplot -c [file join $root views coefficients.gp] [file join $folder data] \
        [file join $folder picture.png]] status
} -result 2

# layout picture
test datasheet-7.1 {KLayout renders the built summer to a PNG of non-zero size} -body {
    set folder [runFolder layout]
    file mkdir $folder
    set out [file join $folder summer_layout.png]
    set result [child klayout -zz -r $picture -rd gds=$layout -rd out=$out]
    list [dict get $result status] [isPng $out]
} -result {0 1}

test datasheet-7.2 {a missing layout fails} -body {
    set folder [runFolder no_layout]
    file mkdir $folder
    set out [file join $folder summer_layout.png]
    set result [child klayout -zz -r $picture -rd gds=[file join $folder nokit.gds] -rd out=$out]
    list [dict get $result status] [file exists $out]
} -result {1 0}

test datasheet-7.3 {a layout without the summer cell fails} -body {
    set folder [runFolder other_cell]
    file mkdir $folder
    set out [file join $folder summer_layout.png]
    set result [child klayout -zz -r $picture -rd gds=$layout -rd out=$out -rd cell=nokit]
    list [dict get $result status] [file exists $out]
} -result {1 0}

cleanupTests
