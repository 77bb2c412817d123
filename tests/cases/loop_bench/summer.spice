* a summer netlist for runs whose simulator is a stand-in
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
.ends
