* test cell of the pair inside its p-tap and n-well guard rings
.subckt [expr {$cell eq "" ? "tg_pair_test" : $cell}] ap an bp bn ctl ctlb vdd vss
x1 ap an bp bn ctl ctlb vdd vss tg_pair_$position
.ends
