* three-input bidirectional-sampling summer, p half on the p nets and its mirror on the n nets
.subckt summer vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d

* phase drivers: buffer, then the gate phase, then its complement for the pfets
[netlist::inverter ph1a ph1 ph1_buf]
[netlist::inverter ph1b ph1_buf ph1_on]
[netlist::inverter ph1da ph1d ph1d_buf]
[netlist::inverter ph1db ph1d_buf ph1d_on]
[netlist::inverter ph1dc ph1d_on ph1d_off]
[netlist::inverter ph2a ph2 ph2_buf]
[netlist::inverter ph2b ph2_buf ph2_on]
[netlist::inverter ph2c ph2_on ph2_off]
[netlist::inverter ph2da ph2d ph2d_buf]
[netlist::inverter ph2db ph2d_buf ph2d_on]
[netlist::inverter ph2dc ph2d_on ph2d_off]

* sampling in ph2 and ph2d
xs1_in inp inn t1p t1n ph2d_on ph2d_off vdd vss tg_pair_s1_in
xs1_bot inn inp b1p b1n ph2_on ph2_off vdd vss tg_pair_s1_bot
xs2_in l1p l1n t2p t2n ph2d_on ph2d_off vdd vss tg_pair_s2_in
xs2_bot l1n l1p b2p b2n ph2_on ph2_off vdd vss tg_pair_s2_bot
[netlist::nfet s3_cmp b3p ph2_on vcm s3_cm]
[netlist::nfet s3_cmn b3n ph2_on vcm s3_cm]
[netlist::nfet rstp sump ph2_on vcm rst]
[netlist::nfet rstn sumn ph2_on vcm rst]

* summing in ph1 and ph1d
[netlist::nfet s1_cmp b1p ph1_on vcm s1_cm]
[netlist::nfet s1_cmn b1n ph1_on vcm s1_cm]
[netlist::nfet s2_cmp b2p ph1_on vcm s2_cm]
[netlist::nfet s2_cmn b2n ph1_on vcm s2_cm]
xs1_sum t1p t1n sump sumn ph1d_on ph1d_off vdd vss tg_pair_s1_sum
xs2_sum t2p t2n sump sumn ph1d_on ph1d_off vdd vss tg_pair_s2_sum
xs3_sum l2p l2n b3p b3n ph1d_on ph1d_off vdd vss tg_pair_s3_sum

* capacitors, cp included
xarray t1p t1n t2p t2n sump sumn b1p b1n b2p b2n b3p b3n vss mim_array
.ends
