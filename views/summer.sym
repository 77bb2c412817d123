v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist summer"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -130 140 -130 {}
L 4 140 -130 140 130 {}
L 4 140 130 -140 130 {}
L 4 -140 130 -140 -130 {}
L 4 -40 -150 -40 -130 {}
L 4 40 -150 40 -130 {}
L 4 -160 -100 -140 -100 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 20 -140 20 {}
L 4 -160 60 -140 60 {}
L 4 -160 100 -140 100 {}
L 4 140 -20 160 -20 {}
L 4 140 20 160 20 {}
L 4 -100 130 -100 150 {}
L 4 -20 130 -20 150 {}
L 4 20 130 20 150 {}
L 4 60 130 60 150 {}
L 4 100 130 100 150 {}
B 5 -42.5 -152.5 -37.5 -147.5 {name=vdd dir=inout}
B 5 -102.5 147.5 -97.5 152.5 {name=vss dir=inout}
B 5 37.5 -152.5 42.5 -147.5 {name=vcm dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=inp dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=inn dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=l1p dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=l1n dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=l2p dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=l2n dir=in}
B 5 157.5 -22.5 162.5 -17.5 {name=sump dir=out}
B 5 157.5 17.5 162.5 22.5 {name=sumn dir=out}
B 5 -22.5 147.5 -17.5 152.5 {name=ph1 dir=in}
B 5 57.5 147.5 62.5 152.5 {name=ph2 dir=in}
B 5 17.5 147.5 22.5 152.5 {name=ph1d dir=in}
B 5 97.5 147.5 102.5 152.5 {name=ph2d dir=in}
T {@symname} 0 -20 0 0 0.4 0.4 {hcenter=true}
T {@name} 145 -155 0 0 0.25 0.25 {}
T {vdd} -40 -125 0 0 0.2 0.2 {hcenter=true}
T {vcm} 40 -125 0 0 0.2 0.2 {hcenter=true}
T {inp} -135 -107 0 0 0.2 0.2 {}
T {inn} -135 -67 0 0 0.2 0.2 {}
T {l1p} -135 -27 0 0 0.2 0.2 {}
T {l1n} -135 13 0 0 0.2 0.2 {}
T {l2p} -135 53 0 0 0.2 0.2 {}
T {l2n} -135 93 0 0 0.2 0.2 {}
T {sump} 135 -27 0 1 0.2 0.2 {}
T {sumn} 135 13 0 1 0.2 0.2 {}
T {vss} -100 113 0 0 0.2 0.2 {hcenter=true}
T {ph1} -20 113 0 0 0.2 0.2 {hcenter=true}
T {ph1d} 20 113 0 0 0.2 0.2 {hcenter=true}
T {ph2} 60 113 0 0 0.2 0.2 {hcenter=true}
T {ph2d} 100 113 0 0 0.2 0.2 {hcenter=true}
