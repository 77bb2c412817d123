* a summer whose gate nodes are ideal pulses, ph1_on and ph2_on overlapping by 0.5 ns a cycle
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
vph1_on ph1_on 0 pulse(0 {vdd} 0 0.2n 0.2n 170.05n 400n)
vph1d_on ph1d_on 0 pulse(0 {vdd} 0 0.2n 0.2n 150n 400n)
vph1d_off ph1d_off 0 pulse({vdd} 0 0 0.2n 0.2n 150n 400n)
vph2_on ph2_on 0 pulse(0 {vdd} 169.75n 0.2n 0.2n 30n 400n)
vph2_off ph2_off 0 pulse({vdd} 0 171n 0.2n 0.2n 29n 400n)
vph2d_on ph2d_on 0 pulse(0 {vdd} 205n 0.2n 0.2n 170n 400n)
vph2d_off ph2d_off 0 pulse({vdd} 0 205n 0.2n 0.2n 170n 400n)
rsump sump inp 1k
rsumn sumn inn 1k
.ends
