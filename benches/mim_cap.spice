mim_array_test capacitance at 1 MHz, tt, 27 C

* mim_cap.tcl lays both files in the run folder: the kit library at tt and a copy of the netlist
.include models.spice
.include mim_array_test.spice

.temp 27

* every port at ac ground until driven
vt1p t1p 0 dc 0 ac 0
vt1n t1n 0 dc 0 ac 0
vt2p t2p 0 dc 0 ac 0
vt2n t2n 0 dc 0 ac 0
vsump sump 0 dc 0 ac 0
vsumn sumn 0 dc 0 ac 0
vb1p b1p 0 dc 0 ac 0
vb1n b1n 0 dc 0 ac 0
vb2p b2p 0 dc 0 ac 0
vb2n b2n 0 dc 0 ac 0
vb3p b3p 0 dc 0 ac 0
vb3n b3n 0 dc 0 ac 0
vvss vss 0 dc 0 ac 0

xdut t1p t1n t2p t2n sump sumn b1p b1n b2p b2n b3p b3n vss mim_array_test

.control
* b1p driven
alter vb1p acmag=1
ac lin 1 1meg 1meg
let cf1_ff = 1e15 * abs(i(vt1p)) / (2 * pi * real(frequency))
let b1p_total_ff = 1e15 * abs(i(vb1p)) / (2 * pi * real(frequency))
let cf1_bottom_ff = b1p_total_ff - cf1_ff
alter vb1p acmag=0

* b2p driven
alter vb2p acmag=1
ac lin 1 1meg 1meg
let unit_ff = 1e15 * abs(i(vt2p)) / (2 * pi * real(frequency))
alter vb2p acmag=0

* t1p driven
alter vt1p acmag=1
ac lin 1 1meg 1meg
let t1p_total_ff = 1e15 * abs(i(vt1p)) / (2 * pi * real(frequency))
let cf1_top_ff = t1p_total_ff - ac1.cf1_ff

* figures
let cf1_ff = ac1.cf1_ff
let unit_ff = ac2.unit_ff
let cf1_bottom_ff = ac1.cf1_bottom_ff
print cf1_ff
print unit_ff
print cf1_bottom_ff
print cf1_top_ff
.endc

.end
