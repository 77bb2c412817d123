package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches noise.tcl]
set casesDirectory [file join $here cases noise]
set runsDirectory [file join $root build tests noise]
set extracted [file join $root build extracted summer.spice]

source $benchScript

proc cases {name} {
    file join $::casesDirectory $name
}

# an empty run folder
proc runFolder {name} {
    set folder [file join $::runsDirectory $name]
    file delete -force $folder
    return $folder
}

# run the bench as a child with the signoff variables and the fake simulator's
# variables cleared, then those of environment set
proc bench {environment args} {
    set names [list SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST FAKE_NGSPICE_LOGS FAKE_NGSPICE_STATUS \
        {*}[dict keys $environment]]
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
    }
    dict for {name value} $environment {
        set ::env($name) $value
    }
    try {
        set command [list [info nameofexecutable] $::benchScript {*}$args << "" 2>@1]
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
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
    return [dict create status $status closing [lindex [split $output \n] end] output $output]
}

proc signoffRun {netlist folder {header ""}} {
    if {$header eq ""} {
        set header [cases header.spice]
    }
    dict create SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist
}

# a stand-in for ngspice that prints the log named for its run folder in
# FAKE_NGSPICE_LOGS and exits with FAKE_NGSPICE_STATUS
proc fakeSimulator {} {
    set folder [file join $::runsDirectory bin]
    file mkdir $folder
    set path [file join $folder ngspice]
    set script {#!TCLSH
set name [file tail [pwd]]
if {![dict exists $env(FAKE_NGSPICE_LOGS) $name]} {
    puts "no log for the run folder $name"
    exit 3
}
set channel [open [dict get $env(FAKE_NGSPICE_LOGS) $name]]
puts -nonewline [read $channel]
close $channel
exit [expr {[info exists env(FAKE_NGSPICE_STATUS)] ? $env(FAKE_NGSPICE_STATUS) : 0}]
}
    ::onepoint::writeFile $path [string map [list TCLSH [info nameofexecutable]] $script]
    file attributes $path -permissions 0755
    return $folder
}

proc fakeRun {folder logs args} {
    set names [dict merge [dict create ph2 ph2.txt ph1 ph1.txt tran tran.txt] $logs]
    dict merge [signoffRun [cases summer.spice] $folder] \
        [dict create PATH [fakeSimulator] FAKE_NGSPICE_LOGS [dict map {state name} $names {cases $name}]] $args
}

# figures printed as name = value
proc figures {output} {
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

proc rounded {values {digits 6}} {
    dict map {name value} $values {format %.${digits}g $value}
}

proc caseText {} {
    ::onepoint::readFile [cases summer.spice]
}

proc caseDevices {{text ""}} {
    if {$text eq ""} {
        set text [caseText]
    }
    ::noise::switchDevices [lindex [::noise::transistors $text] 0]
}

# the case text with the line of one transistor replaced
proc replaced {pattern line} {
    set lines [split [caseText] \n]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "no line matches $pattern"
    }
    if {$line eq ""} {
        return [join [lreplace $lines $index $index] \n]
    }
    join [lreplace $lines $index $index $line] \n
}

# an ideal summer of 4, 1 and 2 units of 300 fF with the given Cp in each half, a capacitance
# between sump and sumn, 1 aF on the other plates and 1 fF on the inputs
proc ideal {cpP cpN {between 0}} {
    set network [dict create]
    foreach half {p n} cp [list $cpP $cpN] {
        dict set network [list b1$half t1$half] 1200.0
        dict set network [list b2$half t2$half] 300.0
        dict set network [list b3$half sum$half] 600.0
        dict set network [list 0 sum$half] $cp
        foreach net [list t1$half t2$half b1$half b2$half b3$half] {
            dict set network [list 0 $net] 1e-3
        }
    }
    foreach net {inp inn l1p l1n l2p l2n} {
        dict set network [list 0 $net] 1.0
    }
    if {$between > 0} {
        dict set network {sumn sump} $between
    }
    return $network
}

proc kT {celsius} {
    expr {1.380649e-23 * ($celsius + 273.15)}
}

# made-up figures, clean unless changed
proc values {args} {
    dict merge [dict create vn_in_uv 150.0 vn_network_uv 150.0 vn_hand_uv 144.0 run_to_network 1.0 \
        network_to_hand 1.04 vn_p_uv 110.0 vn_n_uv 108.0 cp_ff 380.0 a_in_table 1.0 reads 50] $args
}

# header
test noise-1.1 {the case header gives its temperature, its seed and the typical capacitor corner} -body {
    set header [::onepoint::readFile [cases header.spice]]
    list [::noise::temperature $header] [::noise::seed $header] [::noise::mimCorner $header]
} -result {27 1 nom}

test noise-1.2 {high and low capacitor corners are read from the included model names} -body {
    lmap corner {high low} {
        ::noise::mimCorner ".include \"/nokit/rescap/res_${corner}__cap_${corner}.spice\"\n"
    }
} -result {high low}

test noise-1.3 {a header without a temperature or with a garbled one fails} -body {
    list [catch {::noise::temperature ".option seed=1\n"} one] $one \
        [catch {::noise::temperature ".temp 2x7\n"} two] $two
} -result {1 {the header sets no temperature} 1 {the header sets no temperature}}

test noise-1.4 {a header without a seed fails} -body {
    ::noise::seed ".option klu\n.temp 27\n"
} -returnCodes error -result {the header sets no seed}

test noise-1.5 {no capacitor corner, two of them or an unknown one fails} -body {
    set typical ".include \"/nokit/rescap/res_typical__cap_typical.spice\"\n"
    set high ".include \"/nokit/rescap/res_high__cap_high.spice\"\n"
    list [catch {::noise::mimCorner ".temp 27\n"} one] $one \
        [catch {::noise::mimCorner "$typical$high"} two] $two \
        [catch {::noise::mimCorner ".include \"/nokit/rescap/res_nokit__cap_nokit.spice\"\n"} three] $three
} -result {1 {the header includes no single capacitor corner} 1 {the header includes no single capacitor corner} 1 {unknown capacitor corner "nokit"}}

test noise-1.6 {a corner named in a comment only is not taken} -body {
    ::noise::mimCorner "* res_high__cap_high.spice\n"
} -returnCodes error -result {the header includes no single capacitor corner}

# switch positions
test noise-2.1 {the case summer gives every position its transistors and leaves the drivers out} -body {
    set devices [caseDevices]
    list [dict size $devices] \
        [lmap key {{s1_in p} {s1_sum n} {rst p} {s2_cm n}} {llength [dict get $devices $key]}] \
        [lsearch -all -inline -regexp [lmap transistor [concat {*}[dict values $devices]] {lindex $transistor 0}] {^x[012]$}]
} -result {22 {2 2 1 1} {}}

test noise-2.2 {the ports come back in order with the transistors' model names} -body {
    lassign [::noise::transistors [caseText]] transistors ports nets
    list $ports [lrange [lindex $transistors 3] 0 5] [dict exists $nets b1p]
} -result {{vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d} {x3 sky130_fd_pr__nfet_g5v0d10v5 nfet inp ph2d_on t1p} 1}

test noise-2.3 {a position without a transistor fails and names it} -body {
    caseDevices [replaced {^X\d+ b3p ph2_on vcm } {}]
} -returnCodes error -result {no transistor for s3_cm p (b3p to vcm in ph2)}

test noise-2.4 {a transistor between nets that no switch joins fails} -body {
    caseDevices [replaced {^X3 } {X3 inp ph2d_on l1p vss sky130_fd_pr__nfet_g5v0d10v5 w=1.85 l=0.5}]
} -returnCodes error -result {x3 joins inp and l1p in ph2d, where the summer has no switch}

test noise-2.5 {an nfet switch with its gate on a pfet phase fails} -body {
    caseDevices [replaced {^X3 } {X3 inp ph2d_off t1p vss sky130_fd_pr__nfet_g5v0d10v5 w=1.85 l=0.5}]
} -returnCodes error -result {x3 joins inp and t1p with its gate on ph2d_off, which drives no nfet switch}

test noise-2.6 {a transistor in the wrong phase fails} -body {
    caseDevices [replaced {^X3 } {X3 inp ph1d_on t1p vss sky130_fd_pr__nfet_g5v0d10v5 w=1.85 l=0.5}]
} -returnCodes error -result {x3 joins inp and t1p in ph1d, where the summer has no switch}

test noise-2.7 {a garbled transistor line fails with its line number} -body {
    ::noise::transistors [replaced {^X3 } {X3 inp ph2d_on t1p vss sky130_fd_pr__nfet_g5v0d10v5 w=abc l=0.5}]
} -returnCodes error -match glob -result {line 6 "X3 inp ph2d_on t1p vss *": *}

# the held phases
test noise-3.1 {the ph2 state holds ph2 and ph2d high, reads the ph2 transistors and probes sump - sumn} -body {
    set text [::noise::stateText ph2 [caseDevices] 50.00 {sump sumn}]
    set lets [regexp -all -inline -line {^let g_\S+} $text]
    list [regexp -all -inline -line {^\.param level_.*$} $text] [llength $lets] [lindex $lets 0] \
        [regexp -inline -line {^let g_x3 = .*$} $text] \
        [lrange [split [lindex [regexp -inline {option sparse\n.*} $text] 0] \n] 0 1]
} -result {{{.param level_ph1=0} {.param level_ph1d=0} {.param level_ph2=1} {.param level_ph2d=1}} 20 {let g_x3} {{let g_x3 = @m.xdut.x3.msky130_fd_pr__nfet_g5v0d10v5[gds]}} {{option sparse} {noise v(sump, sumn) vinp dec 1 10000 100000}}}

test noise-3.2 {the ph1 state reads the ph1 transistors and probes the inner b1p - b1n} -body {
    set text [::noise::stateText ph1 [caseDevices] 50.00 {sump sumn}]
    list [llength [regexp -all -inline -line {^print g_\S+$} $text]] \
        [regexp -inline -line {^noise .*$} $text] \
        [expr {[::noise::stateFigures ph1 [caseDevices]] eq [lmap line [regexp -all -inline -line {^print g_\S+$} $text] {lindex $line 1}]}]
} -result {16 {{noise v(xdut.b1p, xdut.b1n) vinp dec 1 10000 100000}} 1}

test noise-3.3 {the kit's reading is a number or nan, and anything else fails} -body {
    set results {}
    foreach log {"kit_density = 9.5e-09\n" "kit_density = nan\n" "no reading\n" \
        "kit_density = 1e-9\nkit_density = 2e-9\n" "kit_density = 9.5e@09\n"} {
        catch {::noise::kitDensity $log} result
        lappend results $result
    }
    set results
} -result {9.5e-09 nan {ngspice printed kit_density 0 times} {ngspice printed kit_density 2 times} {ngspice printed kit_density = "9.5e@09", not a number}}

test noise-3.4 {a position's conductance is the sum of its transistors'} -body {
    set devices [dict create {rst p} {{x31} {x41}} {rst n} {{x32}}]
    rounded [::noise::conductances $devices {g_x31 1e-4 g_x41 2.5e-4 g_x32 3e-4}]
} -result {{rst p} 0.00035 {rst n} 0.0003}

test noise-3.5 {the kit's reading is set against 4kT/g of the probed switch, nan shown as read} -body {
    set conductances [dict create {rst p} 1e-3 {rst n} 5e-4]
    set expected [format %.4g [expr {sqrt(4.0 * [kT 27] * 3000.0)}]]
    set half [format %g [expr {$expected / 2.0}]]
    list [string equal [::noise::trapLine ph2 $half $conductances 27] \
        "noise: kit .noise in ph2 reads $half V/rtHz at sump - sumn, and 4kT/g of rst gives $expected V/rtHz (power ratio 0.25)"] \
        [string equal [::noise::trapLine ph2 nan $conductances 27] \
        "noise: kit .noise in ph2 reads nan V/rtHz at sump - sumn, and 4kT/g of rst gives $expected V/rtHz (power ratio nan)"]
} -result {1 1}

# reduced network
test noise-4.1 {a bottom plate carries its wiring and the terminals of its switches, and the island its table} -body {
    set path [file join $root sizing devices.tcl]
    set devices [::sizing::readDevices $path]
    lassign [::cap_table::build [cases summer.spice] [file join $root sizing params.tcl] $path] capacitors
    set network [::noise::network $capacitors [lindex [::noise::transistors [caseText]] 0] $devices]
    set condition $::cap_table::condition
    set terminals [expr {30.0 + 1.85 * [dict get $devices nfet,$condition,cterm_ff_um]
        + 5.55 * [dict get $devices pfet,$condition,cterm_ff_um] + 4.2 * [dict get $devices nfet,$condition,cterm_ff_um]}]
    set plate [expr {4 * [::sizing::mimCap $devices nom 12.1 12.1]}]
    list [format %.4f [expr {[dict get $network {0 b1p}] - $terminals}]] \
        [format %.4f [expr {[dict get $network {b1p t1p}] - $plate}]] \
        [dict exists $network {sumn sump}] [lsearch -all -inline [dict keys $network] *vss*]
} -result {0.0000 0.0000 1 {}}

test noise-4.2 {each resistor follows a gaussian source of 2kTR over the step, and vcm is node 0} -body {
    set network [dict create {0 sump} 300.0]
    set resistances [dict create]
    foreach position [::noise::positions] {
        dict set resistances [lrange $position 0 1] 2000.0
    }
    set text [::noise::islandText $network $resistances 27 0.1 trrandom]
    set one [format %.6g [expr {sqrt(2.0 * [kT 27] * 1000.0 / 1e-10)}]]
    set two [format %.6g [expr {sqrt(2.0 * [kT 27] * 2000.0 / 1e-10)}]]
    list [string equal [lindex [regexp -inline -line {^vn_inp .*$} $text] 0] "vn_inp 0 inp_source dc 0 trrandom(2 0.1n 0 $one 0)"] \
        [string equal [regexp -all -inline -line {^\S+_rst_p .*$} $text] \
            [list "vn_rst_p sump rst_p dc 0 trrandom(2 0.1n 0 $two 0)" "s_rst_p rst_p 0 ph2 0 sw_rst_p"]] \
        [regexp -inline -line {^\.model sw_rst_p .*$} $text] [format %.3e $one]
} -result {1 1 {{.model sw_rst_p sw vt=0.5 vh=0 ron=2000 roff=1e12}} 2.879e-04}

test noise-4.3 {trnoise takes the same rms value and step} -body {
    set one [format %.6g [expr {sqrt(2.0 * [kT 27] * 1000.0 / 1e-10)}]]
    string equal [::noise::sourceText vn_inp 0 inp_source 1000.0 27 0.1 trnoise] \
        "vn_inp 0 inp_source dc 0 trnoise($one 0.1n 0 0)"
} -result 1

test noise-4.4 {the drive holds the seed, the generator's edges and the read 10 ns after ph1 falls} -body {
    set edges [::phasegen::edges [::phasegen::settings {-width1 40 -width2 40 -period 140}]]
    split [::noise::driveText $edges 7 50 0.1] \n
} -result {{.option seed=7} {vph1 ph1 0 pulse(0 1 0n 0.1n 0.1n 39.9n 140n)} {vph1d ph1d 0 pulse(0 1 0n 0.1n 0.1n 64.9n 140n)} {vph2 ph2 0 pulse(0 1 75n 0.1n 0.1n 39.9n 140n)} {vph2d ph2d 0 pulse(0 1 75n 0.1n 0.1n 54.9n 140n)} {x1 ph1 ph1d ph2 ph2d island} {.param grid=1n} {.param stop=7140n} {.param step=0.1n} {.csparam period=140n} {.csparam read=50n} {.csparam grid=1n} {}}

# settled network
test noise-5.1 {the short and the generator's timing pass through the same states, the read in the second} -body {
    list [::noise::sequence [::phasegen::edges [::phasegen::settings {-width1 40 -width2 40 -period 140}]]] \
        [::noise::sequence [::phasegen::edges [::phasegen::settings {}]]]
} -result [lrepeat 2 {{{ph1 ph1d} ph1d {} {ph2 ph2d} ph2d {}} 1}]

test noise-5.2 {a read after ph1d has fallen falls in the state with every switch open} -body {
    ::noise::sequence [::phasegen::edges [::phasegen::settings {-delay1 5}]]
} -result {{{ph1 ph1d} ph1d {} {ph2 ph2d} ph2d {}} 2}

test noise-5.3 {the ideal summer holds kT/Cp in each half and 2kT/Cp in the sum, 191 uV at 300 fF and 125 C} -body {
    set settled [::noise::equilibrium [ideal 300.0 300.0] [::phasegen::edges [::phasegen::settings {}]] 125]
    set hand [expr {[kT 125] / 300e-15}]
    list [format %.1f [expr {1e6 * sqrt([dict get $settled variance])}]] \
        [format %.5f [expr {[dict get $settled variance_p] / $hand}]] \
        [format %.5f [expr {[dict get $settled variance] / (2.0 * $hand)}]]
} -result {191.4 1.00000 1.00000}

test noise-5.4 {unequal halves keep their own kT/Cp, in both orders} -body {
    set edges [::phasegen::edges [::phasegen::settings {}]]
    lmap pair {{300.0 600.0} {600.0 300.0}} {
        set settled [::noise::equilibrium [ideal {*}$pair] $edges 27]
        lmap half {p n} cp $pair {
            format %.5f [expr {[dict get $settled variance_$half] * $cp * 1e-15 / [kT 27]}]
        }
    }
} -result {{1.00000 1.00000} {1.00000 1.00000}}

test noise-5.5 {a capacitance between the halves counts twice in the sum} -body {
    set settled [::noise::equilibrium [ideal 300.0 300.0 20.0] [::phasegen::edges [::phasegen::settings {}]] 27]
    format %.5f [expr {[dict get $settled variance] * 340e-15 / (2.0 * [kT 27])}]
} -result 1.00000

test noise-5.6 {a network without capacitance on a node fails} -body {
    ::noise::equilibrium [dict remove [ideal 300.0 300.0] {0 l1n}] [::phasegen::edges [::phasegen::settings {}]] 27
} -returnCodes error -result {the network has no capacitance on l1n}

test noise-5.7 {a bottom plate on nothing but its own capacitor leaves the matrix singular} -body {
    set network [ideal 300.0 300.0]
    dict set network {0 t1p} 0.0
    dict set network {0 b1p} 0.0
    ::noise::equilibrium $network [::phasegen::edges [::phasegen::settings {}]] 27
} -returnCodes error -result {the capacitance matrix is singular}

test noise-5.8 {the inverse of a 2 by 2 matrix} -body {
    lmap row [::noise::inverse {{4.0 1.0} {2.0 3.0}}] {lmap x $row {format %.2f $x}}
} -result {{0.30 -0.10} {-0.20 0.40}}

test noise-5.9 {a top plate's capacitance to ground holds its own ph2 sample, so it lowers the noise of the sum by nothing} -body {
    set network [ideal 300.0 300.0]
    dict set network {0 t1p} 64.0
    dict set network {0 t1n} 64.0
    set settled [::noise::equilibrium $network [::phasegen::edges [::phasegen::settings {}]] 27]
    format %.5f [expr {[dict get $settled variance] * 300e-15 / (2.0 * [kT 27])}]
} -result 1.00000

# statistics and faults
test noise-6.1 {the variance is taken about the mean of the reads, each half about zero} -body {
    rounded [::noise::statistics {reads_count 50.0 total 5e-4 squares 2.5e-6 squares_p 1.5e-6 squares_n 1e-6} 50]
} -result {count 50 mean 1e-05 variance 5.09184e-08 variance_p 3e-08 variance_n 2e-08}

test noise-6.2 {a read count other than the cycles fails} -body {
    ::noise::statistics {reads_count 49.0 total 0 squares 2.5e-6 squares_p 1.5e-6 squares_n 1e-6} 50
} -returnCodes error -result {the run read 49 cycles, not 50}

test noise-6.3 {reads without variance fail} -body {
    ::noise::statistics {reads_count 50.0 total 0 squares 0 squares_p 0 squares_n 0} 50
} -returnCodes error -result {the reads have no variance}

test noise-6.4 {the range of the run against the settled network narrows with the reads} -body {
    lmap count {50 1000} {lmap x [::noise::runRange $count] {format %.4f $x}}
} -result {{0.7128 1.3179} {0.9336 1.0679}}

test noise-6.5 {figures just inside both ranges pass} -body {
    lassign [::noise::runRange 50] low high
    list [::noise::faults [values run_to_network [expr {$low + 1e-4}] network_to_hand 0.8001]] \
        [::noise::faults [values run_to_network [expr {$high - 1e-4}] network_to_hand 1.2499]]
} -result {{} {}}

test noise-6.6 {a run just outside its range fails on either side} -body {
    lassign [::noise::runRange 50] low high
    list [::noise::faults [values run_to_network [format %.4f [expr {$low - 1e-4}]]]] \
        [::noise::faults [values run_to_network [format %.4f [expr {$high + 1e-4}]]]]
} -result {{{the run reads 0.7127 times the settled network, outside 0.713 to 1.318 for 50 reads}} {{the run reads 1.3180 times the settled network, outside 0.713 to 1.318 for 50 reads}}}

test noise-6.7 {a settled network just outside the hand range fails on either side} -body {
    list [::noise::faults [values network_to_hand 0.7999]] [::noise::faults [values network_to_hand 1.2501]]
} -result {{{the settled network reads 0.7999 times the hand 2kT/Cp, outside 0.80 to 1.25}} {{the settled network reads 1.2501 times the hand 2kT/Cp, outside 0.80 to 1.25}}}

test noise-6.8 {both faults are named in the same order whatever the order of the figures} -body {
    set forward [values run_to_network 2.0 network_to_hand 0.5]
    set backward [dict merge [dict create network_to_hand 0.5 run_to_network 2.0] [dict remove $forward run_to_network network_to_hand]]
    expr {[::noise::faults $forward] eq [::noise::faults $backward] && [llength [::noise::faults $forward]] == 2}
} -result 1

test noise-6.9 {garbled ratios are faults, not passes} -body {
    ::noise::faults [values run_to_network nan network_to_hand abc]
} -result {{the run reads nan times the settled network, outside 0.713 to 1.318 for 50 reads} {the settled network reads abc times the hand 2kT/Cp, outside 0.80 to 1.25}}

test noise-6.10 {the hand figure is 2kT/Cp over a_in, with Cp what the island holds beyond Cf1, Cf2 and Cf3} -body {
    set capacitors {}
    foreach half {p n} {
        lappend capacitors [list t1$half b1$half 1200.0 {1 2} mim ""] [list t2$half b2$half 300.0 {1 2} mim ""] \
            [list sum$half b3$half 600.0 {1 2} mim ""] [list sum$half vss 250.0 {1 2} mim ""] \
            [list sum$half vss 50.0 {1 2} quantizer ""]
    }
    set hand [::noise::hand $capacitors {} 27]
    list [rounded [dict remove $hand vn_uv]] \
        [format %.4f [expr {[dict get $hand vn_uv] / (1e6 * sqrt(2.0 * [kT 27] / 300e-15))}]]
} -result {{cp_ff 300 a_in 1} 1.0000}

test noise-6.11 {the figures refer the run and the settled network to the input through a_in} -body {
    set stats [dict create count 50 variance 4e-8 variance_p 2.25e-8 variance_n 1.96e-8]
    set settled [dict create variance 1e-8]
    rounded [::noise::figures $stats $settled 0.5 {cp_ff 300.0 vn_uv 100.0}] 5
} -result {vn_in_uv 400 vn_network_uv 200 vn_hand_uv 100 run_to_network 2 network_to_hand 2 vn_p_uv 150 vn_n_uv 140 cp_ff 300 a_in_table 0.5 reads 50}

# settings
test noise-7.1 {fewer than 50 cycles fail before any simulation, and 50 pass} -body {
    set folder [runFolder cycles]
    set run [bench {} -netlist [cases summer.spice] -dir $folder -cycles 49]
    list [dict get $run status] [dict get $run closing] [file exists $folder] \
        [dict get [::noise::settingsOf [dict merge $::noise::defaults {-cycles 50}]] cycles]
} -result {2 {noise: FAIL cannot run: -cycles takes a whole number of at least 50, not "49"} 0 50}

test noise-7.2 {a zero step, a negative scale, another source or timing fail} -body {
    lmap change {{-step 0} {-scale -1} {-source white} {-timing long} {-cycles 5x}} {
        catch {::noise::settingsOf [dict merge $::noise::defaults $change]} message
        set message
    }
} -result {{-step takes a positive number, not "0"} {-scale takes a positive number, not "-1"} {-source takes trrandom or trnoise, not "white"} {-timing takes short or full, not "long"} {-cycles takes a whole number of at least 50, not "5x"}}

# runs on the fake simulator
test noise-8.1 {complete logs pass, with the kit's nan shown and the report written} -body {
    set folder [runFolder complete]
    set run [bench [fakeRun $folder {}]]
    set values [figures [dict get $run output]]
    list [dict get $run status] [dict get $run closing] [dict keys $values] \
        [format %.2f [expr {[dict get $values vn_in_uv] * [dict get $values a_in_table]}]] \
        [llength [regexp -all -inline -line {^noise: kit .*power ratio nan\)$} [dict get $run output]]] \
        [string match "[dict get $run output]\n\n*" [::onepoint::readFile [file join $folder noise report.txt]]]
} -result {0 {noise: PASS} {vn_in_uv vn_network_uv vn_hand_uv run_to_network network_to_hand vn_p_uv vn_n_uv cp_ff a_in_table reads} 183.50 1 1}

test noise-8.2 {a garbled conductance fails without a verdict} -body {
    set run [bench [fakeRun [runFolder garbled] {ph1 garbled_ph1.txt}]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {noise: FAIL cannot run: ngspice printed g_x21 = "2.99@1193e-0 4", not a positive number}}

test noise-8.3 {a transient log without its sums fails without a verdict} -body {
    set run [bench [fakeRun [runFolder truncated] {tran truncated_tran.txt}]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {noise: FAIL cannot run: ngspice printed no squares}}

test noise-8.4 {a simulator that exits non-zero fails although its logs are complete} -body {
    set run [bench [fakeRun [runFolder crashed] {} FAKE_NGSPICE_STATUS 139]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {noise: FAIL cannot run: ngspice failed in */crashed/noise/ph2: child process exited abnormally}}

test noise-8.5 {a run with twice the settled variance fails} -body {
    set run [bench [fakeRun [runFolder doubled] {tran doubled_tran.txt}]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {1 {noise: FAIL the run reads 1.4* times the settled network, outside 0.713 to 1.318 for 50 reads}}

test noise-8.6 {no simulator on PATH fails} -body {
    set environment [fakeRun [runFolder no_simulator] {}]
    dict set environment PATH [file join $::runsDirectory nokit]
    set run [bench $environment]
    list [dict get $run status] [dict get $run closing]
} -result {2 {noise: FAIL cannot run: ngspice is not on PATH}}

test noise-8.7 {under signoff a header that names no file fails} -body {
    set run [bench [signoffRun [cases summer.spice] [runFolder no_header] [cases absent.spice]]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {noise: FAIL cannot run: SIGNOFF_HEADER names no file}}

test noise-8.8 {under signoff a netlist that names no file fails} -body {
    set run [bench [signoffRun [cases absent.spice] [runFolder no_netlist]]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {noise: FAIL cannot run: SIGNOFF_NETLIST names no file}}

test noise-8.9 {under signoff a header without a seed fails before any simulation} -body {
    set folder [runFolder no_seed]
    file mkdir $folder
    set header [file join $folder header.spice]
    ::onepoint::writeFile $header [string map {".option seed=1 klu" ".option klu"} [::onepoint::readFile [cases header.spice]]]
    set run [bench [fakeRun $folder {} SIGNOFF_HEADER $header]]
    list [dict get $run status] [dict get $run closing] [file exists [file join $folder noise ph2]]
} -result {2 {noise: FAIL cannot run: the header sets no seed} 0}

test noise-8.10 {an unknown corner fails} -body {
    set run [bench {} -netlist [cases summer.spice] -dir [runFolder nokit] -corner nokit]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {noise: FAIL cannot run: unknown corner "nokit", *}}

test noise-8.11 {a netlist whose b1p exists only in pieces has no node to probe and fails before any simulation} -body {
    set folder [runFolder pieces]
    file mkdir $folder
    set netlist [file join $folder summer.spice]
    ::onepoint::writeFile $netlist [regsub -all {\mb1p\M} [caseText] b1p__a1]
    set run [bench [fakeRun $folder {} SIGNOFF_NETLIST $netlist]]
    list [dict get $run status] [dict get $run closing] [file exists [file join $folder noise ph1]]
} -result {2 {noise: FAIL cannot run: the netlist has no node b1p to probe} 0}

# extracted summer
test noise-9.1 {the extracted summer at tt runs within its ranges, with the kit reading low in both phases} -body {
    set folder [runFolder extracted]
    set run [bench {} -netlist $::extracted -corner tt -dir $folder]
    set values [figures [dict get $run output]]
    set ratios [regexp -all -inline -line {power ratio (\S+)\)$} [dict get $run output]]
    list [dict get $run status] [dict get $run closing] [dict get $values reads] \
        [expr {[dict get $values vn_in_uv] > 100.0 ? "over the stretch limit" : [dict get $values vn_in_uv]}] \
        [lmap {line ratio} $ratios {expr {$ratio < 0.95 ? "low" : $ratio}}]
} -result {0 {noise: PASS} 50 {over the stretch limit} {low low}}

cleanupTests
