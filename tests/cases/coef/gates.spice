* a summer whose gate nodes are ideal pulses on the generator's default edges, except near 195 ns,
* where ph1d_off rises at 194.6 ns, ph2_on at 194.85 ns and ph1d_on falls at 195.35 ns, so that only
* ph1d_on and ph2_on overlap, by 0.5 ns a period
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
vph1_on ph1_on 0 pulse(0 {vdd} 0 0.2n 0.2n 169.8n 400n)
vph1d_on ph1d_on 0 pulse(0 {vdd} 0 0.2n 0.2n 195.05n 400n)
vph1d_off ph1d_off 0 pulse({vdd} 0 0 0.2n 0.2n 194.3n 400n)
vph2_on ph2_on 0 pulse(0 {vdd} 194.75n 0.2n 0.2n 180.05n 400n)
vph2_off ph2_off 0 pulse({vdd} 0 205n 0.2n 0.2n 169.8n 400n)
vph2d_on ph2d_on 0 pulse(0 {vdd} 205n 0.2n 0.2n 184.8n 400n)
vph2d_off ph2d_off 0 pulse({vdd} 0 205n 0.2n 0.2n 184.8n 400n)
rsump sump inp 1k
rsumn sumn inn 1k
.ends
