* summer with its units alone, 10 um squares, and wiring away from the islands
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
X0 t1p__a_10_20t0 b1p__a_30_20t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 t1p__a_10_20t1 b1p__a_30_20t2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 t1p b1p SKY130_FD_PR__CAP_MIM_M3_1
+ l=10 w=10
X3 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 t2p b2p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 sump__label13xt0 b3p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 sump b3p__a_70_20t0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 sump vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 t2n b2n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 sumn b3n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 sumn b3n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 sumn vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X16 vss__label3xt1 vss__label3xt2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X17 b1p ph1_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X18 b1n ph1_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Rw0 t1p t1p__a_10_20t0 1.5
Rw1 t1p__a_10_20t0 t1p__a_10_20t1 2.5
Rw2 sump sump__label13xt0 3.0
Cw0 b1p__a_30_20t1 vss 5e-15
Cw1 b1n vss 5f
Cw2 b3p vss 3e-15
Cw3 b3n vss 3e-15
Cw4 t1p__a_10_20t0 t1p__a_10_20t1 1e-15
.ends summer
