[[cell]]
name = "tg_pair_test"
layout = "build/gds/tg_pair_test.gds"
ports = "ap an bp bn ctl ctlb vdd vss"
