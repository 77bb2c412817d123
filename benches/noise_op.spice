summer held in one phase: switch conductances at the operating point and the kit's noise at a node pair held by one switch

* noise.tcl lays the corner's models, a copy of the netlist and the state in the run folder
* the state sets the phase levels and holds the control block that reads the devices and runs the noise analysis
.include models.spice
.include summer.spice
.include state.spice

* supplies and common mode
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vvcm vcm 0 dc {vdd / 2}

* inputs at vcm through 1 kOhm
vinp inp_src vcm dc 0 ac 1
vinn inn_src vcm dc 0
vl1p l1p_src vcm dc 0
vl1n l1n_src vcm dc 0
vl2p l2p_src vcm dc 0
vl2n l2n_src vcm dc 0
rinp inp_src inp 1k
rinn inn_src inn 1k
rl1p l1p_src l1p 1k
rl1n l1n_src l1n 1k
rl2p l2p_src l2p 1k
rl2n l2n_src l2n 1k

* quantizer input
cqp sump vss {cq}
cqn sumn vss {cq}

* phases held
vph1 ph1 0 dc {vdd * level_ph1}
vph1d ph1d 0 dc {vdd * level_ph1d}
vph2 ph2 0 dc {vdd * level_ph2}
vph2d ph2d 0 dc {vdd * level_ph2d}

xdut vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d summer

.end
