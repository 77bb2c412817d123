set device(w_um) 10.0
set device(l_um) 0.5
set device(conditions) {tt,3.3,27}
set device(mim,mm) 0.0047
set device(mim,nom,ca_ff_um2) 2
set device(mim,nom,dw_um) 0.15
set device(mim,nom,cperim_ff_um) 0.15
set device(mim,nom,ccorner_ff) 0.045
set device(mim,high,ca_ff_um2) 2.23
set device(mim,high,dw_um) 0.245
set device(mim,high,cperim_ff_um) 0.27318
set device(mim,high,ccorner_ff) 0.13386
set device(mim,low,ca_ff_um2) 1.78
set device(mim,low,dw_um) 0.055
set device(mim,low,cperim_ff_um) 0.04895
set device(mim,low,ccorner_ff) 0.0053845
set device(tt,3.3,27,vdd) 3.3
set device(tt,3.3,27,temp) 27
set device(tt,3.3,27,v) {0.0 1.1 2.2 3.3}
set device(nfet,tt,3.3,27,g_us) {4729 2917.9 11.338 0}
set device(pfet,tt,3.3,27,g_us) {0 0.04 752.07 1l00.5}
set device(nfet,tt,3.3,27,cgate_ff_um2) 3.3578
set device(pfet,tt,3.3,27,cgate_ff_um2) 2.8779
set device(nfet,tt,3.3,27,cterm_ff_um) 0.56184
set device(pfet,tt,3.3,27,cterm_ff_um) 0.53609
set device(nfet,tt,3.3,27,cchannel_ff_um) 2.3669
set device(pfet,tt,3.3,27,cchannel_ff_um) 2.2501
