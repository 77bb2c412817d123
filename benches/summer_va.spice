* the behavioural summer of views/summer.va, loaded from its OSDI library, with gate nets
* that follow the phase pins so that the coef bench can probe them
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
nsummer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d summer_va
.model summer_va summer_va

egate_ph1_on ph1_on vss ph1 vss 1
egate_ph1d_on ph1d_on vss ph1d vss 1
egate_ph1d_off ph1d_off vss vdd ph1d 1
egate_ph2_on ph2_on vss ph2 vss 1
egate_ph2_off ph2_off vss vdd ph2 1
egate_ph2d_on ph2d_on vss ph2d vss 1
egate_ph2d_off ph2d_off vss vdd ph2d 1
.ends
