v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 40 80 40 {}
L 4 -80 -60 -80 40 {}
L 4 80 -60 80 40 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=in dir=in}
L 4 -100 -30 -80 -30 {}
T {in} -75 -36 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
L 4 80 -30 100 -30 {}
T {out} 75 -36 0 1 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vn dir=in}
L 4 -100 -10 -80 -10 {}
T {vn} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vp dir=in}
L 4 -100 10 -80 10 {}
T {vp} -75 4 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -56 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 4 24 0 0 0.15 0.15 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} -80 70 0 0 0.25 0.25 {}
