summer island capacitance without the MiM units at 1 MHz, tt, 3.3 V, 27 C

* cpar.tcl lays both files in the run folder: the kit library at tt and the netlist without its mim lines
.include models.spice
.include summer.spice

.temp 27
.options klu

* supplies and common mode
vvdd vdd 0 dc 3.3
vvss vss 0 dc 0
vvcm vcm 0 dc 1.65

* inputs held at vcm through 1 kOhm
rinp inp vcm 1k
rinn inn vcm 1k
rl1p l1p vcm 1k
rl1n l1n vcm 1k
rl2p l2p vcm 1k
rl2n l2n vcm 1k

* phases in ph1
vph1 ph1 0 dc 3.3
vph1d ph1d 0 dc 3.3
vph2 ph2 0 dc 0
vph2d ph2d 0 dc 0

* summing nodes at ac ground until driven
vsump sump 0 dc 1.65 ac 0
vsumn sumn 0 dc 1.65 ac 0

* plate probes, open until the plate runs
* cpar.tcl adds t1p t2p t1n t2n to the ports of summer; a plate the netlist does not name stays unconnected.
vt1p t1p_probe 0 dc 1.65 ac 0
vt2p t2p_probe 0 dc 1.65 ac 0
vt1n t1n_probe 0 dc 1.65 ac 0
vt2n t2n_probe 0 dc 1.65 ac 0
rt1p t1p_probe t1p 1e15
rt2p t2p_probe t2p 1e15
rt1n t1n_probe t1n 1e15
rt2n t2n_probe t2n 1e15

xdut vdd vss vcm inp inn l1p l1n l2p l2n sump sumn ph1 ph2 ph1d ph2d t1p t2p t1n t2n summer

.control
* the closed summing gates (about 1.1 kOhm against a few tens of fF on t1p and t2p) settle in
* tens of ps, so at 1 MHz both plates carry the ac voltage of the summing node to within 1e-3.
* capacitance is read from the imaginary part, which leaves out every conductance on the island.
let omega = 2 * pi * 1e6

* p island
alter vsump acmag=1
ac lin 1 1meg 1meg
let cpar_p_ff = -1e15 * imag(i(vsump)) / omega
print cpar_p_ff
alter vsump acmag=0

* n island
alter vsumn acmag=1
ac lin 1 1meg 1meg
let cpar_n_ff = -1e15 * imag(i(vsumn)) / omega
print cpar_n_ff
alter vsumn acmag=0

* both islands in antiphase, as the differential sum sees them
* a capacitance between the p and n islands counts twice here, once from each side.
alter vsump acmag=1
alter vsumn acmag=1
alter vsumn acphase=180
ac lin 1 1meg 1meg
let cdiff_p_ff = -1e15 * imag(i(vsump)) / omega
let cdiff_n_ff = -1e15 * imag(i(vsumn) * exp(-j(pi))) / omega
print cdiff_p_ff
print cdiff_n_ff
alter vsump acmag=0
alter vsumn acmag=0
alter vsumn acphase=0

* plates with the summing gates open
* with ph1d low each plate sees the open switch terminals and its wiring, which Ct1 and Ct2 count.
alter vph1d dc=0
alter rt1p resistance=1e-3
alter rt2p resistance=1e-3
alter rt1n resistance=1e-3
alter rt2n resistance=1e-3
foreach plate t1p t2p t1n t2n
    alter v$plate acmag=1
    ac lin 1 1meg 1meg
    let c{$plate}_ff = -1e15 * imag(i(v$plate)) / omega
    print c{$plate}_ff
    alter v$plate acmag=0
end
.endc

.end
