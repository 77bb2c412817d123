behavioural summer: kT/C noise of the reset level with the phases held in ph2

* verilog_a.tcl lays the corner's models, the OSDI load, the wrapper and the load in the run folder
.include models.spice
.include osdi.spice
.include summer.spice
.include load.spice

* the header selects KLU, which .noise does not support
.options sparse

vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vvcm vcm 0 dc {vdd / 2}

* inputs at vcm, inp the reference of .noise
vinp inp vcm dc 0 ac 1
vinn inn vcm dc 0
vl1p l1p vcm dc 0
vl1n l1n vcm dc 0
vl2p l2p vcm dc 0
vl2n l2n vcm dc 0

* ph2 and ph2d held high
vph1 ph1 0 dc 0
vph1d ph1d 0 dc 0
vph2 ph2 0 dc {vdd}
vph2d ph2d 0 dc {vdd}

cqp sump vss {cq}
cqn sumn vss {cq}

xdut vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d summer

* the level's low pass sits at 100 kHz and the switch network near 700 MHz, so the sweep covers both
.noise v(sump, sumn) vinp dec 20 1 1e13

.control
run
setplot noise2
print onoise_total
.endc

.end
