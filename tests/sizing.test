package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root sizing sizing.tcl]
set casesDirectory [file join $here cases sizing]
file mkdir [file join $root build tests sizing]
configure -tmpdir [file join $root build tests sizing]
source $script

proc case {name} {
    file join $::casesDirectory $name
}

# run the script as a command
proc sizing {args} {
    set command [list [info nameofexecutable] $::script {*}$args << "" 2>@1]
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
    return [dict create status $status output $output]
}

proc lastLine {run} {
    lindex [split [dict get $run output] \n] end
}

proc rounded {value {digits 3}} {
    format %.${digits}f $value
}

# made-up devices
# conductances are in uS at the 10 um test width, one per volt from 0 V to 3 V
proc condition {name temp nfet pfet {gate 3.0}} {
    set devices [dict create \
        $name,vdd 3.0 $name,temp $temp $name,v {0.0 0.5 1.0 1.5 2.0 2.5 3.0} \
        nfet,$name,g_us $nfet pfet,$name,g_us $pfet]
    foreach kind {nfet pfet} {
        dict set devices $kind,$name,cgate_ff_um2 $gate
        dict set devices $kind,$name,cterm_ff_um 0.5
        dict set devices $kind,$name,cchannel_ff_um 2.0
    }
    return $devices
}

proc madeDevices {order args} {
    set devices [dict create w_um 10.0 l_um 0.5 conditions $order mim,mm 0.0047]
    foreach corner {nom high low} {
        dict set devices mim,$corner,ca_ff_um2 2.0
        dict set devices mim,$corner,dw_um 0.15
        dict set devices mim,$corner,cperim_ff_um 0.15
        dict set devices mim,$corner,ccorner_ff 0.045
    }
    foreach part $args {
        set devices [dict merge $devices $part]
    }
    return $devices
}

proc flat {g} {
    lrepeat 7 $g
}

set inputs [::sizing::readInputs [file join $root sizing inputs.tcl]]

proc sizesOf {wn wp} {
    set sizes {}
    foreach pos {s1_in s1_bot s1_sum s2_in s2_bot s2_sum s3_sum} {
        dict set sizes $pos [dict create wn $wn wp $wp]
    }
    foreach pos {s1_cm s2_cm s3_cm rst} {
        dict set sizes $pos [dict create wn $wn wp 0.0]
    }
    return $sizes
}

# equation 5
test sizing-1.1 {4:1:2:1 with Ct1 = Ct2 = 0 gives 1, 0.25 and 0.25} -body {
    set c [::sizing::coefficients 1200 300 600 [expr {300 - 70 - 50}] 70 50 0 0]
    list [rounded [dict get $c a_in]] [rounded [dict get $c a_l1]] [rounded [dict get $c a_l2]]
} -result {1.000 0.250 0.250}

test sizing-1.2 {two Cf2 units give 0.889 and 0.444} -body {
    set c [::sizing::coefficients 1200 600 600 300 0 0 0 0]
    list [rounded [dict get $c a_in]] [rounded [dict get $c a_l1]]
} -result {0.889 0.444}

test sizing-1.3 {cf1 bottom plate wired to Vip gives a_in 0.50} -body {
    set c [::sizing::coefficients 1200 300 600 300 0 0 0 0 vip]
    rounded [dict get $c a_in] 2
} -result {0.50}

test sizing-1.4 {Ct1 adds Ct1 / Ctot to a_in} -body {
    set c [::sizing::coefficients 1200 300 600 180 70 50 24 0]
    rounded [dict get $c a_in] 4
} -result {1.0100}

# noise
test sizing-2.1 {2kT/C at 300 fF and 125 C is 191 uV} -body {
    rounded [::sizing::noiseUv 300 125] 0
} -result {191}

test sizing-2.2 {100 uV at 125 C needs about 1.1 pF} -body {
    rounded [expr {[::sizing::capForNoiseFf 100 125] / 1000.0}] 2
} -result {1.10}

test sizing-2.3 {noise just past the limit is unmet} -body {
    dict get [::sizing::judgeNoise 1099 {-40 125} 100] verdict
} -result {unmet}

test sizing-2.4 {noise just inside the limit passes} -body {
    dict get [::sizing::judgeNoise 1100 {-40 125} 100] verdict
} -result {pass}

test sizing-2.5 {noise is judged at the hottest temperature, either order} -body {
    list [dict get [::sizing::judgeNoise 300 {-40 125 27} 100] temp] \
        [dict get [::sizing::judgeNoise 300 {125 27 -40} 100] temp]
} -result {125 125}

# settling
test sizing-3.1 {settling just past 75 ns fails} -body {
    dict get [::sizing::judgeSettle {10.86} 0.001 75] verdict
} -result {fail}

test sizing-3.2 {settling just inside 75 ns passes} -body {
    dict get [::sizing::judgeSettle {10.85} 0.001 75] verdict
} -result {pass}

test sizing-3.3 {the slowest branch is judged, either order} -body {
    list [dict get [::sizing::judgeSettle {2.0 10.86} 0.001 75] verdict] \
        [dict get [::sizing::judgeSettle {10.86 2.0} 0.001 75] verdict]
} -result {fail fail}

# the in branch is (4 Rs + 2 R) Cf1; 75 ns at 0.1 % allows R = 2524 ohm
test sizing-3.4 {sampling branch with switches just too weak fails} -body {
    set g [expr {5e6 / 2530.0}]
    set devices [madeDevices {a,3.0,-40} [condition a,3.0,-40 -40 [flat $g] [flat $g]]]
    set branches [::sizing::branches $devices a,3.0,-40 $inputs [sizesOf 1.0 1.0]]
    dict get [::sizing::judgeSettle [list [dict get $branches in tau_ns]] 0.001 75] verdict
} -result {fail}

test sizing-3.5 {sampling branch with switches just strong enough passes} -body {
    set g [expr {5e6 / 2515.0}]
    set devices [madeDevices {a,3.0,-40} [condition a,3.0,-40 -40 [flat $g] [flat $g]]]
    set branches [::sizing::branches $devices a,3.0,-40 $inputs [sizesOf 1.0 1.0]]
    dict get [::sizing::judgeSettle [list [dict get $branches in tau_ns]] 0.001 75] verdict
} -result {pass}

test sizing-3.6 {worst voltage at the low end of the swing} -body {
    set devices [madeDevices {a,3.0,-40} \
        [condition a,3.0,-40 -40 {100 100 40 100 80 100 100} [flat 0]]]
    lassign [::sizing::worstResistance $devices a,3.0,-40 10.0 0 1.0 2.0] r v
    list [rounded $r 0] $v
} -result {25000 1.0}

test sizing-3.7 {worst voltage at the high end of the swing} -body {
    set devices [madeDevices {a,3.0,-40} \
        [condition a,3.0,-40 -40 {100 100 80 100 40 100 100} [flat 0]]]
    lassign [::sizing::worstResistance $devices a,3.0,-40 10.0 0 1.0 2.0] r v
    list [rounded $r 0] $v
} -result {25000 2.0}

test sizing-3.8 {worst voltage inside the swing} -body {
    set devices [madeDevices {a,3.0,-40} \
        [condition a,3.0,-40 -40 {100 100 90 50 90 100 100} [flat 0]]]
    lindex [::sizing::worstResistance $devices a,3.0,-40 10.0 0 1.0 2.0] 1
} -result {1.5}

foreach {name order} {sizing-3.9 {slow,3.0,-40 fast,3.0,125} sizing-3.10 {fast,3.0,125 slow,3.0,-40}} {
    test $name "slowest condition is picked, order $order" -body {
        set devices [madeDevices $order \
            [condition slow,3.0,-40 -40 [flat 500] [flat 500]] \
            [condition fast,3.0,125 125 [flat 2000] [flat 2000]]]
        set worst [::sizing::worstBranches $devices $order $inputs [sizesOf 1.0 2.0]]
        lsort -unique [lmap branch {in l1 reset sum1 sum2 sum3} {dict get $worst $branch condition}]
    } -result {slow,3.0,-40}
}

test sizing-3.11 {least passing step} -body {
    ::sizing::leastPassing 42 20000 {apply {{n} {expr {$n >= 437}}}}
} -result {437}

test sizing-3.12 {no passing step} -body {
    ::sizing::leastPassing 42 100 {apply {{n} {expr {$n >= 437}}}}
} -result {-1}

# floor
test sizing-4.1 {summing device just under 4.2 um fails} -body {
    dict get [::sizing::judgeFloor {4.19 8.4 4.2} 4.2] verdict
} -result {fail}

test sizing-4.2 {summing devices at 4.2 um pass} -body {
    dict get [::sizing::judgeFloor {4.2 8.4 4.2} 4.2] verdict
} -result {pass}

test sizing-4.3 {narrowest device is judged, either order} -body {
    list [dict get [::sizing::judgeFloor {4.19 8.4} 4.2] figure] \
        [dict get [::sizing::judgeFloor {8.4 4.19} 4.2] figure]
} -result {4.19 4.19}

test sizing-4.4 {tenth-width fault stops at the narrowest device} -body {
    set faulted [::sizing::faultSizes [sizesOf 4.2 8.4] $inputs]
    list [dict get $faulted s1_sum wn] [dict get $faulted s1_sum wp] [dict get $faulted s1_in wn]
} -result {0.42 0.84 4.2}

# injection
test sizing-5.1 {injection just past 0.5 % fails} -body {
    dict get [::sizing::judgeInjection [::sizing::injectionError 6.0 6.01 1200] 0.005] verdict
} -result {fail}

test sizing-5.2 {injection just inside 0.5 % passes} -body {
    dict get [::sizing::judgeInjection [::sizing::injectionError 6.0 5.99 1200] 0.005] verdict
} -result {pass}

test sizing-5.3 {slope is half the gate charge per volt} -body {
    set devices [madeDevices {a,3.0,27} [condition a,3.0,27 27 [flat 1] [flat 1] 3.0]]
    rounded [::sizing::slope $devices {a,3.0,27} {wn 2.0 wp 4.0} $inputs] 2
} -result {4.50}

foreach {name order} {sizing-5.4 {low,3.0,27 high,3.0,27} sizing-5.5 {high,3.0,27 low,3.0,27}} {
    test $name "greatest gate capacitance is used, order $order" -body {
        set devices [madeDevices $order \
            [condition low,3.0,27 27 [flat 1] [flat 1] 3.0] \
            [condition high,3.0,27 27 [flat 1] [flat 1] 4.0]]
        rounded [::sizing::gateCap $devices $order {wn 1.0 wp 1.0} $inputs] 2
    } -result {4.00}
}

test sizing-5.6 {least gate capacitance wins among ratios, either order} -body {
    set a [dict create ratio 2 cost 40.0 sizes a]
    set b [dict create ratio 3 cost 39.0 sizes b]
    list [dict get [::sizing::leastCost [list $a $b]] ratio] [dict get [::sizing::leastCost [list $b $a]] ratio]
} -result {3 3}

# power
test sizing-6.1 {463 fF at 3.6 V and 2.5 MHz is just past 15 uW} -body {
    dict get [::sizing::judgePower 463.0 3.6 2.5e6 15] verdict
} -result {fail}

test sizing-6.2 {462.9 fF is just inside 15 uW} -body {
    dict get [::sizing::judgePower 462.9 3.6 2.5e6 15] verdict
} -result {pass}

foreach {name order} {sizing-6.3 {low,3.6,-40 high,3.6,125} sizing-6.4 {high,3.6,125 low,3.6,-40}} {
    test $name "greatest switched capacitance is used, order $order" -body {
        set devices [madeDevices $order \
            [condition low,3.6,-40 -40 [flat 1] [flat 1] 3.0] \
            [condition high,3.6,125 125 [flat 1] [flat 1] 4.0]]
        lindex [::sizing::greatestSwitchedCap $devices $order $inputs [sizesOf 1.0 2.0] {wn 0.5 wp 1.0}] 1
    } -result {high,3.6,125}
}

# spread
test sizing-7.1 {coefficient just past the 3 % window fails} -body {
    dict get [::sizing::judgeSpread {1.0 1.0301 0.99} 1.0 0.03] verdict
} -result {fail}

test sizing-7.2 {coefficient just inside the 3 % window passes} -body {
    dict get [::sizing::judgeSpread {1.0 1.0299 0.99} 1.0 0.03] verdict
} -result {pass}

test sizing-7.3 {low side of the window counts too} -body {
    dict get [::sizing::judgeSpread {0.2500 0.24245} 0.25 0.03] verdict
} -result {fail}

test sizing-7.4 {widest deviation is judged, either order} -body {
    set one [::sizing::judgeSpread {0.2575 0.2450 0.2500} 0.25 0.03]
    set two [::sizing::judgeSpread {0.2500 0.2450 0.2575} 0.25 0.03]
    list [rounded [dict get $one figure]] [rounded [dict get $two figure]] \
        [rounded [dict get $one low] 4] [rounded [dict get $two high] 4]
} -result {0.030 0.030 0.2450 0.2575}

# bad inputs
test sizing-8.1 {missing inputs file fails} -body {
    set run [sizing -inputs [case no_such_inputs.tcl] -params [file join [temporaryDirectory] params.tcl]]
    list [dict get $run status] [string match "*does not exist*" [lastLine $run]]
} -result {1 1}

# a copy of the committed inputs with one line changed, so that the case
# stays valid in every other entry
proc variant {name args} {
    set channel [open [file join $::root sizing inputs.tcl]]
    set text [read $channel]
    close $channel
    foreach {line replacement} $args {
        set at [string first $line\n $text]
        if {$at < 0} {
            error "the inputs hold no line \"$line\""
        }
        set text [string replace $text $at [expr {$at + [string length $line] - 1}] $replacement]
    }
    return [makeFile $text $name]
}

# the line of the committed inputs that sets one entry
proc inputLine {key} {
    set channel [open [file join $::root sizing inputs.tcl]]
    set lines [split [read $channel] \n]
    close $channel
    set found [lsearch -all -inline -glob $lines "set input($key) *"]
    if {[llength $found] != 1} {
        error "the inputs set input($key) [llength $found] times"
    }
    return [lindex $found 0]
}

test sizing-8.2 {garbled value fails and names the entry} -body {
    set run [sizing -inputs [variant garbled_value.tcl {set input(u_ff) 300} {set input(u_ff) 3oo}] \
        -params [file join [temporaryDirectory] params.tcl]]
    list [dict get $run status] [string match "*input(u_ff)*not a number*" [lastLine $run]]
} -result {1 1}

test sizing-8.3 {missing entry fails and names it} -body {
    set run [sizing -inputs [variant missing_entry.tcl {set input(cq_ff) 50} {}] \
        -params [file join [temporaryDirectory] params.tcl]]
    list [dict get $run status] [string match "*no input(cq_ff)*" [lastLine $run]]
} -result {1 1}

test sizing-8.4 {inputs that do not parse fail} -body {
    set line {set input(tg.ratios) {1 1.5 2 2.5 3 4}}
    set run [sizing -inputs [variant broken_syntax.tcl $line [string range $line 0 end-1]] \
        -params [file join [temporaryDirectory] params.tcl]]
    list [dict get $run status] [string match "*does not read*" [lastLine $run]]
} -result {1 1}

test sizing-8.5 {garbled device figure fails and names it} -body {
    set run [sizing -devices [case garbled_devices.tcl] -params [file join [temporaryDirectory] params.tcl]]
    list [dict get $run status] [string match "*pfet,tt,3.3,27,g_us*not a number*" [lastLine $run]]
} -result {1 1}

test sizing-8.6 {missing devices file fails} -body {
    set run [sizing -devices [case no_such_devices.tcl] -params [file join [temporaryDirectory] params.tcl]]
    dict get $run status
} -result {1}

# committed parameters
test sizing-9.1 {committed params.tcl is what sizing.tcl writes now} -body {
    set fresh [file join [temporaryDirectory] params_now.tcl]
    set run [sizing -params $fresh]
    set channel [open $fresh r]
    set now [read $channel]
    close $channel
    set channel [open [file join $root sizing params.tcl] r]
    set committed [read $channel]
    close $channel
    file delete $fresh
    list [dict get $run status] [expr {$now eq $committed}]
} -result {0 1}

test sizing-9.2 {the unmet noise row still exits 0 with every judgement printed} -body {
    set run [sizing -params [file join [temporaryDirectory] params_now.tcl]]
    file delete [file join [temporaryDirectory] params_now.tcl]
    set rows {}
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^  (settling|floor|injection|power|spread|noise) } $line -> row]} {
            lappend rows $row
        }
    }
    list [dict get $run status] $rows
} -result {0 {settling floor injection power spread noise}}

test sizing-10.1 {the committed map passes with offsets from the centre of each half} -body {
    set offsets [::sizing::checkMap {{A C c a} {P A a p} {A B b a} {C A a c}} \
        {cf1 4 cf2 1 cf3 2 cp 1}]
    list [dict get $offsets A] [dict get $offsets a] [dict get $offsets B] [dict get $offsets b] \
        [dict get $offsets P] [dict get $offsets p]
} -result {{0.0 0.0} {0.0 0.0} {0.5 -0.5} {-0.5 -0.5} {-0.5 0.5} {0.5 0.5}}

test sizing-10.2 {a group with one unit too few fails} -body {
    ::sizing::checkMap {{A C c a} {P A a p} {A B b a} {C A a c}} {cf1 4 cf2 2 cf3 2 cp 1}
} -returnCodes error -match glob -result {*B*cf2 needs 2*}

test sizing-10.3 {a row that is not the mirror of its p half fails} -body {
    ::sizing::checkMap {{A C c a} {P A a p} {A B a b} {C A a c}} {cf1 4 cf2 1 cf3 2 cp 1}
} -returnCodes error -match glob -result {*"A B a b" is not the mirror*}

# A at rows 3, 3, 2 and 1 sits 0.75 pitch above the centre of its half
test sizing-10.4 {a centroid a quarter pitch past half a pitch of its half's centre fails} -body {
    ::sizing::checkMap {{A A a a} {A P p a} {A B b a} {C C c c}} {cf1 4 cf2 1 cf3 2 cp 1}
} -returnCodes error -match glob -result {*centroid of A at (-0.25, 0.75) pitches from the centre of its half}

test sizing-10.5 {an unknown unit fails} -body {
    ::sizing::checkMap {{A C c a} {P A a p} {X B b x} {C A a c}} {cf1 4 cf2 1 cf3 2 cp 1}
} -returnCodes error -match glob -result {*unknown unit "X"}

test sizing-10.6 {a p unit in the right half fails} -body {
    ::sizing::checkMap {{A C c a} {P A a p} {A B b a} {C A a C}} {cf1 4 cf2 1 cf3 2 cp 1}
} -returnCodes error -result {array map row "C A a C" puts the p unit C in the right half}

test sizing-10.7 {an n unit in the left half fails} -body {
    ::sizing::checkMap {{A C c a} {p A a P} {A B b a} {C A a c}} {cf1 4 cf2 1 cf3 2 cp 1}
} -returnCodes error -result {array map row "p A a P" puts the n unit p in the left half}

# P and B each sit half a pitch from the centre of their half in both directions
test sizing-10.8 {centroids at exactly half a pitch of their half's centre pass, in either half} -body {
    set offsets [::sizing::checkMap {{A C c a} {A P p a} {B A a b} {C A a c}} {cf1 4 cf2 1 cf3 2 cp 1}]
    list [dict get $offsets P] [dict get $offsets p] [dict get $offsets B] [dict get $offsets b]
} -result {{0.5 0.5} {-0.5 0.5} {-0.5 -0.5} {0.5 -0.5}}

test sizing-10.9 {rows of an odd count fail} -body {
    ::sizing::checkMap {{A C x c a}} {cf1 1 cf2 0 cf3 1 cp 0}
} -returnCodes error -result {array map rows hold 5 units, not an even count}

test sizing-11.1 {one unit of Cf2 in a 2400 fF island gives 3 sigma of 0.075 %} -body {
    rounded [expr {3 * [::sizing::coefficientSigma {cf1 4 cf2 1 cf3 2 cp 1} 300 0.00038 183.5 116.5 cf2] * 100}]
} -result 0.075

test sizing-11.2 {mismatch just past 1 % fails and just inside passes} -body {
    list [dict get [::sizing::judgeMismatch 0.01001 0.01] verdict] \
        [dict get [::sizing::judgeMismatch 0.00999 0.01] verdict]
} -result {fail pass}

test sizing-11.3 {the smaller group has the larger spread, either order} -body {
    set one [::sizing::coefficientSigma {cf1 4 cf2 1 cf3 2 cp 1} 300 0.00038 183.5 116.5 cf2]
    set four [::sizing::coefficientSigma {cf1 4 cf2 1 cf3 2 cp 1} 300 0.00038 183.5 116.5 cf1]
    set swapped [::sizing::coefficientSigma {cf1 1 cf2 4 cf3 2 cp 1} 300 0.00038 183.5 116.5 cf1]
    list [expr {$one > $four}] [expr {$swapped > [::sizing::coefficientSigma {cf1 1 cf2 4 cf3 2 cp 1} 300 0.00038 183.5 116.5 cf2]}]
} -result {1 1}

# ratio trim
set trimDevices [madeDevices {a,3.0,27} [condition a,3.0,27 27 [flat 1] [flat 1]]]
set trimInputs [dict merge $inputs {table.x_in_ff 80.0 table.x_l1_ff 25.0 table.x_l2_ff 2.0 table.y_ff 200.0 table.plate 0.05}]

# the unit of 12.10 um is 300.125 fF, so Cf1 = 1200.5 fF and
# T' = 2 x 1200.5 x 1.05 + 80 = 2601.05 fF, Cf2 = (650.2625 - 25) / 2.1,
# Cf3 = (650.2625 - 2) / 1.05 and Cp = (2601.05 - 200) / 1.05 - Cf1 - Cf2 - Cf3
test sizing-12.1 {the trim against a hand calculation} -body {
    set trim [::sizing::trim $trimDevices $trimInputs 12.10]
    set predicted [dict get $trim predicted]
    list [lmap name {unit cf1 total cf2 cf3 cp} {rounded [dict get $trim $name]}] \
        [lmap name {cf2_side cf3_side cp_side} {dict get $trim $name}] \
        [lmap name {a_in a_l1 a_l2} {rounded [dict get $predicted $name] 4}]
} -result {{300.125 1200.500 2601.050 297.744 617.393 171.077} {12.05 12.27 9.1} {1.0002 0.2500 0.2499}}

# x_l1 and x_l2 that put a trimmed unit off the 300.125 fF unit by a given fraction
proc offInputs {group off} {
    set quarter [expr {(2.0 * 1200.5 * 1.05 + 80.0) / 4.0}]
    set each [expr {300.125 * (1.0 + $off)}]
    if {$group eq "cf2"} {
        return [dict merge $::trimInputs [list table.x_l1_ff [expr {$quarter - 2.0 * 1.05 * $each}]]]
    }
    dict merge $::trimInputs [list table.x_l2_ff [expr {$quarter - 1.05 * 2.0 * $each}]]
}

test sizing-12.2 {a trimmed unit 4.99 % below or above the unit passes} -body {
    lmap {group off} {cf2 -0.0499 cf3 0.0499} {
        rounded [expr {[dict get [::sizing::trim $trimDevices [offInputs $group $off] 12.10] ${group}_off] * 100}] 2
    }
} -result {-4.99 4.99}

test sizing-12.3 {a trimmed cf2 unit 5.01 % below the unit fails} -body {
    ::sizing::trim $trimDevices [offInputs cf2 -0.0501] 12.10
} -returnCodes error -result {a trimmed cf2 unit of 285.09 fF is -5.01 % off the 300.12 fF unit, more than 5 %}

test sizing-12.4 {a trimmed cf3 unit 5.01 % above the unit fails} -body {
    ::sizing::trim $trimDevices [offInputs cf3 0.0501] 12.10
} -returnCodes error -result {a trimmed cf3 unit of 315.16 fF is +5.01 % off the 300.12 fF unit, more than 5 %}

# y that leaves a given Cp with the x figures of sizing-12.1
proc cpInputs {cp} {
    set total 2601.05
    set groups [expr {1200.5 + (650.2625 - 25.0) / 2.1 + (650.2625 - 2.0) / 1.05}]
    dict merge $::trimInputs [list table.y_ff [expr {$total - 1.05 * ($groups + $cp)}]]
}

test sizing-12.5 {a Cp below zero fails} -body {
    ::sizing::trim $trimDevices [cpInputs -1.0] 12.10
} -returnCodes error -result {the trim leaves Cp at -1.00 fF}

test sizing-12.6 {a Cp too small for a MiM side fails} -body {
    ::sizing::trim $trimDevices [cpInputs 0.01] 12.10
} -returnCodes error -result {the trim leaves no MiM side for cp at 0.01 fF}

test sizing-12.7 {table inputs all zero keep the hand sizing} -body {
    set lines {}
    foreach key {table.x_in_ff table.x_l1_ff table.x_l2_ff table.y_ff table.plate} {
        lappend lines [inputLine $key] "set input($key) 0"
    }
    set params [file join [temporaryDirectory] params_zero.tcl]
    set run [sizing -inputs [variant zero_table.tcl {*}$lines] -params $params]
    set child [interp create]
    $child eval [list source $params]
    set values [lmap key {mim.w_um cf2.w_um cf3.w_um cf3.l_um cpar_ff cpar_hand_ff cp_ff} {$child eval [list set param($key)]}]
    interp delete $child
    file delete $params
    list [dict get $run status] $values [string match "*ratio trim*" [dict get $run output]] \
        [string match "*drawn Cp = u - Cpar - Cq = 183.5 fF*" [dict get $run output]]
} -result {0 {12.10 12.10 12.10 12.10 66.48 66.48 183.52} 0 1}

test sizing-12.8 {the committed inputs print the trimmed values and their predicted coefficients} -body {
    set run [sizing -params [file join [temporaryDirectory] params_now.tcl]]
    file delete [file join [temporaryDirectory] params_now.tcl]
    set found {}
    foreach line [split [dict get $run output] \n] {
        foreach pattern {{^  cf2 \S+ fF: 1 x \S+ um} {^  cf3 \S+ fF: 2 x \S+ um} {^  cp \S+ fF: 1 x \S+ um}
                {^  predicted with the drawn sides: a_in \S+, a_l1 \S+, a_l2 \S+}} {
            if {[regexp $pattern $line]} {
                lappend found [lindex $line 0]
            }
        }
    }
    list [dict get $run status] $found
} -result {0 {cf2 cf3 cp predicted}}

test sizing-12.9 {at tt and the nominal mim corner the sizing's coefficients are the trim's prediction} -body {
    set devices [::sizing::readDevices [file join $root sizing devices.tcl]]
    set r [::sizing::run $inputs $devices]
    set predicted [dict get $r trim predicted]
    lmap name {a_in a_l1 a_l2} {
        expr {abs([dict get $r coefficients $name] - [dict get $predicted $name]) < 1e-12}
    }
} -result {1 1 1}

test sizing-12.10 {a missing table input fails and names it} -body {
    set run [sizing -inputs [variant missing_table.tcl [inputLine table.y_ff] {}] \
        -params [file join [temporaryDirectory] params.tcl]]
    list [dict get $run status] [lastLine $run]
} -result {1 {sizing: inputs file */missing_table.tcl has no input(table.y_ff)}} -match glob

test sizing-12.11 {a garbled table input fails and names it} -body {
    set run [sizing -inputs [variant garbled_table.tcl [inputLine table.plate] {set input(table.plate) 0.04x}] \
        -params [file join [temporaryDirectory] params.tcl]]
    list [dict get $run status] [lastLine $run]
} -result {1 {sizing: input(table.plate) in */garbled_table.tcl is not a number: "0.04x"}} -match glob

test sizing-12.12 {a plate wiring fraction of -1 fails} -body {
    set run [sizing -inputs [variant minus_plate.tcl [inputLine table.plate] {set input(table.plate) -1}] \
        -params [file join [temporaryDirectory] params.tcl]]
    list [dict get $run status] [lastLine $run]
} -result {1 {sizing: input(table.plate) in */minus_plate.tcl must lie above -1}} -match glob

test sizing-12.13 {a trim that fails stops the sizing before it writes the params} -body {
    set params [file join [temporaryDirectory] params_failed.tcl]
    file delete $params
    set run [sizing -inputs [variant large_y.tcl [inputLine table.y_ff] {set input(table.y_ff) 2000}] -params $params]
    list [dict get $run status] [lastLine $run] [file exists $params]
} -result {1 {sizing: the trim leaves Cp at * fF} 0} -match glob

cleanupTests
