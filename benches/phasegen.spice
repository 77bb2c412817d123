phase generator: the eight edges of the third period and the levels of each phase

* phasegen.tcl lays the corner's models, the generator and its period in the run folder
.include models.spice
.include phasegen.spice
.include period.spice

.csparam half={vdd / 2}
.csparam third={2 * period}
.csparam ramp_half={ramp / 2}

xgen ph1 ph2 ph1d ph2d phasegen

* the load of one summer phase input
cph1 ph1 0 10f
cph2 ph2 0 10f
cph1d ph1d 0 10f
cph2d ph2d 0 10f

.tran 0.1n {3 * period}

.control
run

* edge starts, from the 50 % point less half the ramp
foreach phase ph1 ph1d ph2 ph2d
    meas tran cross_rise when v($phase)=$&half rise=1 td=$&third
    meas tran cross_fall when v($phase)=$&half fall=1 td=$&third
    let {$phase}_rise_ns = (cross_rise - ramp_half - third) * 1e9
    let {$phase}_fall_ns = (cross_fall - ramp_half - third) * 1e9
    meas tran level_high max v($phase) from=$&third
    meas tran level_low min v($phase) from=$&third
    let {$phase}_high_v = level_high
    let {$phase}_low_v = level_low
    print {$phase}_rise_ns {$phase}_fall_ns {$phase}_high_v {$phase}_low_v
end
.endc

.end
