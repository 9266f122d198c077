v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 -80 200 80 200 {}
L 4 -80 -200 -80 200 {}
L 4 80 -200 80 200 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=tap1 dir=in}
L 4 -100 -170 -80 -170 {}
T {tap1} -75 -176 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=tap2 dir=in}
L 4 -100 -150 -80 -150 {}
T {tap2} -75 -156 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=tap3 dir=in}
L 4 -100 -130 -80 -130 {}
T {tap3} -75 -136 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=tap4 dir=in}
L 4 -100 -110 -80 -110 {}
T {tap4} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=tap5 dir=in}
L 4 -100 -90 -80 -90 {}
T {tap5} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=tap6 dir=in}
L 4 -100 -70 -80 -70 {}
T {tap6} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=tap7 dir=in}
L 4 -100 -50 -80 -50 {}
T {tap7} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=tap8 dir=in}
L 4 -100 -30 -80 -30 {}
T {tap8} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=tap9 dir=in}
L 4 -100 -10 -80 -10 {}
T {tap9} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=tap10 dir=in}
L 4 -100 10 -80 10 {}
T {tap10} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=tap11 dir=in}
L 4 -100 30 -80 30 {}
T {tap11} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=tap12 dir=in}
L 4 -100 50 -80 50 {}
T {tap12} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=tap13 dir=in}
L 4 -100 70 -80 70 {}
T {tap13} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=tap14 dir=in}
L 4 -100 90 -80 90 {}
T {tap14} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=tap15 dir=in}
L 4 -100 110 -80 110 {}
T {tap15} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=tap16 dir=in}
L 4 -100 130 -80 130 {}
T {tap16} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=sel2 dir=in}
L 4 -100 150 -80 150 {}
T {sel2} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=sel3 dir=in}
L 4 -100 170 -80 170 {}
T {sel3} -75 164 0 0 0.15 0.15 {}
B 5 97.5 -172.5 102.5 -167.5 {name=out0 dir=out}
L 4 80 -170 100 -170 {}
T {out0} 75 -176 0 1 0.15 0.15 {}
B 5 97.5 -152.5 102.5 -147.5 {name=out1 dir=out}
L 4 80 -150 100 -150 {}
T {out1} 75 -156 0 1 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=out2 dir=out}
L 4 80 -130 100 -130 {}
T {out2} 75 -136 0 1 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=out3 dir=out}
L 4 80 -110 100 -110 {}
T {out3} 75 -116 0 1 0.15 0.15 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
L 4 0 -220 0 -200 {}
T {vdd} 4 -196 0 0 0.15 0.15 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 200 0 220 {}
T {vss} 4 184 0 0 0.15 0.15 {}
T {@symname} -80 -240 0 0 0.25 0.25 {}
T {@name} -80 230 0 0 0.25 0.25 {}
