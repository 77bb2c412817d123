* decomposition.spice with more wiring across the groups of the n half than of the p half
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
Cw0 t1p b1p 8.42f
Cw1 t1n b1n 16.84f
Cw2 t2p b2p 4.21f
Cw3 b2n t2n 8.42f
Cw4 sump b3p 12.63f
Cw5 sumn b3n 25.26f
.ends summer
