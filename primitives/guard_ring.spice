* test cell of the guard rings, an nfet in the p-tap ring and a pfet in the n-well ring
.subckt guard_ring_test nd ng ns pd pg ps vdd vss
xn nd ng ns vss sky130_fd_pr__nfet_g5v0d10v5 w=$param(s1_cm.wn) l=$param(s1_cm.l) [netlist::junctions $param(s1_cm.wn)]
xp pd pg ps vdd sky130_fd_pr__pfet_g5v0d10v5 w=$param(s1_sum.wp) l=$param(s1_cm.l) [netlist::junctions $param(s1_sum.wp)]
.ends
