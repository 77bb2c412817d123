* matched transmission-gate pair, fingers as tg_pair draws them
.subckt tg_pair_$position ap an bp bn ctl ctlb vdd vss
[netlist::tg_fingers $position]
.ends
