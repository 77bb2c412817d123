* a summer that drives 1 uA into its vdd pin, so that the supply takes power from it
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
ifeed vss vdd dc 1u
rsump sump inp 1k
rsumn sumn inn 1k
.ends
