* decomposition.spice without the cp units
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
X0 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 t1p b1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 t2p b2p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 sump b3p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 sump b3p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 t1n b1n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 t2n b2n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 sumn b3n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 sumn b3n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends summer
