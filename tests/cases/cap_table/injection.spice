* the units of symmetric.spice with sampling switches on the plates of cf1 and cf2, and switches that leave no charge on them
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
X0 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 t2p b2p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 sump b3p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 sump b3p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 sump vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 t2n b2n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 sumn b3n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 sumn b3n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 sumn vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X20 t1p__a_1_1t0 ph2d_on__a_5_5t0 inp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X21 inp ph2d_off t1p vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X22 b1p ph2_on inn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X23 inn ph2_off b1p__a_2_2t0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X24 t1n ph2d_on inn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X25 inn ph2d_off t1n vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X26 b1n ph2_on inp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X27 inp ph2_off b1n vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X28 t2p ph2d_on l1p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X29 b2p ph2_off l1n vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X30 t2n ph2d_on l1n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X31 b2n ph2_off l1p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X32 b1p ph1_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X33 b1n ph1_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X34 sump ph2_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X35 sumn ph2_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X36 b3p ph2_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X37 b3n ph2_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends summer
