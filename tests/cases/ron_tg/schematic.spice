* schematic devices of tg_pair_test at s1_sum, no parasitics
.subckt tg_pair_test ap an bp bn ctl ctlb vdd vss
xna1 ap ctl bp vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5
xna2 bp ctl ap vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5
xpa1 ap ctlb bp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=0.5
xpa2 bp ctlb ap vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=0.5
xnb1 an ctl bn vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5
xnb2 bn ctl an vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5
xpb1 an ctlb bn vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=0.5
xpb2 bn ctlb an vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=0.5
.ends
