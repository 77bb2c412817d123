* phase generator, written by models/phasegen.tcl
* step 1, period 400, width1 170, width2 170, delay1 25, delay2 15, gap 10 (ns)
.subckt phasegen ph1 ph2 ph1d ph2d
vctl ctl 0 dc 1
aclock ctl clk clock
.model clock d_osc(cntl_array=[0 2] freq_array=[1000000000 1000000000] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
adiv_ph1 clk q_ph1 div_ph1
.model div_ph1 d_fdiv(div_factor=400 high_cycles=170 i_count=1 rise_delay=1e-12 fall_delay=1e-12)
adiv_ph1d clk q_ph1d div_ph1d
.model div_ph1d d_fdiv(div_factor=400 high_cycles=195 i_count=1 rise_delay=1e-12 fall_delay=1e-12)
adiv_ph2 clk q_ph2 div_ph2
.model div_ph2 d_fdiv(div_factor=400 high_cycles=170 i_count=196 rise_delay=1e-12 fall_delay=1e-12)
adiv_ph2d clk q_ph2d div_ph2d
.model div_ph2d d_fdiv(div_factor=400 high_cycles=185 i_count=196 rise_delay=1e-12 fall_delay=1e-12)
abridge [q_ph1 q_ph2 q_ph1d q_ph2d] [ph1 ph2 ph1d ph2d] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.ends phasegen
