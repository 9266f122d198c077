v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 -50 0 -30 {}
T {vdd} 4 -26 0 0 0.15 0.15 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 30 0 50 {}
T {vss} 4 14 0 0 0.15 0.15 {}
T {@symname} -80 -70 0 0 0.25 0.25 {}
T {@name} -80 60 0 0 0.25 0.25 {}
