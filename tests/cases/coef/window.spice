* a summer whose gate nodes are ideal pulses on the generator's default edges, except that ph1d_on
* and ph1d_off end at 190.1 ns, which leaves 2.1 ns from the l2 window step to the late read
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d
vph1_on ph1_on 0 pulse(0 {vdd} 0 0.2n 0.2n 169.8n 400n)
vph1d_on ph1d_on 0 pulse(0 {vdd} 0 0.2n 0.2n 189.8n 400n)
vph1d_off ph1d_off 0 pulse({vdd} 0 0 0.2n 0.2n 189.8n 400n)
vph2_on ph2_on 0 pulse(0 {vdd} 205n 0.2n 0.2n 169.8n 400n)
vph2_off ph2_off 0 pulse({vdd} 0 205n 0.2n 0.2n 169.8n 400n)
vph2d_on ph2d_on 0 pulse(0 {vdd} 205n 0.2n 0.2n 184.8n 400n)
vph2d_off ph2d_off 0 pulse({vdd} 0 205n 0.2n 0.2n 184.8n 400n)
rsump sump inp 1k
rsumn sumn inn 1k
.ends
