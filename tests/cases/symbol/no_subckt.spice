* summer, ports only
.subckt summer_core vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
.ends summer
