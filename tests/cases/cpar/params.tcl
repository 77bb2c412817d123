set param(u_ff) 300.00
set param(cpar_hand_ff) 66.48
set param(ct1_ff) 19.89
set param(ct2_ff) 7.97
set param(cq_ff) 50.00
set param(cp_ff) 183.52
