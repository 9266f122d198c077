v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=in0}
C {ipin.sym} -700 -670 0 0 {name=p2 lab=in1}
C {ipin.sym} -700 -640 0 0 {name=p3 lab=in2}
C {ipin.sym} -700 -610 0 0 {name=p4 lab=in3}
C {ipin.sym} -700 -580 0 0 {name=p5 lab=sel0}
C {ipin.sym} -700 -550 0 0 {name=p6 lab=sel1}
C {ipin.sym} -700 -520 0 0 {name=p7 lab=fine0}
C {ipin.sym} -700 -490 0 0 {name=p8 lab=fine1}
C {ipin.sym} -700 -460 0 0 {name=p9 lab=fine2}
C {ipin.sym} -700 -430 0 0 {name=p10 lab=fine3}
C {ipin.sym} -700 -400 0 0 {name=p11 lab=fine4}
C {ipin.sym} -700 -370 0 0 {name=p12 lab=vn}
C {ipin.sym} -700 -340 0 0 {name=p13 lab=vp}
C {opin.sym} -700 -310 0 0 {name=p14 lab=out}
C {iopin.sym} -700 -280 0 0 {name=p15 lab=vdd}
C {iopin.sym} -700 -250 0 0 {name=p16 lab=vss}
T {fine_stage: last mux level, starved stage with switched MIM loads, output stage} -700 -800 0 0 0.3 0.3 {}
T {The starved stage switches have the cell's W/L times 1.3 at twice the length, so the fine step keeps the same} -700 -770 0 0 0.2 0.2 {}
T {share of switch delay as the cell delay, and K = tau/delta holds over bands and corners.} -700 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPS0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=l18 lab=sel0b}
C {lab_pin.sym} -320 -300 0 0 {name=l19 lab=sel0}
C {lab_pin.sym} -280 -300 0 1 {name=l20 lab=vdd}
T {like a register output, so both TG gates hold alike} -230 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=MNS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -210 0 1 {name=l21 lab=sel0b}
C {lab_pin.sym} -280 -150 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -320 -180 0 0 {name=l23 lab=sel0}
C {lab_pin.sym} -280 -180 0 1 {name=l24 lab=vss}
T {static select} -230 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -20 0 0 {name=MPS1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -50 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -280 10 0 1 {name=l26 lab=sel1b}
C {lab_pin.sym} -320 -20 0 0 {name=l27 lab=sel1}
C {lab_pin.sym} -280 -20 0 1 {name=l28 lab=vdd}
T {like a register output} -230 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l29 lab=sel1b}
C {lab_pin.sym} -280 130 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -320 100 0 0 {name=l31 lab=sel1}
C {lab_pin.sym} -280 100 0 1 {name=l32 lab=vss}
T {static select} -230 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MNA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l33 lab=u0}
C {lab_pin.sym} 220 -270 0 1 {name=l34 lab=in0}
C {lab_pin.sym} 180 -300 0 0 {name=l35 lab=sel0b}
C {lab_pin.sym} 220 -300 0 1 {name=l36 lab=vss}
T {TG, same size at both levels} 270 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MPA0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l37 lab=in0}
C {lab_pin.sym} 220 -150 0 1 {name=l38 lab=u0}
C {lab_pin.sym} 180 -180 0 0 {name=l39 lab=sel0}
C {lab_pin.sym} 220 -180 0 1 {name=l40 lab=vdd}
T {TG} 270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l41 lab=u0}
C {lab_pin.sym} 520 -270 0 1 {name=l42 lab=in1}
C {lab_pin.sym} 480 -300 0 0 {name=l43 lab=sel0}
C {lab_pin.sym} 520 -300 0 1 {name=l44 lab=vss}
T {TG} 570 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=MPA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 1 {name=l45 lab=in1}
C {lab_pin.sym} 520 -150 0 1 {name=l46 lab=u0}
C {lab_pin.sym} 480 -180 0 0 {name=l47 lab=sel0b}
C {lab_pin.sym} 520 -180 0 1 {name=l48 lab=vdd}
T {TG} 570 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l49 lab=u1}
C {lab_pin.sym} 820 -270 0 1 {name=l50 lab=in2}
C {lab_pin.sym} 780 -300 0 0 {name=l51 lab=sel0b}
C {lab_pin.sym} 820 -300 0 1 {name=l52 lab=vss}
T {TG} 870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MPA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l53 lab=in2}
C {lab_pin.sym} 820 -150 0 1 {name=l54 lab=u1}
C {lab_pin.sym} 780 -180 0 0 {name=l55 lab=sel0}
C {lab_pin.sym} 820 -180 0 1 {name=l56 lab=vdd}
T {TG} 870 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MNA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l57 lab=u1}
C {lab_pin.sym} 1120 -270 0 1 {name=l58 lab=in3}
C {lab_pin.sym} 1080 -300 0 0 {name=l59 lab=sel0}
C {lab_pin.sym} 1120 -300 0 1 {name=l60 lab=vss}
T {TG} 1170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -180 0 0 {name=MPA3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 1 {name=l61 lab=in3}
C {lab_pin.sym} 1120 -150 0 1 {name=l62 lab=u1}
C {lab_pin.sym} 1080 -180 0 0 {name=l63 lab=sel0b}
C {lab_pin.sym} 1120 -180 0 1 {name=l64 lab=vdd}
T {TG} 1170 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MNB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l65 lab=v}
C {lab_pin.sym} 1420 -270 0 1 {name=l66 lab=u0}
C {lab_pin.sym} 1380 -300 0 0 {name=l67 lab=sel1b}
C {lab_pin.sym} 1420 -300 0 1 {name=l68 lab=vss}
T {TG} 1470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MPB0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 1 {name=l69 lab=u0}
C {lab_pin.sym} 1420 -150 0 1 {name=l70 lab=v}
C {lab_pin.sym} 1380 -180 0 0 {name=l71 lab=sel1}
C {lab_pin.sym} 1420 -180 0 1 {name=l72 lab=vdd}
T {TG} 1470 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=MNB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l73 lab=v}
C {lab_pin.sym} 1720 -270 0 1 {name=l74 lab=u1}
C {lab_pin.sym} 1680 -300 0 0 {name=l75 lab=sel1}
C {lab_pin.sym} 1720 -300 0 1 {name=l76 lab=vss}
T {TG} 1770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -180 0 0 {name=MPB1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l77 lab=u1}
C {lab_pin.sym} 1720 -150 0 1 {name=l78 lab=v}
C {lab_pin.sym} 1680 -180 0 0 {name=l79 lab=sel1b}
C {lab_pin.sym} 1720 -180 0 1 {name=l80 lab=vdd}
T {TG} 1770 -190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -240 0 0 {name=Cwire_v value=2f m=1}
C {lab_pin.sym} 2100 -270 0 1 {name=l81 lab=v}
C {lab_pin.sym} 2100 -210 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPR l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l84 lab=w}
C {lab_pin.sym} 180 100 0 0 {name=l85 lab=v}
C {lab_pin.sym} 220 100 0 1 {name=l86 lab=vdd}
T {restores the edge after two TGs} 270 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MNR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l87 lab=w}
C {lab_pin.sym} 220 250 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 180 220 0 0 {name=l89 lab=v}
C {lab_pin.sym} 220 220 0 1 {name=l90 lab=vss}
T {weak N: equal rise and fall at out} 270 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 40 0 0 {name=MPSF l=0.5u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 820 70 0 1 {name=l92 lab=af}
C {lab_pin.sym} 780 40 0 0 {name=l93 lab=vp}
C {lab_pin.sym} 820 40 0 1 {name=l94 lab=vdd}
T {starving, 12 x I_band: 96u for equal rise and fall steps} 870 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MPF l=0.26u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l95 lab=af}
C {lab_pin.sym} 820 190 0 1 {name=l96 lab=f}
C {lab_pin.sym} 780 160 0 0 {name=l97 lab=w}
C {lab_pin.sym} 820 160 0 1 {name=l98 lab=vdd}
T {switch, P/N 3 for equal floor} 870 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MNF l=0.26u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l99 lab=f}
C {lab_pin.sym} 820 310 0 1 {name=l100 lab=bf}
C {lab_pin.sym} 780 280 0 0 {name=l101 lab=w}
C {lab_pin.sym} 820 280 0 1 {name=l102 lab=vss}
T {switch, 4x a cell's area} 870 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNSF l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l103 lab=bf}
C {lab_pin.sym} 820 430 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l105 lab=vn}
C {lab_pin.sym} 820 400 0 1 {name=l106 lab=vss}
T {starving, 10 x I_band, 4x a cell's area} 870 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 100 0 0 {name=Cwire_f value=3f m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l107 lab=f}
C {lab_pin.sym} 1500 130 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=CF0 model=cap_cmim w=1.36e-6 l=1.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l109 lab=f}
C {lab_pin.sym} 1700 230 0 1 {name=l110 lab=c0}
T {LSB, sets K} 1740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MNC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l111 lab=c0}
C {lab_pin.sym} 1700 350 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1660 320 0 0 {name=l113 lab=fine0}
C {lab_pin.sym} 1700 320 0 1 {name=l114 lab=vss}
T {width tracks the cap, so every bit has the same RC} 1750 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CF1 model=cap_cmim w=1.95e-6 l=1.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l115 lab=f}
C {lab_pin.sym} 2000 230 0 1 {name=l116 lab=c1}
T {2 LSB} 2040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 320 0 0 {name=MNC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 290 0 1 {name=l117 lab=c1}
C {lab_pin.sym} 2000 350 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1960 320 0 0 {name=l119 lab=fine1}
C {lab_pin.sym} 2000 320 0 1 {name=l120 lab=vss}
T {2 x bit 0} 2050 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 200 0 0 {name=CF2 model=cap_cmim w=2.78e-6 l=2.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 1 {name=l121 lab=f}
C {lab_pin.sym} 2300 230 0 1 {name=l122 lab=c2}
T {4 LSB} 2340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 320 0 0 {name=MNC2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 290 0 1 {name=l123 lab=c2}
C {lab_pin.sym} 2300 350 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 2260 320 0 0 {name=l125 lab=fine2}
C {lab_pin.sym} 2300 320 0 1 {name=l126 lab=vss}
T {4 x bit 0} 2350 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 200 0 0 {name=CF3 model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 170 0 1 {name=l127 lab=f}
C {lab_pin.sym} 2600 230 0 1 {name=l128 lab=c3}
T {8 LSB} 2640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 320 0 0 {name=MNC3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 290 0 1 {name=l129 lab=c3}
C {lab_pin.sym} 2600 350 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2560 320 0 0 {name=l131 lab=fine3}
C {lab_pin.sym} 2600 320 0 1 {name=l132 lab=vss}
T {8 x bit 0} 2650 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 200 0 0 {name=CF4 model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 170 0 1 {name=l133 lab=f}
C {lab_pin.sym} 2900 230 0 1 {name=l134 lab=c4}
T {16 LSB} 2940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 320 0 0 {name=MNC4 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 290 0 1 {name=l135 lab=c4}
C {lab_pin.sym} 2900 350 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2860 320 0 0 {name=l137 lab=fine4}
C {lab_pin.sym} 2900 320 0 1 {name=l138 lab=vss}
T {16 x bit 0} 2950 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 520 0 0 {name=MPO1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 490 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1720 550 0 1 {name=l140 lab=g}
C {lab_pin.sym} 1680 520 0 0 {name=l141 lab=f}
C {lab_pin.sym} 1720 520 0 1 {name=l142 lab=vdd}
T {light load on the fine node} 1770 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 640 0 0 {name=MNO1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 610 0 1 {name=l143 lab=g}
C {lab_pin.sym} 1720 670 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1680 640 0 0 {name=l145 lab=f}
C {lab_pin.sym} 1720 640 0 1 {name=l146 lab=vss}
T {low threshold: equal rise and fall steps} 1770 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MPO2 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2120 550 0 1 {name=l148 lab=out}
C {lab_pin.sym} 2080 520 0 0 {name=l149 lab=g}
C {lab_pin.sym} 2120 520 0 1 {name=l150 lab=vdd}
T {drives two standard input stages} 2170 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNO2 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l151 lab=out}
C {lab_pin.sym} 2120 670 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2080 640 0 0 {name=l153 lab=g}
C {lab_pin.sym} 2120 640 0 1 {name=l154 lab=vss}
T {about 80 fF of load} 2170 630 0 0 0.2 0.2 {}
