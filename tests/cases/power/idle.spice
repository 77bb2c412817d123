* a summer whose vdd pin is connected to nothing inside
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
rsump sump inp 1k
rsumn sumn inn 1k
.ends
