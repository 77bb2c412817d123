summer first look: held sum and gate overlap over three cycles at one corner

* first_look.tcl lays the corner's models, a copy of the netlist, the phase generator and the drive of one path in the run folder
* the models set vdd and the temperature of the corner
.include models.spice
.include summer.spice
.include phasegen.spice
.include drive.spice

.options reltol=1e-4
.options klu
.csparam half={vdd / 2}

* supplies and common mode
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vvcm vcm 0 dc {vdd / 2}

* inputs through 1 kOhm
vinp inp_src 0 dc {vdd / 2 + vd_in / 2}
vinn inn_src 0 dc {vdd / 2 - vd_in / 2}
vl1p l1p_src 0 dc {vdd / 2 + vd_l1 / 2}
vl1n l1n_src 0 dc {vdd / 2 - vd_l1 / 2}
vl2p l2p_src 0 dc {vdd / 2 + vd_l2 / 2}
vl2n l2n_src 0 dc {vdd / 2 - vd_l2 / 2}
rinp inp_src inp 1k
rinn inn_src inn 1k
rl1p l1p_src l1p 1k
rl1n l1n_src l1n 1k
rl2p l2p_src l2p 1k
rl2n l2n_src l2n 1k

* phases from the generator at its default settings
xgen ph1 ph2 ph1d ph2d phasegen

* quantizer input
cqp sump vss {cq}
cqn sumn vss {cq}

xdut vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d summer

.tran 1n 1200n

.control
* gate probes
set ph1_on = xdut.ph1_on
set ph1d_on = xdut.ph1d_on
set ph1d_off = xdut.ph1d_off
set ph2_on = xdut.ph2_on
set ph2_off = xdut.ph2_off
set ph2d_on = xdut.ph2d_on
set ph2d_off = xdut.ph2d_off
set third = 800n

run
set transient = $curplot

* gate edges of the third cycle
meas tran t_ph1_on when v($ph1_on)=$&half fall=1 td=$third
meas tran t_ph1d_on when v($ph1d_on)=$&half fall=1 td=$third
meas tran t_ph1d_off when v($ph1d_off)=$&half rise=1 td=$third
meas tran t_ph2_on when v($ph2_on)=$&half rise=1 td=$third
meas tran t_ph2_off when v($ph2_off)=$&half fall=1 td=$third
meas tran t_ph2d_on when v($ph2d_on)=$&half rise=1 td=$third
meas tran t_ph2d_off when v($ph2d_off)=$&half fall=1 td=$third

* held sum, then after the ph1d edge
let t_hold = t_ph1_on + 10n
let t_open = t_ph1d_on
if t_ph1d_off > t_open
    let t_open = t_ph1d_off
end
let t_reset = t_ph2_on
if t_ph2_off < t_reset
    let t_reset = t_ph2_off
end
if t_ph2d_on < t_reset
    let t_reset = t_ph2d_on
end
if t_ph2d_off < t_reset
    let t_reset = t_ph2d_off
end
let t_after = (t_open + t_reset) / 2
let sum = v(sump) - v(sumn)
meas tran v_hold find sum at=$&t_hold
meas tran v_after find sum at=$&t_after
let sum_held_v = v_hold
let sum_after_v = v_after
let gap_after_ns = (t_reset - t_open) * 1e9
print sum_held_v
print sum_after_v
print gap_after_ns

* overlap on a 0.1 ns grid, summed over the three cycles
* the gate probes are interpolated onto a grid of their own, because linearize would take the 1 ns step of the run.
let points = floor(time[length(time) - 1] / 0.1n + 1.5)
setplot new
let grid = vector({$transient}.points) * 0.1n
setscale grid
let step_ns = 0.1
let on_ph1_on = interpolate({$transient}.v($ph1_on)) gt half
let on_ph1d_on = interpolate({$transient}.v($ph1d_on)) gt half
let on_ph1d_off = interpolate({$transient}.v($ph1d_off)) lt half
let on_ph2_on = interpolate({$transient}.v($ph2_on)) gt half
let on_ph2_off = interpolate({$transient}.v($ph2_off)) lt half
let on_ph2d_on = interpolate({$transient}.v($ph2d_on)) gt half
let on_ph2d_off = interpolate({$transient}.v($ph2d_off)) lt half
foreach first ph1_on ph1d_on ph1d_off
    foreach second ph2_on ph2_off ph2d_on ph2d_off
        let both = on_$first and on_$second
        let overlap_{$first}_{$second}_ns = mean(both) * length(both) * step_ns
        print overlap_{$first}_{$second}_ns
    end
end
.endc

.end
