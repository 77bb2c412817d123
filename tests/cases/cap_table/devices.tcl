set device(w_um) 10.0
set device(l_um) 0.5
set device(conditions) {tt,3.3,27}
set device(tt,3.3,27,vdd) 3.3
set device(tt,3.3,27,temp) 27
set device(tt,3.3,27,v) {0.00 1.65 3.30}
set device(nfet,tt,3.3,27,g_us) {4000 1000 0.001}
set device(pfet,tt,3.3,27,g_us) {0.001 1000 1500}
set device(nfet,tt,3.3,27,cgate_ff_um2) 3.0
set device(pfet,tt,3.3,27,cgate_ff_um2) 3.0
set device(nfet,tt,3.3,27,cterm_ff_um) 0.5
set device(pfet,tt,3.3,27,cterm_ff_um) 0.25
set device(nfet,tt,3.3,27,cchannel_ff_um) 2.0
set device(pfet,tt,3.3,27,cchannel_ff_um) 1.5
set device(mim,nom,ca_ff_um2) 2.0
set device(mim,nom,dw_um) 0.25
set device(mim,nom,cperim_ff_um) 0.25
set device(mim,nom,ccorner_ff) 0.5
set device(mim,high,ca_ff_um2) 2.5
set device(mim,high,dw_um) 0.25
set device(mim,high,cperim_ff_um) 0.3
set device(mim,high,ccorner_ff) 0.2
set device(mim,low,ca_ff_um2) 1.5
set device(mim,low,dw_um) 0.25
set device(mim,low,cperim_ff_um) 0.2
set device(mim,low,ccorner_ff) 0.1
set device(mim,mm) 0.005
