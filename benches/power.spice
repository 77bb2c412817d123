summer power: mean power from the vdd pin at 2.5 MHz over 20 cycles after 5, full-scale sine at the input

* power.tcl lays the corner's models, a copy of the netlist, the phase generator and the drive in the run folder
* the models set vdd and the temperature of the corner, the drive sets reltol and the window
.include models.spice
.include summer.spice
.include phasegen.spice
.include drive.spice

.csparam supply={vdd}
.csparam half={vdd / 2}
.csparam period={period}
.csparam start={start}
.csparam stop={stop}

* supplies and common mode
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vvcm vcm 0 dc {vdd / 2}

* sines about vcm through 1 kOhm
vinp inp_src vcm sin(0 {in_half} {in_frequency})
vinn inn_src vcm sin(0 {-in_half} {in_frequency})
vl1p l1p_src vcm sin(0 {l1_half} {l1_frequency})
vl1n l1n_src vcm sin(0 {-l1_half} {l1_frequency})
vl2p l2p_src vcm sin(0 {l2_half} {l2_frequency})
vl2n l2n_src vcm sin(0 {-l2_half} {l2_frequency})
rinp inp_src inp 1k
rinn inn_src inn 1k
rl1p l1p_src l1p 1k
rl1n l1n_src l1n 1k
rl2p l2p_src l2p 1k
rl2n l2n_src l2n 1k

* charge drawn from the supply
* a 1 F capacitor integrates it with the solver's own method, because an average of the output
* points depends on where they fall (0.7 % at a 50 ns maximum step)
* the .ic sets its start, because nothing holds it at DC
fdrawn charge 0 vvdd 1
cdrawn charge 0 1
.ic v(charge)=0

* quantizer input
cqp sump vss {cq}
cqn sumn vss {cq}

xgen ph1 ph2 ph1d ph2d phasegen
xdut vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d summer

.tran 1n {finish} 0 {max_step}

.control
run

* mean current into the vdd pin over the window
meas tran q_start find v(charge) at=$&start
meas tran q_stop find v(charge) at=$&stop
let supply_v = supply
let drawn_ua = (q_stop - q_start) / (stop - start) * 1e6
print supply_v drawn_ua

* the phases' period over the twenty ph1 rises that follow the start of the window
meas tran t_first when v(ph1)=$&half rise=1 td=$&start
meas tran t_last when v(ph1)=$&half rise=20 td=$&start
let period_ns = (t_last - t_first) / 19 * 1e9
print period_ns
.endc

.end
