* test cell of the mim array
.subckt mim_array_test t1p t1n t2p t2n sump sumn b1p b1n b2p b2n b3p b3n vss
x1 t1p t1n t2p t2n sump sumn b1p b1n b2p b2n b3p b3n vss mim_array
.ends
