summer settling: each path in turn held at -1.0 V and stepped to +1.0 V before one ph2, the sum read in every period

* settle.tcl lays the corner's models, a copy of the netlist, the phase generator of the run and the drive in the run folder
* the models set vdd and the temperature of the corner
.include models.spice
.include summer.spice
.include phasegen.spice
.include drive.spice

.options reltol=1e-5
.csparam half={vdd / 2}
.csparam period={period}

* supplies and common mode
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vvcm vcm 0 dc {vdd / 2}

* inputs through 1 kOhm, the sources in drive.spice
rinp inp_src inp 1k
rinn inn_src inn 1k
rl1p l1p_src l1p 1k
rl1n l1n_src l1n 1k
rl2p l2p_src l2p 1k
rl2n l2n_src l2n 1k

* quantizer input
cqp sump vss {cq}
cqn sumn vss {cq}

xgen ph1 ph2 ph1d ph2d phasegen
xdut vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d summer

.tran 0.1n {stop} 0 {max_step}

.control
set ph1_on = xdut.ph1_on
run
let sum = v(sump) - v(sumn)

* the sum of each period, the first one before any step
foreach k 1 2 3 4
    let start = $k * period
    meas tran t_fall when v($ph1_on)=$&half fall=1 td=$&start
    let t_read = t_fall + 10n
    meas tran v_read find sum at=$&t_read
    let sum_$k = v_read
    let read_{$k}_ns = t_read * 1e9
    print sum_$k read_{$k}_ns
end
.endc

.end
