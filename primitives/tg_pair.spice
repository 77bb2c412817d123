* matched transmission-gate pair, fingers in the order a b b a
.subckt tg_pair_$position ap an bp bn ctl ctlb vdd vss
xna1 ap ctl bp vss sky130_fd_pr__nfet_g5v0d10v5 w=[netlist::half $param($position.wn)] l=$param($position.l)
xnb1 an ctl bn vss sky130_fd_pr__nfet_g5v0d10v5 w=[netlist::half $param($position.wn)] l=$param($position.l)
xnb2 bn ctl an vss sky130_fd_pr__nfet_g5v0d10v5 w=[netlist::half $param($position.wn)] l=$param($position.l)
xna2 bp ctl ap vss sky130_fd_pr__nfet_g5v0d10v5 w=[netlist::half $param($position.wn)] l=$param($position.l)
xpa1 ap ctlb bp vdd sky130_fd_pr__pfet_g5v0d10v5 w=[netlist::half $param($position.wp)] l=$param($position.l)
xpb1 an ctlb bn vdd sky130_fd_pr__pfet_g5v0d10v5 w=[netlist::half $param($position.wp)] l=$param($position.l)
xpb2 bn ctlb an vdd sky130_fd_pr__pfet_g5v0d10v5 w=[netlist::half $param($position.wp)] l=$param($position.l)
xpa2 bp ctlb ap vdd sky130_fd_pr__pfet_g5v0d10v5 w=[netlist::half $param($position.wp)] l=$param($position.l)
.ends
