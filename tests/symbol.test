package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches symbol.tcl]
set casesDirectory [file join $here cases symbol]
set runsDirectory [file join $root build tests symbol]
set symbolFile [file join $root views summer.sym]
set ports {vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d}
file mkdir $runsDirectory

source $benchScript
source [file join $root benches coef.tcl]

proc cases {name} {
    file join $::casesDirectory $name
}

proc caseText {name} {
    ::onepoint::readFile [cases $name]
}

# an empty run folder
proc runFolder {name} {
    set folder [file join $::runsDirectory $name]
    file delete -force $folder
    return $folder
}

# the value of one attribute in an xschem property string
proc attribute {text name} {
    if {[regexp "(?:^|\\s)$name=\"((?:\[^\"\\\\\]|\\\\.)*)\"" $text -> value]} {
        return $value
    }
    if {[regexp "(?:^|\\s)$name=(\\S+)" $text -> value]} {
        return $value
    }
    return ""
}

# the property string of the instance of the testbench with the given name
proc instanceProperties {name} {
    set text [::onepoint::readFile $::schematic]
    if {![regexp -line "^C \\{\[^\}\]+\\} \\S+ \\S+ \\S+ \\S+ \\{(.*name=$name\\M.*)\\}\$" $text -> properties]} {
        error "the testbench has no instance $name"
    }
    return $properties
}

set schematic $::symbol::schematic

# pwl points with levels of the form {vdd / 2 + x} as time and offset from vcm
proc offsets {value} {
    if {![regexp {^pwl\((.*)\)$} $value -> inside]} {
        error "\"$value\" is not a pwl source"
    }
    set points {}
    foreach {-> time sign level} [regexp -all -inline {(\S+) \\\{vdd / 2 ([-+]) ([0-9.]+)\\\}} $inside] {
        lappend points $time [expr {$sign eq "-" ? -$level : $level}]
    }
    return $points
}

# made-up readings of the two periods
proc readings {args} {
    dict merge [dict create sum_1 0.5000775 read_1 581.6966 sum_2 -0.499829 read_2 981.6967] $args
}

# run the bench as a child, with a fake ngspice ahead on PATH when a log is given
proc bench {log args} {
    set names {PATH FAKE_NGSPICE_LOG FAKE_NGSPICE_STATUS}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    try {
        unset -nocomplain ::env(FAKE_NGSPICE_LOG) ::env(FAKE_NGSPICE_STATUS)
        if {$log ne ""} {
            set ::env(PATH) "[fakeSimulator]:$::env(PATH)"
            set ::env(FAKE_NGSPICE_LOG) [lindex $log 0]
            if {[llength $log] > 1} {
                set ::env(FAKE_NGSPICE_STATUS) [lindex $log 1]
            }
        }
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

# a stand-in for ngspice that prints FAKE_NGSPICE_LOG and exits with FAKE_NGSPICE_STATUS
proc fakeSimulator {} {
    set folder [file join $::runsDirectory bin]
    file mkdir $folder
    set path [file join $folder ngspice]
    set script {#!TCLSH
set channel [open $env(FAKE_NGSPICE_LOG)]
puts -nonewline [read $channel]
close $channel
exit [expr {[info exists env(FAKE_NGSPICE_STATUS)] ? $env(FAKE_NGSPICE_STATUS) : 0}]
}
    ::onepoint::writeFile $path [string map [list TCLSH [info nameofexecutable]] $script]
    file attributes $path -permissions 0755
    return $folder
}

# symbol and testbench
test symbol-1.1 {the symbol has the fifteen ports in the order of the subcircuit, each with its direction} -body {
    lmap {-> name direction} [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=(\S+)\}$} [::onepoint::readFile $::symbolFile]] {
        list $name $direction
    }
} -result {{vdd inout} {vss inout} {vcm in} {inp in} {inn in} {l1p in} {l1n in} {l2p in} {l2n in} {sump out} {sumn out} {ph1 in} {ph2 in} {ph1d in} {ph2d in}}

test symbol-1.2 {the symbol is a primitive netlisted by its format as a call of summer} -body {
    regexp {\nK \{(.*?)\n\}} [::onepoint::readFile $::symbolFile] -> properties
    list [attribute $properties type] [attribute $properties format] [attribute $properties template]
} -result {primitive {@name @pinlist summer} name=x1}

test symbol-1.3 {inputs sit on the left, the sum on the right, vdd and vcm on top and vss and the phases below} -body {
    set sides {}
    foreach {-> x1 y1 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) } [::onepoint::readFile $::symbolFile]] {
        set x [expr {$x1 + 2.5}]
        set y [expr {$y1 + 2.5}]
        dict lappend sides [expr {$x < -140 ? "left" : $x > 140 ? "right" : $y < -130 ? "top" : $y > 130 ? "bottom" : "inside"}] $name
    }
    set sides
} -result {top {vdd vcm} bottom {vss ph1 ph2 ph1d ph2d} left {inp inn l1p l1n l2p l2n} right {sump sumn}}

test symbol-1.4 {the testbench names no absolute path and includes its files by their names in the run folder} -body {
    set text [::onepoint::readFile $::schematic]
    list [regexp -all -inline {[\s\{"]/\w\S*} $text] [regexp -all -inline -line {^\.include .*$} $text]
} -result {{} {{.include models.spice} {.include summer.spice} {.include phasegen.spice}}}

test symbol-1.5 {vinp and vinn step at the coef bench's times between its first two input levels around vcm} -body {
    set timing [::coef::timing 1]
    set coef [lrange [::coef::pwl [list $::coef::drive [expr {-$::coef::drive}] 0.0] 1 $timing 0.5] 0 5]
    set negated [concat {*}[lmap {time level} $coef {list $time [expr {-$level}]}]]
    list [expr {[offsets [attribute [instanceProperties vinp] value]] eq $coef}] \
        [expr {[offsets [attribute [instanceProperties vinn] value]] eq $negated}] $coef
} -result {1 1 {0 0.25 599.5n 0.25 600.5n -0.25}}

test symbol-1.6 {the testbench loads the inputs with 1k and the sum with 50 fF as the coef deck does} -body {
    set values [lmap name {rinp rinn rl1p rl1n rl2p rl2n cqp cqn} {attribute [instanceProperties $name] value}]
    set cq [dict get [::onepoint::params [file join $::root sizing params.tcl] cq_ff] cq_ff]
    list $values [expr {[lindex $values end] eq "[format %g $cq]f"}]
} -result {{1k 1k 1k 1k 1k 1k 50f 50f} 1}

# xschem netlist
test symbol-2.1 {xschem netlists one call of summer on the ports in order, with the loads and the generator} -body {
    set text [::onepoint::readFile [::symbol::netlist [runFolder netlist]]]
    set lines [regexp -all -inline -line {^[xrcv]\S* .*$} $text]
    list [::symbol::checkNetlist $text $::ports] [lsort $lines]
} -result {xdut {{cqn sumn vss 50f m=1} {cqp sump vss 50f m=1} {rinn inn inn_src 1k m=1} {rinp inp inp_src 1k m=1} {rl1n l1n vcm 1k m=1} {rl1p l1p vcm 1k m=1} {rl2n l2n vcm 1k m=1} {rl2p l2p vcm 1k m=1} {vinn inn_src 0 pwl(0 {vdd / 2 - 0.25} 599.5n {vdd / 2 - 0.25} 600.5n {vdd / 2 + 0.25})} {vinp inp_src 0 pwl(0 {vdd / 2 + 0.25} 599.5n {vdd / 2 + 0.25} 600.5n {vdd / 2 - 0.25})} {vvcm vcm 0 dc {vdd / 2}} {vvdd vdd 0 dc {vdd}} {vvss vss 0 dc 0} {xdut vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d summer} {xgen ph1 ph2 ph1d ph2d phasegen}}}

test symbol-2.2 {with HOME a fresh empty folder xschem still writes the netlist and leaves that folder empty} -body {
    set saved $::env(HOME)
    set home [runFolder empty_home]
    file mkdir $home
    set ::env(HOME) $home
    try {
        set netlist [::symbol::netlist [runFolder fresh_home]]
    } finally {
        set ::env(HOME) $saved
    }
    set left [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $home * .*] {^\.\.?$}]
    list [file isfile $netlist] $left
} -result {1 {}}

test symbol-2.3 {a netlist run that fails removes the netlist of the run before} -body {
    set folder [runFolder stale]
    ::symbol::netlist $folder
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::runsDirectory nokit]
    try {
        catch {::symbol::netlist $folder} message
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $message [file exists [file join $folder summer_tb.spice]]
} -match glob -result {{no xschemrc at */nokit/sky130A/libs.tech/xschem/xschemrc} 0}

test symbol-2.4 {no xschem on PATH fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::runsDirectory nokit]
    array unset ::auto_execs
    try {
        ::symbol::netlist [runFolder no_xschem]
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
} -returnCodes error -result {xschem is not on PATH}

test symbol-2.5 {a schematic whose phases nothing drives makes xschem fail with its errors} -body {
    set saved $::symbol::schematic
    set ::symbol::schematic [cases undriven.sch]
    try {
        ::symbol::netlist [runFolder undriven]
    } finally {
        set ::symbol::schematic $saved
    }
} -returnCodes error -match glob -result {xschem failed: child process exited abnormally, Error: undriven node: ph*}

# netlist checks
test symbol-3.1 {the testbench netlist with one call of summer on its ports passes} -body {
    ::symbol::checkNetlist [caseText tb.spice] [::symbol::ports [caseText summer.spice]]
} -result xdut

test symbol-3.2 {a netlist with no instance of summer fails} -body {
    ::symbol::checkNetlist [caseText no_summer.spice] $::ports
} -returnCodes error -result {the testbench netlist has no instance of summer}

test symbol-3.3 {a netlist in which xschem found no symbol for the summer fails on that line} -body {
    ::symbol::checkNetlist [caseText missing.spice] $::ports
} -returnCodes error -result {xschem found no symbol: *  xdut -  summer  IS MISSING !!!!}

test symbol-3.4 {a call with sump and sumn swapped fails and shows both orders} -body {
    ::symbol::checkNetlist [caseText swapped.spice] $::ports
} -returnCodes error -result {xdut connects "vdd vss vcm inp inn l1p l1n l2p l2n sumn sump ph1 ph2 ph1d ph2d", not the ports of summer "vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d"}

test symbol-3.5 {a call continued on a + line is read whole} -body {
    ::symbol::checkNetlist [caseText continued.spice] $::ports
} -result xdut

test symbol-3.6 {two calls of summer fail} -body {
    ::symbol::checkNetlist [caseText two.spice] $::ports
} -returnCodes error -result {the testbench netlist has 2 instances of summer, not one}

test symbol-3.7 {a netlist without .subckt summer gives no ports} -body {
    ::symbol::ports [caseText no_subckt.spice]
} -returnCodes error -result {the netlist has no .subckt summer}

test symbol-3.8 {the ports of the extracted summer are the ports of the symbol} -body {
    ::symbol::ports [::onepoint::readFile $::symbol::extracted]
} -result $::ports

# reference
test symbol-4.1 {a_in comes from a coef report that passed} -body {
    ::symbol::reference [cases coef.txt]
} -result 0.9999069

test symbol-4.2 {a missing coef report fails} -body {
    ::symbol::reference [cases absent.txt]
} -returnCodes error -match glob -result {no coef report */absent.txt}

test symbol-4.3 {a garbled a_in fails} -body {
    ::symbol::reference [cases coef_garbled.txt]
} -returnCodes error -match glob -result {*coef_garbled.txt gives a_in = "0.99990@69", not a number}

test symbol-4.4 {a report without a_in fails} -body {
    ::symbol::reference [cases coef_no_gain.txt]
} -returnCodes error -match glob -result {*coef_no_gain.txt gives no a_in}

test symbol-4.5 {the report of a coef run that failed is no reference} -body {
    ::symbol::reference [cases coef_failed.txt]
} -returnCodes error -match glob -result {*coef_failed.txt does not end in "coef: PASS"}

test symbol-4.6 {an a_in of zero fails} -body {
    ::symbol::reference [cases coef_zero.txt]
} -returnCodes error -match glob -result {*coef_zero.txt gives a_in = "0", not a positive number}

# comparison
test symbol-5.1 {0.0999 % above and below the reference passes} -body {
    set reference 0.9999069
    list [::symbol::compare [expr {$reference * 1.000999}] $reference] \
        [::symbol::compare [expr {$reference * 0.999001}] $reference]
} -result {{} {}}

test symbol-5.2 {0.1001 % above the reference fails} -body {
    ::symbol::compare [expr {0.9999069 * 1.001001}] 0.9999069
} -result {{a_in 1.000908 is 0.1001 % above the coef bench's 0.9999069, beyond 0.1 %}}

test symbol-5.3 {0.1001 % below the reference fails} -body {
    ::symbol::compare [expr {0.9999069 * 0.998999}] 0.9999069
} -result {{a_in 0.998906 is 0.1001 % below the coef bench's 0.9999069, beyond 0.1 %}}

test symbol-5.4 {the difference is taken over the reference, so swapping the two figures moves it} -body {
    list [format %.6f [::symbol::difference 1.002 1.0]] [format %.6f [::symbol::difference 1.0 1.002]]
} -result {0.002000 -0.001996}

test symbol-5.5 {the report gives both figures and the difference, and passes within the limit} -body {
    ::symbol::report 0.9999065 0.9999069 {}
} -result "a_in = 0.9999065\na_in_coef = 0.9999069\ndifference_pct = -0.00004\nsymbol: PASS"

test symbol-5.6 {a read fault fails the report although a_in agrees} -body {
    lindex [split [::symbol::report 0.9999065 0.9999069 {{read of period 2 at 970.0 ns, outside 170 to 195 ns of its period}}] \n] end
} -result {symbol: FAIL read of period 2 at 970.0 ns, outside 170 to 195 ns of its period}

# readings
test symbol-6.1 {a_in is the difference of the two readings over 1.0 V} -body {
    format %.7f [::symbol::gain [::symbol::readings [caseText run.txt]]]
} -result 0.9999065

test symbol-6.2 {readings in the other order give a negative a_in, which fails} -body {
    set value [::symbol::gain [readings sum_1 -0.499829 sum_2 0.5000775]]
    list [format %.7f $value] [lindex [split [::symbol::report $value 0.9999069 {}] \n] end]
} -result {-0.9999065 {symbol: FAIL a_in -0.9999065 is 200.0000 % below the coef bench's 0.9999069, beyond 0.1 %}}

test symbol-6.3 {a log without the second reading fails} -body {
    ::symbol::readings [caseText no_reading.txt]
} -returnCodes error -result {ngspice printed no sum_2}

test symbol-6.4 {a garbled reading fails} -body {
    ::symbol::readings [caseText garbled.txt]
} -returnCodes error -result {ngspice printed sum_2 = "-4.99@829e-01", not a number}

test symbol-6.5 {reads inside their periods' windows give no fault} -body {
    ::symbol::faults [readings read_1 570.01 read_2 994.99]
} -result {}

test symbol-6.6 {a read on the fall of ph1, on the fall of ph1d or in the wrong period is a fault} -body {
    list [::symbol::faults [readings read_1 570.0]] [::symbol::faults [readings read_2 995.0]] \
        [::symbol::faults [readings read_1 981.7]]
} -result {{{read of period 1 at 570.0 ns, outside 170 to 195 ns of its period}} {{read of period 2 at 995.0 ns, outside 170 to 195 ns of its period}} {{read of period 1 at 981.7 ns, outside 170 to 195 ns of its period}}}

# the bench as a command, ngspice replaced
test symbol-7.1 {a missing reference fails before xschem runs} -body {
    set folder [runFolder no_reference]
    set run [bench "" -dir $folder -reference [cases absent.txt]]
    list [dict get $run status] [dict get $run closing] [file exists $folder]
} -match glob -result {2 {symbol: FAIL cannot run: no coef report */absent.txt} 0}

test symbol-7.2 {a garbled reference fails} -body {
    set run [bench "" -dir [runFolder garbled_reference] -reference [cases coef_garbled.txt]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {symbol: FAIL cannot run: *coef_garbled.txt gives a_in = "0.99990@69", not a number}}

test symbol-7.3 {a log with no reading fails} -body {
    set run [bench [cases no_reading.txt] -dir [runFolder no_reading] -reference [cases coef.txt]]
    list [dict get $run status] [dict get $run closing]
} -result {2 {symbol: FAIL cannot run: ngspice printed no sum_2}}

test symbol-7.4 {a complete log passes and prints both figures and the difference} -body {
    set folder [runFolder complete]
    set run [bench [cases run.txt] -dir $folder -reference [cases coef.txt]]
    list [dict get $run status] [dict get $run output] [file isfile [file join $folder summer_tb.spice]]
} -result [list 0 "a_in = 0.9999065\na_in_coef = 0.9999069\ndifference_pct = -0.00004\nsymbol: PASS" 1]

test symbol-7.5 {a complete log against a reference 0.2 % lower fails with status 1} -body {
    set reference [::tcltest::makeFile "a_in = 0.9979065\ncoef: PASS\n" low_coef.txt [file join $::runsDirectory]]
    set run [bench [cases run.txt] -dir [runFolder low_reference] -reference $reference]
    list [dict get $run status] [dict get $run closing]
} -result {1 {symbol: FAIL a_in 0.9999065 is 0.2004 % above the coef bench's 0.9979065, beyond 0.1 %}}

test symbol-7.6 {a simulator that exits non-zero fails although its log is complete} -body {
    set run [bench [list [cases run.txt] 139] -dir [runFolder crashed] -reference [cases coef.txt]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {symbol: FAIL cannot run: ngspice failed in */crashed: child process exited abnormally}}

test symbol-7.7 {an unknown option fails with the usage} -body {
    set run [bench "" -netlist [cases tb.spice]]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {usage: tclsh */benches/symbol.tcl ?-dir RUNDIR? ?-reference VALUE?}}

# the extracted summer in ngspice, about 6 s
test symbol-8.1 {the extracted summer in the testbench agrees with the coef bench's a_in at tt} -body {
    set run [bench "" -dir [runFolder extracted] -reference [cases coef.txt]]
    list [dict get $run status] [dict get $run closing]
} -result {0 {symbol: PASS}}

cleanupTests
