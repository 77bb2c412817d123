package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set benchScript [file join $root benches cap_table.tcl]
set casesDirectory [file join $here cases cap_table]
set extracted [file join $root build extracted summer.spice]

source $benchScript

proc cases {name} {
    file join $::casesDirectory $name
}

# run the bench on a case without the coef bench
proc bench {args} {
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
    return [dict create status $status closing [lindex [split $output \n] end] output $output]
}

proc tableRun {name} {
    bench -netlist [cases $name] -params [cases params.tcl] -devices [cases devices.tcl] -coef no
}

proc sizingRun {name} {
    bench -netlist [cases $name] -params [cases params.tcl] -devices [cases devices.tcl] -coef no -sizing yes
}

proc figures {run} {
    set figures [dict create]
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^(table_\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# coefficients of a case with a given Cq
proc coefficients {name cq} {
    set capacitors [::cap_table::capacitors [::cap_table::parse [::onepoint::readFile [cases $name]]] \
        [::sizing::readDevices [cases devices.tcl]] $cq]
    ::cap_table::coefficients $capacitors
}

proc rounded {coefficients} {
    lmap {path value} $coefficients {format %.9f $value}
}

proc parseText {text} {
    ::cap_table::parse ".subckt summer a b\nCw0 t1p t1n 1f\nCw1 t2p t2n 1f\nCw2 sump sumn 1f\n$text\n.ends summer\n"
}

# a 10 um unit of the case figures
set unit [expr {2.0 * 10 * 10 + 2.0 * 0.25 * (10 + 10) + 0.5}]

set coefRead {in 1.0 l1 0.25 l2 0.25}

proc verdict {table} {
    ::cap_table::closing [::cap_table::compare $table $::coefRead]
}

testConstraint summerExtracted [file isfile $extracted]

# hand cases
test cap_table-1.1 {the symmetric units give exactly 1, 0.25 and 0.25 before Cq} -body {
    rounded [coefficients symmetric.spice 0.0]
} -result {1.000000000 0.250000000 0.250000000}

test cap_table-1.2 {Cq adds to both island totals} -body {
    set expected [list [expr {8 * $unit / (8 * $unit + 50)}] [expr {2 * $unit / (8 * $unit + 50)}] \
        [expr {2 * $unit / (8 * $unit + 50)}]]
    list [rounded [coefficients symmetric.spice 50.0]] [lmap value $expected {format %.9f $value}]
} -match glob -result {{0.971164937 0.242791234 0.242791234} {0.971164937 0.242791234 0.242791234}}

test cap_table-1.3 {coupling between the islands and to b3p and b3n follows the closed form} -body {
    set total [expr {8 * $unit + 2 * 50 + 15 + 50}]
    set expected [list [expr {(8 * $unit + 50) / $total}] [expr {(2 * $unit + 5) / $total}] \
        [expr {(2 * $unit + 10) / $total}]]
    set found [rounded [coefficients coupled.spice 50.0]]
    list [expr {$found eq [lmap value $expected {format %.9f $value}]}] $found
} -result {1 {0.937804218 0.230394808 0.233098972}}

test cap_table-1.4 {the 2x2 solve matches a direct solve of unequal islands} -body {
    lassign [::cap_table::solve {p 1000.0 n 800.0 between 50.0} {p 400.0 n -300.0}] sp sn
    list [format %.9f [expr {1000.0 * $sp - 50.0 * $sn}]] [format %.9f [expr {800.0 * $sn - 50.0 * $sp}]]
} -result {400.000000000 -300.000000000}

test cap_table-1.5 {islands without capacitance cannot be solved} -body {
    ::cap_table::solve {p 0.0 n 0.0 between 0.0} {p 0.0 n 0.0}
} -returnCodes error -match glob -result {the islands hold no charge*}

test cap_table-1.6 {capacitance inside one island cancels} -body {
    set text [string map {".ends summer" "Cw9 t1p sump 40f\nCw10 t2n__x sumn 40f\n.ends summer"} \
        [::onepoint::readFile [cases symmetric.spice]]]
    set capacitors [::cap_table::capacitors [::cap_table::parse $text] [::sizing::readDevices [cases devices.tcl]] 0.0]
    rounded [::cap_table::coefficients $capacitors]
} -result {1.000000000 0.250000000 0.250000000}

# devices
test cap_table-2.1 {device rows: terminals in both phases, the summing gate's terminals in ph2 and its channel in ph1} -body {
    set run [tableRun devices.spice]
    lmap line [split [dict get $run output] \n] {
        if {![string match "t1p *fixed*" $line] && ![string match "sump *fixed*" $line]} {
            continue
        }
        lrange $line 0 5
    }
} -result {{t1p fixed nfet term 1.000 both} {t1p fixed nfet term 1.000 ph2} {t1p fixed pfet term 1.000 ph2} {t1p fixed nfet channel 4.000 ph1} {t1p fixed pfet channel 6.000 ph1} {sump fixed nfet term 1.000 both} {sump fixed nfet term 1.000 ph2} {sump fixed pfet term 1.000 ph2}}

test cap_table-2.2 {device capacitance follows the closed form} -body {
    set total [expr {8 * $unit + 12 + 50}]
    set expected [list [expr {(8 * $unit + 3) / $total}] [expr {2 * $unit / $total}] [expr {2 * $unit / $total}]]
    set found [rounded [coefficients devices.spice 50.0]]
    list [expr {$found eq [lmap value $expected {format %.9f $value}]}] $found
} -result {1 {0.966208477 0.241122566 0.241122566}}

test cap_table-2.3 {MiM values follow the mim,nom figures and are listed apart from the wiring} -body {
    set run [tableRun symmetric.spice]
    lmap line [split [dict get $run output] \n] {
        if {![string match "t1p *" $line] && ![string match "sump *" $line]} {
            continue
        }
        lrange $line 0 4
    }
} -result {{t1p b1p mim 842.000 both} {sump b3p mim 421.000 both} {sump vss mim 210.500 both} {sump vss quantizer 50.000 both}}

# comparison with the coef bench
test cap_table-3.1 {0.499 % high and low passes} -body {
    list [verdict {in 1.00499 l1 0.25 l2 0.25}] [verdict {in 1.0 l1 0.2487525 l2 0.25}]
} -result {{cap_table: worst path in, a_in 1.00499 from the table and 1.00000 from the coef bench, +0.499 %, limit 0.5 %, PASS} {cap_table: worst path l1, a_l1 0.24875 from the table and 0.25000 from the coef bench, -0.499 %, limit 0.5 %, PASS}}

test cap_table-3.2 {0.501 % high fails} -body {
    verdict {in 1.0 l1 0.25 l2 0.2512525}
} -result {cap_table: worst path l2, a_l2 0.25125 from the table and 0.25000 from the coef bench, +0.501 %, limit 0.5 %, FAIL}

test cap_table-3.3 {0.501 % low fails} -body {
    verdict {in 0.99499 l1 0.25 l2 0.25}
} -result {cap_table: worst path in, a_in 0.99499 from the table and 1.00000 from the coef bench, -0.501 %, limit 0.5 %, FAIL}

test cap_table-3.4 {the worst path is named whichever row comes first} -body {
    set rows [::cap_table::compare {in 1.003 l1 0.2515 l2 0.25} $coefRead]
    set reversed [::cap_table::compare {in 1.006 l1 0.2505 l2 0.25} $coefRead]
    list [dict get [::cap_table::worst $rows] path] [dict get [::cap_table::worst [lreverse $rows]] path] \
        [dict get [::cap_table::worst $reversed] path] [dict get [::cap_table::worst [lreverse $reversed]] path]
} -result {l1 l1 in in}

test cap_table-3.5 {the closing line names the worst of two failing paths} -body {
    list [verdict {in 1.006 l1 0.25 l2 0.2525}] [verdict {in 1.01 l1 0.25 l2 0.2515}]
} -result {{cap_table: worst path l2, a_l2 0.25250 from the table and 0.25000 from the coef bench, +1.000 %, limit 0.5 %, FAIL} {cap_table: worst path in, a_in 1.01000 from the table and 1.00000 from the coef bench, +1.000 %, limit 0.5 %, FAIL}}

test cap_table-3.6 {a coefficient of zero or below fails and is the worst} -body {
    list [verdict {in 1.02 l1 0.0 l2 0.25}] \
        [::cap_table::closing [::cap_table::compare {in 1.0 l1 0.25 l2 0.25} {in 1.02 l1 0.25 l2 -0.25}]]
} -result {{cap_table: worst path l1, a_l1 0.00000 from the table and 0.25000 from the coef bench, not a positive coefficient, FAIL} {cap_table: worst path l2, a_l2 0.25000 from the table and -0.25000 from the coef bench, not a positive coefficient, FAIL}}

# inputs that cannot run
test cap_table-4.1 {a missing netlist fails without judging} -body {
    set run [tableRun absent.spice]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {cap_table: FAIL cannot run: no netlist */absent.spice}}

test cap_table-4.2 {a garbled wiring value fails without judging} -body {
    set run [tableRun garbled.spice]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {cap_table: FAIL cannot run: */garbled.spice: line 28 "Cw2 b3p vss 3e-1#5": value "3e-1#5" is not a positive finite number}}

test cap_table-4.3 {a missing island net fails without judging} -body {
    set run [tableRun no_sumn.spice]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {cap_table: FAIL cannot run: */no_sumn.spice: no island net sumn}}

test cap_table-4.4 {a netlist without summer fails without judging} -body {
    set run [tableRun no_subckt.spice]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {cap_table: FAIL cannot run: */no_subckt.spice: no .subckt summer}}

test cap_table-4.5 {values that are not positive finite numbers are refused} -body {
    lmap value {0 -2f nan inf 1e400 1.2.3f {}} {
        catch {parseText "Cw9 t1p vss $value"} message
        set message
    }
} -result {{line 5 "Cw9 t1p vss 0": value "0" is not a positive finite number} {line 5 "Cw9 t1p vss -2f": value "-2f" is not a positive finite number} {line 5 "Cw9 t1p vss nan": value "nan" is not a positive finite number} {line 5 "Cw9 t1p vss inf": value "inf" is not a positive finite number} {line 5 "Cw9 t1p vss 1e400": value "1e400" is not a positive finite number} {line 5 "Cw9 t1p vss 1.2.3f": value "1.2.3f" is not a positive finite number} {line 5 "Cw9 t1p vss": a capacitor takes two nodes and a value}}

test cap_table-4.6 {unparsed C, X and other lines are refused} -body {
    lmap line {
        "Cw9 t1p vss 1f 2f"
        "X9 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10"
        "X9 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=0"
        "X9 t1p b1p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
        "X9 t1p ph1d_on sump sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5"
        "X9 t1p ph1d_on sump vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5"
        "X9 t1p ph1d_on sump vss nokit_nfet w=2 l=0.5"
        "X9 t1p b1p"
        "X9 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l"
        "Rw9 t1p sump 10"
        "M9 t1p ph1d_on sump vss nmos"
    } {
        catch {parseText $line} message
        set message
    }
} -result {{line 5 "Cw9 t1p vss 1f 2f": a capacitor takes two nodes and a value} {line 5 "X9 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10": no w=} {line 5 "X9 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=0": l=0 is not a positive finite number} {line 5 "X9 t1p b1p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10": a MiM takes two nodes} {line 5 "X9 t1p ph1d_on sump sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5": a transistor takes four nodes} {line 5 "X9 t1p ph1d_on sump vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5": no w=} {line 5 "X9 t1p ph1d_on sump vss nokit_nfet w=2 l=0.5": unknown model "nokit_nfet"} {line 5 "X9 t1p b1p": unknown model "b1p"} {line 5 "X9 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l": "l" is not a parameter} {line 5 "Rw9 t1p sump 10": a resistor joins t1p and sump} {line 5 "M9 t1p ph1d_on sump vss nmos": not a capacitor, resistor or known device}}

test cap_table-4.7 {a missing devices file fails without judging} -body {
    set run [bench -netlist [cases symmetric.spice] -params [cases params.tcl] -devices [cases absent.tcl] -coef no]
    list [dict get $run status] [dict get $run closing]
} -match glob -result {2 {cap_table: FAIL cannot run: devices file */absent.tcl does not exist}}

test cap_table-4.8 {an unknown option is refused} -body {
    set run [bench -coef maybe]
    list [dict get $run status] [string match usage:* [dict get $run closing]]
} -result {2 1}

# extracted summer
# the coef bench takes a quarter of a minute, and make cap-table holds the comparison, so this run is the table alone.
test cap_table-5.1 {the extracted summer gives a table, three positive coefficients and the decomposition} -constraints summerExtracted -body {
    set run [bench -netlist $extracted -coef no -sizing yes]
    set nets {}
    set coefficients {}
    foreach line [split [dict get $run output] \n] {
        if {[regexp {^(t1p|t2p|sump|t1n|t2n|sumn|b3p|b3n) } $line -> net]} {
            dict set nets $net 1
        }
        if {[regexp {^a_(in|l1|l2) = (\S+)$} $line -> path value] && [::onepoint::isPositive $value]} {
            lappend coefficients $path
        }
    }
    list [dict get $run status] [dict keys $nets] $coefficients [llength [dict keys [figures $run]]]
} -result {0 {t1p t2p sump t1n t2n sumn b3p b3n} {in l1 l2} 19}

# injection of the sampling switches
test cap_table-6.1 {sampling switches on the plates of cf1 and cf2 add k = 0.5 W L Cgate a plate, and no other switch does} -body {
    set elements [::cap_table::parse [::onepoint::readFile [cases injection.spice]]]
    lmap injection [::cap_table::injections $elements [::sizing::readDevices [cases devices.tcl]]] {
        lassign $injection path net gate type slope half plate
        list $path $net $gate $type [format %.3f $slope] $half $plate
    }
} -result {{in t1p ph2d_off pfet 3.000 p top} {in t1p ph2d_on nfet 1.500 p top} {in t1n ph2d_off pfet 3.000 n top} {in t1n ph2d_on nfet 1.500 n top} {in b1p ph2_off pfet 3.000 p bottom} {in b1p ph2_on nfet 1.500 p bottom} {in b1n ph2_off pfet 3.000 n bottom} {in b1n ph2_on nfet 1.500 n bottom} {l1 t2p ph2d_on nfet 1.500 p top} {l1 t2n ph2d_on nfet 1.500 n top} {l1 b2p ph2_off pfet 1.500 p bottom} {l1 b2n ph2_off pfet 1.500 n bottom}}

# T = 8 units + Cq 50 + terminals of 2 fF on t1p, 0.5 fF on t2p and 1 fF on sump, and each half's
# numerator gains k_top + k_bottom: 9 fF on path in and 3 fF on path l1
test cap_table-6.2 {the injection adds k_top + k_bottom to the numerators of in and l1 alone} -body {
    set elements [::cap_table::parse [::onepoint::readFile [cases injection.spice]]]
    set devices [::sizing::readDevices [cases devices.tcl]]
    set capacitors [::cap_table::capacitors $elements $devices 50.0]
    set total [expr {8 * $unit + 50 + 3.5}]
    set expected [list [expr {(8 * $unit + 2.0 + 9.0) / $total}] [expr {(2 * $unit + 0.5 + 3.0) / $total}] \
        [expr {2 * $unit / $total}]]
    set found [rounded [::cap_table::coefficients $capacitors [::cap_table::injections $elements $devices]]]
    list [expr {$found eq [lmap value $expected {format %.9f $value}]}] $found \
        [rounded [::cap_table::coefficients $capacitors]]
} -result {1 {0.975539568 0.244316547 0.242302158} {0.970359712 0.242589928 0.242302158}}

test cap_table-6.3 {the injection rows are printed and marked as hand} -body {
    set run [tableRun injection.spice]
    set rows {}
    foreach line [split [dict get $run output] \n] {
        if {[string match "* injection *" $line]} {
            lappend rows [lrange $line 0 6]
        }
    }
    list [dict get $run status] [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {0 12 {t1p ph2d_off pfet injection 3.000 ph2 hand} {b2n ph2_off pfet injection 1.500 ph2 hand}}

test cap_table-6.4 {a transistor without a length is refused} -body {
    catch {parseText "X9 t1p ph2d_on inp vss sky130_fd_pr__nfet_g5v0d10v5 w=2"} message
    set message
} -result {line 5 "X9 t1p ph2d_on inp vss sky130_fd_pr__nfet_g5v0d10v5 w=2": no l=}

# decomposition for the hand sizing
# per half: G_cf1 842 + 8.42, G_cf2 210.5 + 4.21, G_cf3 421 + 12.63, Cp 210.5, 10 fF from t1p and
# 3 fF from t2p to vss, 2 fF from sump to b3n, 5 fF between the islands, Cq 50.
# T = 1779.26 + 5, N_in = 2 (850.42 + 5), N_l1 = 2 (214.71 + 1.5), N_l2 = 433.63 - 2,
# y = T - G_cf1 - G_cf2 - G_cf3 - 1.02 Cp
test cap_table-7.1 {the decomposition of a hand case} -body {
    set run [sizingRun decomposition.spice]
    list [dict get $run status] [figures $run] [dict get $run closing]
} -result {0 {table_total_ff 1784.260 table_n_in_ff 1710.840 table_n_l1_ff 432.420 table_n_l2_ff 431.630 table_g_cf1_ff 850.420 table_g_cf2_ff 214.710 table_g_cf3_ff 433.630 table_m_cf1_ff 842.000 table_m_cf2_ff 210.500 table_m_cf3_ff 421.000 table_m_cp_ff 210.500 table_plate_cf1 0.01000 table_plate_cf2 0.02000 table_plate_cf3 0.03000 table_plate 0.02000 table_x_in_ff 10.000 table_x_l1_ff 3.000 table_x_l2_ff -2.000 table_y_ff 70.790} {cap_table: table only, coef bench not run}}

test cap_table-7.2 {group figures are the mean of unequal halves} -body {
    set figures [figures [sizingRun unequal.spice]]
    lmap name {table_g_cf1_ff table_g_cf2_ff table_g_cf3_ff table_plate_cf1 table_plate_cf2 table_plate_cf3 table_plate} {
        dict get $figures $name
    }
} -result {854.630 216.815 439.945 0.01500 0.03000 0.04500 0.03000}

test cap_table-7.3 {the decomposition is printed only with -sizing yes} -body {
    llength [dict keys [figures [tableRun decomposition.spice]]]
} -result 0

test cap_table-7.4 {a group without its MiM fails without judging} -body {
    set run [sizingRun no_cp.spice]
    list [dict get $run status] [dict get $run closing]
} -result {2 {cap_table: FAIL cannot run: no MiM of cp between sump and vss}}

test cap_table-7.5 {a -sizing other than yes or no is refused} -body {
    set run [bench -sizing maybe]
    list [dict get $run status] [string match usage:* [dict get $run closing]]
} -result {2 1}

# committed sizing inputs against this extraction
set madeFigures {table_x_in_ff 85.0 table_x_l1_ff 28.0 table_x_l2_ff 1.5 table_y_ff 214.0 table_plate 0.0476}

proc inputsFile {name args} {
    set values [dict merge {x_in_ff 85.0 x_l1_ff 28.0 x_l2_ff 1.5 y_ff 214.0 plate 0.0476} $args]
    set text ""
    dict for {key value} $values {
        append text "set input(table.$key) $value\n"
    }
    file mkdir [file join $::root build tests cap_table]
    set path [file join $::root build tests cap_table $name]
    ::onepoint::writeFile $path $text
    return $path
}

proc staleOutcomes {path} {
    lmap row [::cap_table::staleRows $::madeFigures $path] {dict get $row outcome}
}

test cap_table-8.1 {inputs 0.49 fF off this extraction pass, above and below} -body {
    list [staleOutcomes [inputsFile inside.tcl x_in_ff 85.49 y_ff 213.51]] \
        [string match *PASS [::cap_table::staleText [::cap_table::staleRows $::madeFigures [inputsFile inside.tcl x_in_ff 85.49]]]]
} -result {{pass pass pass pass pass} 1}

test cap_table-8.2 {an input 0.51 fF off this extraction fails, above and below} -body {
    list [staleOutcomes [inputsFile above.tcl x_l1_ff 28.51]] [staleOutcomes [inputsFile below.tcl x_l2_ff 0.99]] \
        [lindex [split [::cap_table::staleText [::cap_table::staleRows $::madeFigures [inputsFile two.tcl x_l1_ff 28.51 y_ff 213.49]]] \n] end]
} -result {{pass fail pass pass pass} {pass pass fail pass pass} {cap_table: sizing inputs x_l1_ff, y_ff are not this extraction's, FAIL}}

test cap_table-8.3 {a plate fraction just past its tolerance fails} -body {
    list [staleOutcomes [inputsFile plate_in.tcl plate 0.0480]] [staleOutcomes [inputsFile plate_out.tcl plate 0.0482]]
} -result {{pass pass pass pass pass} {pass pass pass pass fail}}

test cap_table-8.4 {a missing inputs file, a missing input and a garbled one are refused} -body {
    set missing [inputsFile missing.tcl]
    ::onepoint::writeFile $missing [regsub -line {^set input\(table.y_ff\).*$} [::onepoint::readFile $missing] ""]
    list [catch {::cap_table::staleRows $::madeFigures [file join $::root build tests cap_table absent.tcl]} one] $one \
        [catch {::cap_table::staleRows $::madeFigures $missing} two] [string match {*sets no input(table.y_ff)} $two] \
        [catch {::cap_table::staleRows $::madeFigures [inputsFile garbled.tcl x_in_ff 8#5]} three] \
        [string match {*input(table.x_in_ff) in * is "8#5", not a number} $three]
} -match glob -result {1 {no sizing inputs */absent.tcl} 1 1 1 1}

# window gain against the open-plate bound
test cap_table-9.1 {the open-plate bound is the l2 numerator over the island without Cf1 and Cf2} -body {
    format %.5f [::cap_table::windowBound {table_total_ff 2600.0 table_g_cf1_ff 1250.0 table_g_cf2_ff 310.0 table_n_l2_ff 650.0}]
} -result 0.62500

test cap_table-9.2 {a reading just inside either end of the range passes} -body {
    lmap pair [list [::cap_table::judgeWindow 0.6 [expr {0.6 * 0.851}]] [::cap_table::judgeWindow 0.6 [expr {0.6 * 0.999}]]] {
        list [format %.3f [lindex $pair 0]] [lindex $pair 1]
    }
} -result {{0.851 pass} {0.999 pass}}

test cap_table-9.3 {a reading just past either end of the range fails} -body {
    list [lindex [::cap_table::judgeWindow 0.6 [expr {0.6 * 0.849}]] 1] [lindex [::cap_table::judgeWindow 0.6 [expr {0.6 * 1.001}]] 1]
} -result {fail fail}

test cap_table-9.4 {a reading at half the bound or of the wrong sign fails} -body {
    list [lindex [::cap_table::judgeWindow 0.6 0.3] 1] [::cap_table::judgeWindow 0.6 -0.58] [::cap_table::judgeWindow 0.6 abc]
} -result {fail {{} fail} {{} fail}}

test cap_table-9.5 {the window line names both figures and the verdict} -body {
    list [::cap_table::windowText 0.62983 0.58570] [::cap_table::windowText 0.62983 nan]
} -result {{cap_table: window gain 0.58570 from the coef bench, 0.62983 the open-plate bound from the table, ratio 0.930, limit 0.85 to 1.00, PASS} {cap_table: window gain nan from the coef bench against the bound 0.62983, not a positive figure, FAIL}}

cleanupTests
