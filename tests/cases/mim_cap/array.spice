* kit MiM units of the p half of mim_array_test with one parasitic on each Cf1 plate
.subckt mim_array_test t1p t1n t2p t2n sump sumn b1p b1n b2p b2n b3p b3n vss
xf1a t1p b1p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xf1b t1p b1p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xf1c t1p b1p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xf1d t1p b1p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xf2 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xf3a sump b3p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xf3b sump b3p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xp sump vss sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43
cb1p b1p 0 40f
ct1p t1p vss 12f
.ends mim_array_test
