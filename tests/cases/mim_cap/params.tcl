set param(u_ff) 300.00
set param(mim.w_um) 12.10
set param(mim.l_um) 12.10
set param(cf1.units) 4
set param(cf2.units) 1
set param(cf3.units) 2
set param(cp_ff) 183.52
