v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {summer.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -20 150 3 1 {name=p_ph1 lab=ph1}
C {devices/lab_pin.sym} 20 150 3 1 {name=p_ph1d lab=ph1d}
C {devices/lab_pin.sym} 60 150 3 1 {name=p_ph2 lab=ph2}
C {devices/lab_pin.sym} 100 150 3 1 {name=p_ph2d lab=ph2d}
