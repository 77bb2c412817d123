* summer of one transistor or one transmission gate per switch position, ideal units and a little wiring
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
X0 ph1_on ph1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X1 ph1d_off ph1d_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X2 ph1d_off ph1d_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X3 inp ph2d_on t1p vss sky130_fd_pr__nfet_g5v0d10v5 w=1.85 l=0.5
X4 inp ph2d_off t1p vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.55 l=0.5
X5 inn ph2d_on t1n vss sky130_fd_pr__nfet_g5v0d10v5 w=1.85 l=0.5
X6 inn ph2d_off t1n vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.55 l=0.5
X7 inn ph2_on b1p vss sky130_fd_pr__nfet_g5v0d10v5 w=1.85 l=0.5
X8 inn ph2_off b1p vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.55 l=0.5
X9 inp ph2_on b1n vss sky130_fd_pr__nfet_g5v0d10v5 w=1.85 l=0.5
X10 inp ph2_off b1n vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.55 l=0.5
X11 l1p ph2d_on t2p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=0.5
X12 l1p ph2d_off t2p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.74 l=0.5
X13 l1n ph2d_on t2n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=0.5
X14 l1n ph2d_off t2n vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.74 l=0.5
X15 l1n ph2_on b2p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=0.5
X16 l1n ph2_off b2p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.74 l=0.5
X17 l1p ph2_on b2n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=0.5
X18 l1p ph2_off b2n vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.74 l=0.5
X19 t1p ph1d_on sump vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5
X20 t1p ph1d_off sump vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=0.5
X21 t1n ph1d_on sumn vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5
X22 t1n ph1d_off sumn vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=0.5
X23 t2p ph1d_on sump vss sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=0.5
X24 t2p ph1d_off sump vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
X25 t2n ph1d_on sumn vss sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=0.5
X26 t2n ph1d_off sumn vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
X27 l2p ph1d_on b3p vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5
X28 l2p ph1d_off b3p vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=0.5
X29 l2n ph1d_on b3n vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5
X30 l2n ph1d_off b3n vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=0.5
X31 b3p ph2_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2.02 l=0.5
X32 b3n ph2_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2.02 l=0.5
X33 sump ph2_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2.02 l=0.5
X34 sumn ph2_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2.02 l=0.5
X35 b1p ph1_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5
X36 b1n ph1_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5
X37 b2p ph1_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=0.5
X38 b2n ph1_on vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=0.5
X39 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
X40 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
X41 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
X42 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
X43 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=12.03 l=12.03
X44 sump b3p sky130_fd_pr__cap_mim_m3_1 w=12.29 l=12.29
X45 sump b3p sky130_fd_pr__cap_mim_m3_1 w=12.29 l=12.29
X46 sump vss sky130_fd_pr__cap_mim_m3_1 w=8.83 l=8.83
X47 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
X48 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
X49 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
X50 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
X51 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=12.03 l=12.03
X52 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=12.29 l=12.29
X53 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=12.29 l=12.29
X54 sumn vss sky130_fd_pr__cap_mim_m3_1 w=8.83 l=8.83
C0 sump vss 20f
C1 t1p vss 10f
C2 t2p vss 4f
C3 b1p vss 30f
C4 b2p vss 8f
C5 b3p vss 16f
C6 inp vss 5f
C7 sumn vss 20f
C8 t1n vss 10f
C9 t2n vss 4f
C10 b1n vss 30f
C11 b2n vss 8f
C12 b3n vss 16f
C13 inn vss 5f
C14 sump sumn 2f
.ends summer
