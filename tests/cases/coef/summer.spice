* a summer of ideal sources with a_in 1, a_l1 0.25, a_l2 0.25 and 0.5 mV of offset at the sum, which
* it drives through 1 kOhm, and whose gate nodes follow the generator's phases
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
eph1_on ph1_on 0 ph1 0 1
eph1d_on ph1d_on 0 ph1d 0 1
eph1d_off ph1d_off vdd 0 ph1d 1
eph2_on ph2_on 0 ph2 0 1
eph2_off ph2_off vdd 0 ph2 1
eph2d_on ph2d_on 0 ph2d 0 1
eph2d_off ph2d_off vdd 0 ph2d 1
bsump heldp 0 v = 0.5m + v(inp) + 0.25 * v(l1p) + 0.25 * v(l2p) - 0.5 * v(vcm)
bsumn heldn 0 v = v(inn) + 0.25 * v(l1n) + 0.25 * v(l2n) - 0.5 * v(vcm)
rsump heldp sump 1k
rsumn heldn sumn 1k
.ends
