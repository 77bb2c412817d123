summer coefficients: each path in turn at +0.5 V and -0.5 V, read 10 ns after ph1 falls at the gates

* coef.tcl lays the corner's models, a copy of the netlist, the phase generator and the drive in the run folder
* the models set vdd and the temperature of the corner
.include models.spice
.include summer.spice
.include phasegen.spice
.include drive.spice

.options reltol=1e-4
.csparam half={vdd / 2}
.csparam period={period}
.csparam cycles={cycles}
.csparam window_step={window_step}
.csparam window_drive={window_drive}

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

.tran 1n {stop} 0 5n

.control
set ph1_on = xdut.ph1_on
set ph1d_on = xdut.ph1d_on
set ph1d_off = xdut.ph1d_off
set ph2_on = xdut.ph2_on
set ph2_off = xdut.ph2_off
set ph2d_on = xdut.ph2d_on
set ph2d_off = xdut.ph2d_off

run
set transient = $curplot
let sum = v(sump) - v(sumn)

* read point of each case, in the period after its inputs were last sampled
foreach case 1 2 3 4 5 6
    let start = $case * cycles * period
    meas tran t_fall when v($ph1_on)=$&half fall=1 td=$&start
    let t_read = t_fall + 10n
    meas tran v_read find sum at=$&t_read
    let sum_$case = v_read
    let read_$case = t_read * 1e9
    print sum_$case read_$case
end

* l2 stepped in the decision window of the sixth case, after its read
let start = 6 * cycles * period
meas tran t_fall when v($ph1_on)=$&half fall=1 td=$&start
meas tran t_window when v($ph1d_on)=$&half fall=1 td=$&start
let t_before = t_fall + 10n
let t_after = t_window - 2n
meas tran v_before find sum at=$&t_before
meas tran v_after find sum at=$&t_after
let window_gain = (v_after - v_before) / window_drive
let window_before_ns = (window_step - t_before) * 1e9
let window_after_ns = (t_after - window_step - 1n) * 1e9
print window_gain window_before_ns window_after_ns

* gate overlap on a 0.1 ns grid over the whole run
* the gate probes are interpolated onto a grid of their own, because the run's steps are uneven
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
