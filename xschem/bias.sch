v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=band0}
C {ipin.sym} -600 -670 0 0 {name=p2 lab=band1}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=band2}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=mode}
C {opin.sym} -600 -580 0 0 {name=p5 lab=vn}
C {opin.sym} -600 -550 0 0 {name=p6 lab=vp}
C {iopin.sym} -600 -520 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -490 0 0 {name=p8 lab=vss}
T {------------------------------------------------------------
bias.sch    PTAT and CTAT bias with band DAC
------------------------------------------------------------} -600 -1000 0 0 0.3 0.3 {}
T {PTAT and CTAT core} 0 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP1 l=1u w=8u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=va}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {1 um for matching, saturated at 1.14 V and -40 C} 90 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=MP2 l=1u w=8u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -520 0 1 {name=l5 lab=vb}
C {lab_pin.sym} -20 -550 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 20 -580 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -550 0 1 {name=l8 lab=vdd}
T {1 um for matching, saturated at 1.14 V and -40 C} 90 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 0 1 {name=l9 lab=va}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=va}
C {lab_pin.sym} 20 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=vss}
T {unit emitter} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -280 0 1 {name=l13 lab=vb}
C {lab_pin.sym} -20 -250 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 20 -220 0 1 {name=l15 lab=e2}
C {lab_pin.sym} 20 -250 0 1 {name=l16 lab=vss}
T {8 unit emitters} 90 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1a w=1u l=58.155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l17 lab=e2}
C {lab_pin.sym} 0 -70 0 1 {name=l18 lab=m2}
T {PTAT in fallback} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R1b w=1u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 20 0 1 {name=l19 lab=m2}
C {lab_pin.sym} 0 80 0 1 {name=l20 lab=vss}
T {added when compensated: a PTAT share of 27%, chosen for tt and ff together} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=m2}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=moden}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {shorts R1b in fallback} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=RC1a w=0.5u l=219.643u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -730 0 1 {name=l25 lab=va}
C {lab_pin.sym} 300 -670 0 1 {name=l26 lab=vss}
T {CTAT, both modes} 390 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -550 0 0 {name=RC1b w=0.5u l=219.643u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -580 0 1 {name=l27 lab=vb}
C {lab_pin.sym} 300 -520 0 1 {name=l28 lab=vss}
T {matches RC1a} 390 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l41 lab=moden}
C {lab_pin.sym} 280 200 0 0 {name=l42 lab=mode}
C {lab_pin.sym} 320 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l44 lab=vdd}
T {mode inverter} 390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=l45 lab=moden}
C {lab_pin.sym} 280 350 0 0 {name=l46 lab=mode}
C {lab_pin.sym} 320 380 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 350 0 1 {name=l48 lab=vss}
T {mode inverter} 390 340 0 0 0.2 0.2 {}
T {Amplifier and start-up} 700 -820 0 0 0.3 0.3 {}
T {MA1 is the non-inverting input. The loop through vb has the higher
impedance, so it outweighs the positive loop through va.} 700 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -550 0 0 {name=MA1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -580 0 1 {name=l49 lab=od}
C {lab_pin.sym} 680 -550 0 0 {name=l50 lab=vb}
C {lab_pin.sym} 720 -520 0 1 {name=l51 lab=ot}
C {lab_pin.sym} 720 -550 0 1 {name=l52 lab=vss}
T {input pair, small on vb} 790 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MA2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l53 lab=pg}
C {lab_pin.sym} 680 -400 0 0 {name=l54 lab=va}
C {lab_pin.sym} 720 -370 0 1 {name=l55 lab=ot}
C {lab_pin.sym} 720 -400 0 1 {name=l56 lab=vss}
T {input pair} 790 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=MA3 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 0 1 {name=l57 lab=od}
C {lab_pin.sym} 680 -700 0 0 {name=l58 lab=od}
C {lab_pin.sym} 720 -730 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 720 -700 0 1 {name=l60 lab=vdd}
T {load, density of MP1} 790 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MA4 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=l61 lab=pg}
C {lab_pin.sym} 980 -700 0 0 {name=l62 lab=od}
C {lab_pin.sym} 1020 -730 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 -700 0 1 {name=l64 lab=vdd}
T {load} 1090 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -250 0 0 {name=RT w=0.5u l=116.497u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -280 0 1 {name=l65 lab=ot}
C {lab_pin.sym} 700 -220 0 1 {name=l66 lab=vss}
T {tail, no headroom for a device} 790 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MU1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l67 lab=su}
C {lab_pin.sym} 680 -100 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 720 -130 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l70 lab=vdd}
T {weak pull-up, a tenth of Q1} 790 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 50 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 20 0 1 {name=l71 lab=su}
C {lab_pin.sym} 680 50 0 0 {name=l72 lab=va}
C {lab_pin.sym} 720 80 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 720 50 0 1 {name=l74 lab=vss}
T {releases once Q1 conducts} 790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l75 lab=pg}
C {lab_pin.sym} 680 200 0 0 {name=l76 lab=su}
C {lab_pin.sym} 720 230 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l78 lab=vss}
T {pulls the mirror gates low} 790 190 0 0 0.2 0.2 {}
T {Band DAC} 1400 -820 0 0 0.3 0.3 {}
T {Segments sit 8 to 22% above powers of 1.29 because the output
conductance of the NMOS mirror compresses every step.} 1400 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=MD1 l=1u w=8u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=l79 lab=nd}
C {lab_pin.sym} 1380 -700 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 1420 -730 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1420 -700 0 1 {name=l82 lab=vdd}
T {copy of MP1} 1490 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -550 0 0 {name=MD2 l=1u w=3.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -520 0 1 {name=l83 lab=d1}
C {lab_pin.sym} 1380 -550 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 1420 -580 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1420 -550 0 1 {name=l86 lab=vdd}
T {band0 segment, 0.39 of MD1} 1490 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l87 lab=nd}
C {lab_pin.sym} 1380 -400 0 0 {name=l88 lab=band0}
C {lab_pin.sym} 1420 -430 0 1 {name=l89 lab=d1}
C {lab_pin.sym} 1420 -400 0 1 {name=l90 lab=vdd}
T {switch} 1490 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -700 0 0 {name=MD3 l=1u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 1 {name=l91 lab=nd}
C {lab_pin.sym} 1680 -700 0 0 {name=l92 lab=nd}
C {lab_pin.sym} 1720 -670 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1720 -700 0 1 {name=l94 lab=vss}
T {1 um: nd settles in 2 ns} 1790 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -550 0 0 {name=MD4 l=1u w=3.65u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -580 0 1 {name=l95 lab=d2}
C {lab_pin.sym} 1680 -550 0 0 {name=l96 lab=nd}
C {lab_pin.sym} 1720 -520 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1720 -550 0 1 {name=l98 lab=vss}
T {band1 segment, 0.91 of MD3} 1790 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l99 lab=nd}
C {lab_pin.sym} 1680 -400 0 0 {name=l100 lab=band1}
C {lab_pin.sym} 1720 -370 0 1 {name=l101 lab=d2}
C {lab_pin.sym} 1720 -400 0 1 {name=l102 lab=vss}
T {switch} 1790 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -700 0 0 {name=MD5 l=1u w=18.2u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 1 {name=l103 lab=vp}
C {lab_pin.sym} 1980 -700 0 0 {name=l104 lab=nd}
C {lab_pin.sym} 2020 -670 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2020 -700 0 1 {name=l106 lab=vss}
T {sets I0 with MD6} 2090 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -550 0 0 {name=MD6 l=1u w=43.3u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -580 0 1 {name=l107 lab=d3}
C {lab_pin.sym} 1980 -550 0 0 {name=l108 lab=nd}
C {lab_pin.sym} 2020 -520 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2020 -550 0 1 {name=l110 lab=vss}
T {band2 segment, 2.38 of MD5} 2090 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l111 lab=vp}
C {lab_pin.sym} 1980 -400 0 0 {name=l112 lab=b2n}
C {lab_pin.sym} 2020 -370 0 1 {name=l113 lab=d3}
C {lab_pin.sym} 2020 -400 0 1 {name=l114 lab=vss}
T {switch} 2090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -220 0 1 {name=l115 lab=b2n}
C {lab_pin.sym} 1980 -250 0 0 {name=l116 lab=band2}
C {lab_pin.sym} 2020 -280 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2020 -250 0 1 {name=l118 lab=vdd}
T {band2 inverter} 2090 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l119 lab=b2n}
C {lab_pin.sym} 1980 -100 0 0 {name=l120 lab=band2}
C {lab_pin.sym} 2020 -70 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l122 lab=vss}
T {band2 inverter} 2090 -110 0 0 0.2 0.2 {}
T {Outputs} 2400 -820 0 0 0.3 0.3 {}
T {The diode sizes are the interface with the line cells. Band steps
settle with the diode gm against the gate load of the cells.} 2400 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MO1 l=0.2u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 1 {name=l123 lab=vp}
C {lab_pin.sym} 2380 -700 0 0 {name=l124 lab=vp}
C {lab_pin.sym} 2420 -730 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2420 -700 0 1 {name=l126 lab=vdd}
T {4 units, as a cell stage} 2490 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -550 0 0 {name=MO2 l=0.2u w=8.4u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -520 0 1 {name=l127 lab=vn}
C {lab_pin.sym} 2380 -550 0 0 {name=l128 lab=vp}
C {lab_pin.sym} 2420 -580 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2420 -550 0 1 {name=l130 lab=vdd}
T {7 units: 1.75 I_band into vn, so vn settles about as fast as vp and the NMOS units carry 7/8 of I_band, which evens rise and fall on the slow bands} 2490 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MO3 l=0.52u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l131 lab=vn}
C {lab_pin.sym} 2380 -400 0 0 {name=l132 lab=vn}
C {lab_pin.sym} 2420 -370 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2420 -400 0 1 {name=l134 lab=vss}
T {8 units} 2490 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -700 0 0 {name=CVP model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -730 0 1 {name=l135 lab=vp}
C {lab_pin.sym} 2700 -670 0 1 {name=l136 lab=vdd}
T {vp to its own rail, 0.1 pF: the starving gates already tie vp to vdd} 2790 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -550 0 0 {name=CVN model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -580 0 1 {name=l137 lab=vn}
C {lab_pin.sym} 2700 -520 0 1 {name=l138 lab=vss}
T {vn to its own rail, 0.1 pF} 2790 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -550 0 0 {name=CPG model=cap_cmim w=31.623u l=31.623u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -580 0 1 {name=l139 lab=pg}
C {lab_pin.sym} 1000 -520 0 1 {name=l140 lab=vdd}
T {dominant pole, stops ringing} 1090 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -400 0 0 {name=Cwire_pg value=3f}
C {lab_pin.sym} 2700 -430 0 1 {name=l141 lab=pg}
C {lab_pin.sym} 2700 -370 0 1 {name=l142 lab=vss}
T {estimated wire, pg to three mirror gates} 2790 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -250 0 0 {name=Cwire_nd value=2f}
C {lab_pin.sym} 2700 -280 0 1 {name=l143 lab=nd}
C {lab_pin.sym} 2700 -220 0 1 {name=l144 lab=vss}
T {estimated wire, nd to four mirror gates} 2790 -260 0 0 0.2 0.2 {}
