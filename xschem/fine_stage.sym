v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 140 80 140 {}
L 4 -80 -160 -80 140 {}
L 4 80 -160 80 140 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=in0 dir=in}
L 4 -100 -130 -80 -130 {}
T {in0} -75 -136 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=in1 dir=in}
L 4 -100 -110 -80 -110 {}
T {in1} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=in2 dir=in}
L 4 -100 -90 -80 -90 {}
T {in2} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=in3 dir=in}
L 4 -100 -70 -80 -70 {}
T {in3} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=sel0 dir=in}
L 4 -100 -50 -80 -50 {}
T {sel0} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=sel1 dir=in}
L 4 -100 -30 -80 -30 {}
T {sel1} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=fine0 dir=in}
L 4 -100 -10 -80 -10 {}
T {fine0} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=fine1 dir=in}
L 4 -100 10 -80 10 {}
T {fine1} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=fine2 dir=in}
L 4 -100 30 -80 30 {}
T {fine2} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=fine3 dir=in}
L 4 -100 50 -80 50 {}
T {fine3} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=fine4 dir=in}
L 4 -100 70 -80 70 {}
T {fine4} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vn dir=in}
L 4 -100 90 -80 90 {}
T {vn} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vp dir=in}
L 4 -100 110 -80 110 {}
T {vp} -75 104 0 0 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=out dir=out}
L 4 80 -130 100 -130 {}
T {out} 75 -136 0 1 0.15 0.15 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
T {vdd} 4 -156 0 0 0.15 0.15 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} 4 124 0 0 0.15 0.15 {}
T {@symname} -80 -200 0 0 0.25 0.25 {}
T {@name} -80 170 0 0 0.25 0.25 {}
