set param(u_ff) 210.50
set param(cq_ff) 50.00
