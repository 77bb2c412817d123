* summer with resistors for the switches and no mim units
.subckt summer vss vdd vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
Rw0 t1p t1p__label0xt0 1.5
Rs1p t1p sump 1k
Rs2p t2p sump 1k
Rs1n t1n sumn 1k
Rs2n t2n sumn 1k
Rb1p b1p vcm 1k
Rb1n b1n vcm 1k
Rb2p b2p vcm 1k
Rb2n b2n vcm 1k
Rb3p b3p l2p 1k
Rb3n b3n l2n 1k
Cw0 t1p__label0xt0 b1p 15f
Cw1 t1n b1n 15f
Cw2 t2p b2p 4f
Cw3 t2n b2n 4f
Cw4 sump vss 20f
Cw5 sumn vss 30f
Cw6 t1p vss 10f
Cw7 t1n vss 10f
Cw8 t2p vss 5f
Cw9 t2n vss 5f
.ends summer
