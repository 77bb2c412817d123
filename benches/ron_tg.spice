tg_pair_test on-resistance at mid-rail, tt, 3.3 V, 27 C

* ron_tg.tcl lays both files in the run folder: the kit library at tt and a copy of the netlist
.include models.spice
.include tg_pair_test.spice

.temp 27

* supplies and gates
vvdd vdd 0 dc 3.3
vvss vss 0 dc 0
vctl ctl 0 dc 3.3
vctlb ctlb 0 dc 0

* ends 10 mV apart around 1.65 V
vap ap 0 dc 1.655
vbp bp 0 dc 1.645
van an 0 dc 1.655
vbn bn 0 dc 1.645

xdut ap an bp bn ctl ctlb vdd vss tg_pair_test

.control
op
let ron_p_ohm = 0.01 / (-i(vap))
let ron_n_ohm = 0.01 / (-i(van))
print ron_p_ohm
print ron_n_ohm
.endc

.end
