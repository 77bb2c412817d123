v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1k each} -250 -140 0 0 0.2 0.2 {}
N -40 -150 -40 -190 {lab=vdd}
N 40 -150 40 -190 {lab=vcm}
N -160 -100 -180 -100 {lab=inp}
N -180 -100 -200 -100 {lab=inp}
N -160 -60 -180 -60 {lab=inn}
N -180 -60 -200 -60 {lab=inn}
N -160 -20 -180 -20 {lab=l1p}
N -180 -20 -200 -20 {lab=l1p}
N -160 20 -180 20 {lab=l1n}
N -180 20 -200 20 {lab=l1n}
N -160 60 -180 60 {lab=l2p}
N -180 60 -200 60 {lab=l2p}
N -160 100 -180 100 {lab=l2n}
N -180 100 -200 100 {lab=l2n}
N 160 -20 200 -20 {lab=sump}
N 200 -20 240 -20 {lab=sump}
N 160 20 200 20 {lab=sumn}
N 200 20 240 20 {lab=sumn}
N -100 150 -100 190 {lab=vss}
N -20 150 -20 200 {lab=ph1}
N -20 200 -20 250 {lab=ph1}
N 20 150 20 200 {lab=ph1d}
N 20 200 20 250 {lab=ph1d}
N 60 150 60 200 {lab=ph2}
N 60 200 60 250 {lab=ph2}
N 100 150 100 200 {lab=ph2d}
N 100 200 100 250 {lab=ph2d}
C {summer.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -40 -190 1 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 40 -190 1 0 {name=p2 lab=vcm}
C {devices/lab_wire.sym} -180 -100 0 0 {name=p3 lab=inp}
C {devices/lab_wire.sym} -180 -60 0 0 {name=p4 lab=inn}
C {devices/lab_wire.sym} -180 -20 0 0 {name=p5 lab=l1p}
C {devices/lab_wire.sym} -180 20 0 0 {name=p6 lab=l1n}
C {devices/lab_wire.sym} -180 60 0 0 {name=p7 lab=l2p}
C {devices/lab_wire.sym} -180 100 0 0 {name=p8 lab=l2n}
C {devices/res.sym} -230 -100 1 0 {name=rinp value=1k m=1 hide_texts=true}
C {devices/res.sym} -230 -60 1 0 {name=rinn value=1k m=1 hide_texts=true}
C {devices/res.sym} -230 -20 1 0 {name=rl1p value=1k m=1 hide_texts=true}
C {devices/res.sym} -230 20 1 0 {name=rl1n value=1k m=1 hide_texts=true}
C {devices/res.sym} -230 60 1 0 {name=rl2p value=1k m=1 hide_texts=true}
C {devices/res.sym} -230 100 1 0 {name=rl2n value=1k m=1 hide_texts=true}
C {devices/lab_pin.sym} -260 -100 0 0 {name=p9 lab=inp_src}
C {devices/lab_pin.sym} -260 -60 0 0 {name=p10 lab=inn_src}
C {devices/lab_pin.sym} -260 -20 0 0 {name=p11 lab=vcm}
C {devices/lab_pin.sym} -260 20 0 0 {name=p12 lab=vcm}
C {devices/lab_pin.sym} -260 60 0 0 {name=p13 lab=vcm}
C {devices/lab_pin.sym} -260 100 0 0 {name=p14 lab=vcm}
C {devices/capa.sym} 240 -50 2 0 {name=cqp value=50f m=1}
C {devices/capa.sym} 240 50 0 0 {name=cqn value=50f m=1}
C {devices/lab_wire.sym} 200 -20 0 0 {name=p15 lab=sump}
C {devices/lab_wire.sym} 200 20 0 0 {name=p16 lab=sumn}
C {devices/lab_pin.sym} 240 -80 1 0 {name=p17 lab=vss}
C {devices/lab_pin.sym} 240 80 3 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} -100 190 3 1 {name=p19 lab=vss}
C {devices/lab_wire.sym} -20 200 3 0 {name=p20 lab=ph1}
C {devices/lab_wire.sym} 20 200 3 0 {name=p21 lab=ph1d}
C {devices/lab_wire.sym} 60 200 3 0 {name=p22 lab=ph2}
C {devices/lab_wire.sym} 100 200 3 0 {name=p23 lab=ph2d}
C {phasegen.sym} 0 270 0 0 {name=xgen embed=true}
[
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist phasegen"
template="name=xgen"
}
V {}
S {}
E {}
L 4 -60 0 140 0 {}
L 4 140 0 140 60 {}
L 4 140 60 -60 60 {}
L 4 -60 60 -60 0 {}
L 4 -20 -20 -20 0 {}
L 4 20 -20 20 0 {}
L 4 60 -20 60 0 {}
L 4 100 -20 100 0 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=ph1 dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=ph2 dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=ph1d dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ph2d dir=out}
T {phasegen} 40 30 0 0 0.3 0.3 {hcenter=true}
T {@name} 145 40 0 0 0.25 0.25 {}
T {ph1} -20 5 0 0 0.2 0.2 {hcenter=true}
T {ph1d} 20 5 0 0 0.2 0.2 {hcenter=true}
T {ph2} 60 5 0 0 0.2 0.2 {hcenter=true}
T {ph2d} 100 5 0 0 0.2 0.2 {hcenter=true}
]
C {devices/vsource.sym} -860 -160 0 0 {name=vvdd value="dc \{vdd\}"}
C {devices/vsource.sym} -760 -160 0 0 {name=vvss value="dc 0"}
C {devices/vsource.sym} -660 -160 0 0 {name=vvcm value="dc \{vdd / 2\}"}
C {devices/lab_pin.sym} -860 -190 1 0 {name=p24 lab=vdd}
C {devices/lab_pin.sym} -760 -190 1 0 {name=p25 lab=vss}
C {devices/lab_pin.sym} -660 -190 1 0 {name=p26 lab=vcm}
C {devices/lab_pin.sym} -860 -130 3 1 {name=p27 lab=0}
C {devices/lab_pin.sym} -760 -130 3 1 {name=p28 lab=0}
C {devices/lab_pin.sym} -660 -130 3 1 {name=p29 lab=0}
C {devices/vsource.sym} -860 0 0 0 {name=vinp value="pwl(0 \{vdd / 2 + 0.25\} 599.5n \{vdd / 2 + 0.25\} 600.5n \{vdd / 2 - 0.25\})"}
C {devices/vsource.sym} -860 120 0 0 {name=vinn value="pwl(0 \{vdd / 2 - 0.25\} 599.5n \{vdd / 2 - 0.25\} 600.5n \{vdd / 2 + 0.25\})"}
C {devices/lab_pin.sym} -860 -30 1 0 {name=p30 lab=inp_src}
C {devices/lab_pin.sym} -860 90 1 0 {name=p31 lab=inn_src}
C {devices/lab_pin.sym} -860 30 3 1 {name=p32 lab=0}
C {devices/lab_pin.sym} -860 150 3 1 {name=p33 lab=0}
C {devices/code_shown.sym} -860 280 0 0 {name=bench only_toplevel=true value="
.include models.spice
.include summer.spice
.include phasegen.spice

.options reltol=1e-4
.csparam half=\{vdd / 2\}

* vinp and vinn are referred to ground, because under KLU a source that sits on vvcm
* and comes after it in the netlist takes about 40 Newton iterations a time point
* instead of 3 on the extracted summer

.tran 1n 1000n 0 5n

.control
run
let sum = v(sump) - v(sumn)
foreach case 1 2
  let start = $case * 400n
  meas tran t_fall when v(xdut.ph1_on)=$&half fall=1 td=$&start
  let t_read = t_fall + 10n
  meas tran v_read find sum at=$&t_read
  let sum_$case = v_read
  let read_$case = t_read * 1e9
  print sum_$case read_$case
end
.endc
"}
