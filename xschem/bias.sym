v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=band0 dir=in}
L 4 -100 -40 -80 -40 {}
T {band0} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band1 dir=in}
L 4 -100 -20 -80 -20 {}
T {band1} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=band2 dir=in}
L 4 -100 0 -80 0 {}
T {band2} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=mode dir=in}
L 4 -100 20 -80 20 {}
T {mode} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vn dir=out}
L 4 80 -20 100 -20 {}
T {vn} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vp dir=out}
L 4 80 20 100 20 {}
T {vp} 75 14 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 5 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.25 0.25 {}
