set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc fail {message} {
    puts stderr "devchar: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
set library [file join $combined sky130.lib.spice]
if {![file isfile $library]} {
    fail "no model library at $library"
}

set runs [file join $root build sizing devchar]
set output [file join $here devices.tcl]

# test device
# ad, as, pd and ps follow Magic's g5v0d10v5 generator: a single contact row
# gives 0.29 um of diffusion beyond the gate on each side.
set width 10.0
set length 0.5
set diffusion 0.29
set frequency 1e6

# corners
set conditions {
    tt 3.3 27
    ss 3.0 -40
    ss 3.0 125
    ff 3.6 -40
    ff 3.6 125
    sf 3.0 -40
    sf 3.0 125
    fs 3.0 -40
    fs 3.0 125
}
set capCorners {tt nom hh high ll low}

proc conditionName {corner vdd temp} {
    return "$corner,$vdd,$temp"
}

proc folderName {corner vdd temp} {
    return [string map {- m} "${corner}_${vdd}_$temp"]
}

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc instance {kind name d g s b} {
    global width length diffusion
    set area [format %.4f [expr {$width * $diffusion}]]
    set perimeter [format %.4f [expr {2.0 * ($width + $diffusion)}]]
    return "X$name $d $g $s $b sky130_fd_pr__${kind}_g5v0d10v5 w=$width l=$length nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# device deck
# the sweep node sits between two 5 mV sources, so each device sees 10 mV
# across it, centred on the node voltage.
proc deviceDeck {corner vdd temp} {
    global library frequency
    set mid [expr {$vdd / 2.0}]
    set lines [list "* g5v0d10v5 at $corner $vdd V $temp C" \
        ".lib \"$library\" $corner" \
        ".temp $temp" \
        "" \
        "* on-conductance" \
        "vdd vdd 0 $vdd" \
        "vnode node 0 0" \
        "vnd nd node 5m" \
        "vns node ns 5m" \
        "vpd pd node 5m" \
        "vps node ps 5m" \
        [instance nfet gn nd vdd ns 0] \
        [instance pfet gp pd 0 ps vdd] \
        "" \
        "* gate of an on device" \
        "vmid mid 0 $mid" \
        "vgn1 g1 0 dc $vdd ac 1" \
        [instance nfet cg1 mid g1 mid 0] \
        "vgp1 g2 0 dc 0 ac 1" \
        [instance pfet cg2 mid g2 mid vdd] \
        "" \
        "* one terminal of an off device" \
        "vdn3 d3 0 dc $mid ac 1" \
        [instance nfet ct3 d3 0 mid 0] \
        "vdp4 d4 0 dc $mid ac 1" \
        [instance pfet ct4 d4 vdd mid vdd] \
        "" \
        "* both terminals of an on device" \
        "vsn5 c5 0 dc $mid ac 1" \
        [instance nfet cc5 c5 vdd c5 0] \
        "vsp6 c6 0 dc $mid ac 1" \
        [instance pfet cc6 c6 0 c6 vdd] \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vnode 0 [expr {$vdd + 0.001}] 0.1" \
        "wrdata conductance.txt abs(i(vnd)) abs(i(vpd))" \
        "ac lin 1 $frequency $frequency" \
        "wrdata capacitance.txt abs(imag(i(vgn1))) abs(imag(i(vgp1))) abs(imag(i(vdn3))) abs(imag(i(vdp4))) abs(imag(i(vsn5))) abs(imag(i(vsp6)))" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# mim deck
proc mimDeck {section side} {
    global library frequency
    set lines [list "* cap_mim_m3_1 at $section" \
        ".lib \"$library\" $section" \
        "va top 0 dc 0 ac 1" \
        "xc top 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "ac lin 1 $frequency $frequency" \
        "wrdata capacitance.txt abs(imag(i(va)))" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

proc runDeck {folder deck} {
    file mkdir $folder
    writeFile [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    writeFile [file join $folder deck.spice] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        fail "ngspice failed in $folder: $message"
    }
    set log [readFile [file join $folder ngspice.log]]
    if {[regexp -line {^.*(Error|error:|fatal).*$} $log line]} {
        fail "ngspice complained in $folder: [string trim $line]"
    }
}

# wrdata table
proc readTable {path} {
    if {![file isfile $path]} {
        fail "ngspice wrote no $path"
    }
    set rows {}
    foreach line [lrange [split [string trim [readFile $path]] \n] 1 end] {
        set row {}
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "$path holds \"$value\""
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

# model parameter
proc parameter {path name} {
    set text [readFile $path]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{(\[^+*\]+)\\+corner_factor\\*(\[-0-9.eE+\]+)\\}" $text -> base offset]} {
        fail "no $name in $path"
    }
    return [expr {$base + $offset}]
}

proc fmt {value} {
    return [format %.5g $value]
}

set entries {}
proc entry {key value} {
    global entries
    lappend entries [list $key $value]
}

entry w_um $width
entry l_um $length
entry ad_um2 [fmt [expr {$width * $diffusion}]]
entry pd_um [fmt [expr {2.0 * ($width + $diffusion)}]]
entry vds_mv 10
entry library $library

# devices at each condition
set names {}
set omega [expr {2.0 * acos(-1) * $frequency}]
foreach {corner vdd temp} $conditions {
    set name [conditionName $corner $vdd $temp]
    lappend names $name
    set folder [file join $runs [folderName $corner $vdd $temp]]
    file delete -force $folder
    runDeck $folder [deviceDeck $corner $vdd $temp]

    set volts {}
    set nfet {}
    set pfet {}
    foreach row [readTable [file join $folder conductance.txt]] {
        lassign $row v in ip
        lappend volts [format %.2f $v]
        lappend nfet [fmt [expr {$in / 0.01 * 1e6}]]
        lappend pfet [fmt [expr {$ip / 0.01 * 1e6}]]
    }
    entry $name,vdd $vdd
    entry $name,temp $temp
    entry $name,v $volts
    entry nfet,$name,g_us $nfet
    entry pfet,$name,g_us $pfet

    set row [lindex [readTable [file join $folder capacitance.txt]] 0]
    lassign [lrange $row 1 end] gn gp tn tp cn cp
    set scale [expr {1e15 / $omega}]
    entry nfet,$name,cgate_ff_um2 [fmt [expr {$gn * $scale / ($width * $length)}]]
    entry pfet,$name,cgate_ff_um2 [fmt [expr {$gp * $scale / ($width * $length)}]]
    entry nfet,$name,cterm_ff_um [fmt [expr {$tn * $scale / $width}]]
    entry pfet,$name,cterm_ff_um [fmt [expr {$tp * $scale / $width}]]
    entry nfet,$name,cchannel_ff_um [fmt [expr {$cn * $scale / $width}]]
    entry pfet,$name,cchannel_ff_um [fmt [expr {$cp * $scale / $width}]]
}
entry conditions $names

# mim from the model parameters
# the combined models draw C = ca (w + dw) (l + dw), which is an area term,
# a perimeter term of ca dw / 2 per um and a corner term of ca dw^2.
foreach {section cap} $capCorners {
    set path [file join $combined continuous parameters_cap_$cap.spice]
    if {![file isfile $path]} {
        fail "no $path"
    }
    set ca [expr {[parameter $path sw_cap_mim_ca] * 1e15}]
    set dw [expr {[parameter $path sw_cap_mim_dw] * 1e6}]
    entry mim,$cap,ca_ff_um2 [fmt $ca]
    entry mim,$cap,dw_um [fmt $dw]
    entry mim,$cap,cperim_ff_um [fmt [expr {$ca * $dw / 2.0}]]
    entry mim,$cap,ccorner_ff [fmt [expr {$ca * $dw * $dw}]]
}

# mim cross-check
set side 12.1
entry mim,check_side_um $side
foreach {section cap} $capCorners {
    set folder [file join $runs mim_$section]
    file delete -force $folder
    runDeck $folder [mimDeck $section $side]
    set row [lindex [readTable [file join $folder capacitance.txt]] 0]
    set measured [expr {[lindex $row 1] / $omega * 1e15}]
    set ca [lindex [lsearch -inline -index 0 $entries mim,$cap,ca_ff_um2] 1]
    set dw [lindex [lsearch -inline -index 0 $entries mim,$cap,dw_um] 1]
    set model [expr {$ca * ($side + $dw) * ($side + $dw)}]
    if {abs($measured / $model - 1.0) > 0.002} {
        fail "mim at $section measures [fmt $measured] fF, the parameters give [fmt $model] fF"
    }
    entry mim,$cap,check_ff [fmt $measured]
}

# mim mismatch
# sigma of C / C is mm / sqrt(area in um2)
set global [file join $combined continuous models_global.spice]
if {![regexp -line {sw_mm_cmim\s*=\s*([-0-9.eE+]+)} [readFile $global] -> mismatch]} {
    fail "no sw_mm_cmim in $global"
}
entry mim,mm [fmt $mismatch]

# devices.tcl
set text "# generated by sizing/devchar.tcl, do not edit\n"
foreach pair $entries {
    lassign $pair key value
    append text [list set device($key) $value]\n
}
writeFile $output $text
puts "devchar: wrote $output from [llength $names] conditions"
