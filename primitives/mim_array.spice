* common-centroid mim array, top plate first, dummy ring tied to vss
.subckt mim_array t1p t1n t2p t2n sump sumn b1p b1n b2p b2n b3p b3n vss
[netlist::units xcf1p $param(cf1.units) t1p b1p $param(mim.w_um)]
[netlist::units xcf1n $param(cf1.units) t1n b1n $param(mim.w_um)]
[netlist::units xcf2p $param(cf2.units) t2p b2p $param(cf2.w_um)]
[netlist::units xcf2n $param(cf2.units) t2n b2n $param(cf2.w_um)]
[netlist::units xcf3p $param(cf3.units) sump b3p $param(cf3.w_um)]
[netlist::units xcf3n $param(cf3.units) sumn b3n $param(cf3.w_um)]
[netlist::units xcpp 1 sump vss $param(cp.w_um)]
[netlist::units xcpn 1 sumn vss $param(cp.w_um)]
[netlist::units xdummy [netlist::dummies $param(array.map)] vss vss $param(mim.w_um)]
.ends
