* a summer that draws 1 uA/V times v(ph1) and 3.3 V over 1 MOhm from vdd, 15.518 uW at 3.3 V
* with ph1 high for 170 ns of every 400 ns, and 10 uA more until 2050 ns and after 10090 ns,
* just outside the window
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
gclock vdd vss ph1 vss 1u
rload vdd vss 1meg
iedges vdd vss pwl(0 10u 2050n 10u 2051n 0 10090n 0 10091n 10u)
rsump sump inp 1k
rsumn sumn inn 1k
.ends
