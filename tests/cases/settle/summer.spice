* a summer of ideal sources with a_in 1, a_l1 0.25 and a_l2 0.25 that settles through 100 kOhm into
* 950 fF, so that with the 50 fF quantizer load its time constant is 100 ns
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
eph1_on ph1_on 0 ph1 0 1
bsump heldp 0 v = v(inp) + 0.25 * v(l1p) + 0.25 * v(l2p) - 0.5 * v(vcm)
bsumn heldn 0 v = v(inn) + 0.25 * v(l1n) + 0.25 * v(l2n) - 0.5 * v(vcm)
rsump heldp sump 100k
rsumn heldn sumn 100k
csump sump vss 950f
csumn sumn vss 950f
.ends
