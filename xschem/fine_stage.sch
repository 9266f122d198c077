v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -900 0 0 {name=p1 lab=in0}
C {ipin.sym} -900 -870 0 0 {name=p2 lab=in1}
C {ipin.sym} -900 -840 0 0 {name=p3 lab=in2}
C {ipin.sym} -900 -810 0 0 {name=p4 lab=in3}
C {ipin.sym} -900 -780 0 0 {name=p5 lab=sel0}
C {ipin.sym} -900 -750 0 0 {name=p6 lab=sel1}
C {ipin.sym} -900 -720 0 0 {name=p7 lab=fine0}
C {ipin.sym} -900 -690 0 0 {name=p8 lab=fine1}
C {ipin.sym} -900 -660 0 0 {name=p9 lab=fine2}
C {ipin.sym} -900 -630 0 0 {name=p10 lab=fine3}
C {ipin.sym} -900 -600 0 0 {name=p11 lab=fine4}
C {ipin.sym} -900 -570 0 0 {name=p12 lab=vn}
C {ipin.sym} -900 -540 0 0 {name=p13 lab=vp}
C {opin.sym} -900 -510 0 0 {name=p14 lab=out}
C {iopin.sym} -900 -480 0 0 {name=p15 lab=vdd}
C {iopin.sym} -900 -450 0 0 {name=p16 lab=vss}
T {fine_stage: last mux level, two starved inverting stages with binary unit MIM loads, output stage} -900 -1100 0 0 0.3 0.3 {}
T {Both stages are equal, so each output edge holds one rising and one falling starved transition.} -900 -1050 0 0 0.2 0.2 {}
T {Every bit is made of unit capacitors and unit switches, so the load steps by one unit a code.} -900 -1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIsel1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=sel1b}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=sel1}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
T {like a register output} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNIsel1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l21 lab=sel1b}
C {lab_pin.sym} 20 150 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l23 lab=sel1}
C {lab_pin.sym} 20 120 0 1 {name=l24 lab=vss}
T {select complement} 70 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPIsel0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=sel0b}
C {lab_pin.sym} -20 240 0 0 {name=l27 lab=sel0}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vdd}
T {MPIsel0, MNIsel0: sel0 complement, as sel1} 70 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNIsel0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=sel0b}
C {lab_pin.sym} 20 390 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l31 lab=sel0}
C {lab_pin.sym} 20 360 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPD0a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l34 lab=em0}
C {lab_pin.sym} -20 480 0 0 {name=l35 lab=sel1}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=vdd}
T {NOR2: one-hot select} 70 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD0b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=em0}
C {lab_pin.sym} 20 630 0 1 {name=l38 lab=e0}
C {lab_pin.sym} -20 600 0 0 {name=l39 lab=sel0}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {MPD0b to MND0b: rest of the NOR2, sized as the select inverters} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MND0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l41 lab=e0}
C {lab_pin.sym} 20 750 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 720 0 0 {name=l43 lab=sel1}
C {lab_pin.sym} 20 720 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MND0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l45 lab=e0}
C {lab_pin.sym} 20 870 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 840 0 0 {name=l47 lab=sel0}
C {lab_pin.sym} 20 840 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPE0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l50 lab=e0b}
C {lab_pin.sym} -20 960 0 0 {name=l51 lab=e0}
C {lab_pin.sym} 20 960 0 1 {name=l52 lab=vdd}
T {enable complement} 70 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MNE0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l53 lab=e0b}
C {lab_pin.sym} 20 1110 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 1080 0 0 {name=l55 lab=e0}
C {lab_pin.sym} 20 1080 0 1 {name=l56 lab=vss}
T {as the select inverters} 70 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPD1a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l58 lab=em1}
C {lab_pin.sym} -20 1200 0 0 {name=l59 lab=sel1}
C {lab_pin.sym} 20 1200 0 1 {name=l60 lab=vdd}
T {decoders 1 to 3 (MPD1a to MNE3): as decoder 0} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPD1b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l61 lab=em1}
C {lab_pin.sym} 20 1350 0 1 {name=l62 lab=e1}
C {lab_pin.sym} -20 1320 0 0 {name=l63 lab=sel0b}
C {lab_pin.sym} 20 1320 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MND1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l65 lab=e1}
C {lab_pin.sym} 20 1470 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 1440 0 0 {name=l67 lab=sel1}
C {lab_pin.sym} 20 1440 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MND1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l69 lab=e1}
C {lab_pin.sym} 20 1590 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l71 lab=sel0b}
C {lab_pin.sym} 20 1560 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPE1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 1710 0 1 {name=l74 lab=e1b}
C {lab_pin.sym} -20 1680 0 0 {name=l75 lab=e1}
C {lab_pin.sym} 20 1680 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l77 lab=e1b}
C {lab_pin.sym} 20 1830 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l79 lab=e1}
C {lab_pin.sym} 20 1800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPD2a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l82 lab=em2}
C {lab_pin.sym} -20 1920 0 0 {name=l83 lab=sel1b}
C {lab_pin.sym} 20 1920 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=MPD2b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l85 lab=em2}
C {lab_pin.sym} 20 2070 0 1 {name=l86 lab=e2}
C {lab_pin.sym} -20 2040 0 0 {name=l87 lab=sel0}
C {lab_pin.sym} 20 2040 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MND2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l89 lab=e2}
C {lab_pin.sym} 20 2190 0 1 {name=l90 lab=vss}
C {lab_pin.sym} -20 2160 0 0 {name=l91 lab=sel1b}
C {lab_pin.sym} 20 2160 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MND2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l93 lab=e2}
C {lab_pin.sym} 20 2310 0 1 {name=l94 lab=vss}
C {lab_pin.sym} -20 2280 0 0 {name=l95 lab=sel0}
C {lab_pin.sym} 20 2280 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPE2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l98 lab=e2b}
C {lab_pin.sym} -20 2400 0 0 {name=l99 lab=e2}
C {lab_pin.sym} 20 2400 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=MNE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l101 lab=e2b}
C {lab_pin.sym} 20 2550 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -20 2520 0 0 {name=l103 lab=e2}
C {lab_pin.sym} 20 2520 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MPD3a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 20 2670 0 1 {name=l106 lab=em3}
C {lab_pin.sym} -20 2640 0 0 {name=l107 lab=sel1b}
C {lab_pin.sym} 20 2640 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2760 0 0 {name=MPD3b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l109 lab=em3}
C {lab_pin.sym} 20 2790 0 1 {name=l110 lab=e3}
C {lab_pin.sym} -20 2760 0 0 {name=l111 lab=sel0b}
C {lab_pin.sym} 20 2760 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MND3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l113 lab=e3}
C {lab_pin.sym} 20 2910 0 1 {name=l114 lab=vss}
C {lab_pin.sym} -20 2880 0 0 {name=l115 lab=sel1b}
C {lab_pin.sym} 20 2880 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MND3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l117 lab=e3}
C {lab_pin.sym} 20 3030 0 1 {name=l118 lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l119 lab=sel0b}
C {lab_pin.sym} 20 3000 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPE3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l122 lab=e3b}
C {lab_pin.sym} 680 0 0 0 {name=l123 lab=e3}
C {lab_pin.sym} 720 0 0 1 {name=l124 lab=vdd}
T {MPE3, MNE3: enable 3 complement, as decoder 0} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MNE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l125 lab=e3b}
C {lab_pin.sym} 720 150 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 680 120 0 0 {name=l127 lab=e3}
C {lab_pin.sym} 720 120 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNA0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l129 lab=v}
C {lab_pin.sym} 1420 30 0 1 {name=l130 lab=in0}
C {lab_pin.sym} 1380 0 0 0 {name=l131 lab=e0}
C {lab_pin.sym} 1420 0 0 1 {name=l132 lab=vss}
T {one TG level, decoded select} 1470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=MPA0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l133 lab=in0}
C {lab_pin.sym} 1420 150 0 1 {name=l134 lab=v}
C {lab_pin.sym} 1380 120 0 0 {name=l135 lab=e0b}
C {lab_pin.sym} 1420 120 0 1 {name=l136 lab=vdd}
T {P twice N for equal edges} 1470 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MNA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l137 lab=v}
C {lab_pin.sym} 1420 270 0 1 {name=l138 lab=in1}
C {lab_pin.sym} 1380 240 0 0 {name=l139 lab=e1}
C {lab_pin.sym} 1420 240 0 1 {name=l140 lab=vss}
T {TGs of inputs 1 to 3 (MNA1 to MPA3): as input 0} 1470 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 360 0 0 {name=MPA1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l141 lab=in1}
C {lab_pin.sym} 1420 390 0 1 {name=l142 lab=v}
C {lab_pin.sym} 1380 360 0 0 {name=l143 lab=e1b}
C {lab_pin.sym} 1420 360 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MNA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l145 lab=v}
C {lab_pin.sym} 1420 510 0 1 {name=l146 lab=in2}
C {lab_pin.sym} 1380 480 0 0 {name=l147 lab=e2}
C {lab_pin.sym} 1420 480 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPA2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l149 lab=in2}
C {lab_pin.sym} 1420 630 0 1 {name=l150 lab=v}
C {lab_pin.sym} 1380 600 0 0 {name=l151 lab=e2b}
C {lab_pin.sym} 1420 600 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MNA3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l153 lab=v}
C {lab_pin.sym} 1420 750 0 1 {name=l154 lab=in3}
C {lab_pin.sym} 1380 720 0 0 {name=l155 lab=e3}
C {lab_pin.sym} 1420 720 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 840 0 0 {name=MPA3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l157 lab=in3}
C {lab_pin.sym} 1420 870 0 1 {name=l158 lab=v}
C {lab_pin.sym} 1380 840 0 0 {name=l159 lab=e3b}
C {lab_pin.sym} 1420 840 0 1 {name=l160 lab=vdd}
C {devices/capa.sym} 1400 960 0 0 {name=Cwire_v value=3f m=1}
C {lab_pin.sym} 1400 930 0 1 {name=l161 lab=v}
C {lab_pin.sym} 1400 990 0 1 {name=l162 lab=vss}
T {estimated wire, four TGs} 1440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPS1 l=0.2u w=38.4u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l164 lab=ap1}
C {lab_pin.sym} 2080 0 0 0 {name=l165 lab=vp}
C {lab_pin.sym} 2120 0 0 1 {name=l166 lab=vdd}
T {starving, 32 bias units, 8 x I_band} 2170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=MP1 l=0.13u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l167 lab=ap1}
C {lab_pin.sym} 2120 150 0 1 {name=l168 lab=f1}
C {lab_pin.sym} 2080 120 0 0 {name=l169 lab=v}
C {lab_pin.sym} 2120 120 0 1 {name=l170 lab=vdd}
T {switch: 5 x the cell W/L at 8 x its current, so delta follows the cell from band 0 to 7} 2170 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MN1 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l171 lab=f1}
C {lab_pin.sym} 2120 270 0 1 {name=l172 lab=an1}
C {lab_pin.sym} 2080 240 0 0 {name=l173 lab=v}
C {lab_pin.sym} 2120 240 0 1 {name=l174 lab=vss}
T {switch} 2170 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MNS1 l=0.52u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l175 lab=an1}
C {lab_pin.sym} 2120 390 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 2080 360 0 0 {name=l177 lab=vn}
C {lab_pin.sym} 2120 360 0 1 {name=l178 lab=vss}
T {starving, 32 bias units, 8 x I_band} 2170 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 480 0 0 {name=Cwire_f1 value=2f m=1}
C {lab_pin.sym} 2100 450 0 1 {name=l179 lab=f1}
C {lab_pin.sym} 2100 510 0 1 {name=l180 lab=vss}
T {estimated wire} 2140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPS2 l=0.2u w=38.4u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2120 630 0 1 {name=l182 lab=ap2}
C {lab_pin.sym} 2080 600 0 0 {name=l183 lab=vp}
C {lab_pin.sym} 2120 600 0 1 {name=l184 lab=vdd}
T {stage 2 as stage 1, so each output edge holds one rising and one falling starved transition} 2170 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 720 0 0 {name=MP2 l=0.13u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=l185 lab=ap2}
C {lab_pin.sym} 2120 750 0 1 {name=l186 lab=f2}
C {lab_pin.sym} 2080 720 0 0 {name=l187 lab=h2}
C {lab_pin.sym} 2120 720 0 1 {name=l188 lab=vdd}
T {switch, as stage 1} 2170 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 840 0 0 {name=MN2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 1 {name=l189 lab=f2}
C {lab_pin.sym} 2120 870 0 1 {name=l190 lab=an2}
C {lab_pin.sym} 2080 840 0 0 {name=l191 lab=h2}
C {lab_pin.sym} 2120 840 0 1 {name=l192 lab=vss}
T {switch, as stage 1} 2170 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MNS2 l=0.52u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l193 lab=an2}
C {lab_pin.sym} 2120 990 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 2080 960 0 0 {name=l195 lab=vn}
C {lab_pin.sym} 2120 960 0 1 {name=l196 lab=vss}
T {starving, as stage 1} 2170 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1080 0 0 {name=Cwire_f2 value=2f m=1}
C {lab_pin.sym} 2100 1050 0 1 {name=l197 lab=f2}
C {lab_pin.sym} 2100 1110 0 1 {name=l198 lab=vss}
T {estimated wire, as f1} 2190 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPR1 l=0.26u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l200 lab=h1}
C {lab_pin.sym} 2780 0 0 0 {name=l201 lab=f1}
C {lab_pin.sym} 2820 0 0 1 {name=l202 lab=vdd}
T {buffers f1, so stage 2 starts on a sharp edge whatever the code} 2870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=MNR1 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 90 0 1 {name=l203 lab=h1}
C {lab_pin.sym} 2820 150 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 2780 120 0 0 {name=l205 lab=f1}
C {lab_pin.sym} 2820 120 0 1 {name=l206 lab=vss}
T {half of MPR1 for equal edges, same 0.26u} 2870 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 240 0 0 {name=MPR2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2820 270 0 1 {name=l208 lab=h2}
C {lab_pin.sym} 2780 240 0 0 {name=l209 lab=h1}
C {lab_pin.sym} 2820 240 0 1 {name=l210 lab=vdd}
T {drives the stage 2 switches} 2870 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 360 0 0 {name=MNR2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l211 lab=h2}
C {lab_pin.sym} 2820 390 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 2780 360 0 0 {name=l213 lab=h1}
C {lab_pin.sym} 2820 360 0 1 {name=l214 lab=vss}
T {half of MPR2 for equal edges} 2870 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 480 0 0 {name=MPA l=0.26u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2820 510 0 1 {name=l216 lab=g}
C {lab_pin.sym} 2780 480 0 0 {name=l217 lab=f2}
C {lab_pin.sym} 2820 480 0 1 {name=l218 lab=vdd}
T {same gates as R1, so f1 and f2 see equal loads} 2870 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNA l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l219 lab=g}
C {lab_pin.sym} 2820 630 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 2780 600 0 0 {name=l221 lab=f2}
C {lab_pin.sym} 2820 600 0 1 {name=l222 lab=vss}
T {as MNR1, so f1 and f2 see equal loads} 2870 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=MPB l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 690 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2820 750 0 1 {name=l224 lab=out}
C {lab_pin.sym} 2780 720 0 0 {name=l225 lab=g}
C {lab_pin.sym} 2820 720 0 1 {name=l226 lab=vdd}
T {drives two standard input stages} 2870 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 840 0 0 {name=MNB l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l227 lab=out}
C {lab_pin.sym} 2820 870 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 2780 840 0 0 {name=l229 lab=g}
C {lab_pin.sym} 2820 840 0 1 {name=l230 lab=vss}
T {about 60 fF of load: detector and strobe buffer inputs} 2870 830 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 960 0 0 {name=Cwire_out value=3f m=1}
C {lab_pin.sym} 2800 930 0 1 {name=l231 lab=out}
C {lab_pin.sym} 2800 990 0 1 {name=l232 lab=vss}
T {estimated wire to the detector and strobe buffer inputs} 2890 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPF0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 3520 30 0 1 {name=l234 lab=fine0b}
C {lab_pin.sym} 3480 0 0 0 {name=l235 lab=fine0}
C {lab_pin.sym} 3520 0 0 1 {name=l236 lab=vdd}
T {fine bit complement for the TG switches} 3570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 120 0 0 {name=MNF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 90 0 1 {name=l237 lab=fine0b}
C {lab_pin.sym} 3520 150 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 3480 120 0 0 {name=l239 lab=fine0}
C {lab_pin.sym} 3520 120 0 1 {name=l240 lab=vss}
T {as the select inverters} 3570 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 240 0 0 {name=MPF1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 210 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 3520 270 0 1 {name=l242 lab=fine1b}
C {lab_pin.sym} 3480 240 0 0 {name=l243 lab=fine1}
C {lab_pin.sym} 3520 240 0 1 {name=l244 lab=vdd}
T {bits 1 to 4 (MPF1 to MNF4): as bit 0} 3570 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 360 0 0 {name=MNF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=l245 lab=fine1b}
C {lab_pin.sym} 3520 390 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 3480 360 0 0 {name=l247 lab=fine1}
C {lab_pin.sym} 3520 360 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 480 0 0 {name=MPF2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 450 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3520 510 0 1 {name=l250 lab=fine2b}
C {lab_pin.sym} 3480 480 0 0 {name=l251 lab=fine2}
C {lab_pin.sym} 3520 480 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MNF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l253 lab=fine2b}
C {lab_pin.sym} 3520 630 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 3480 600 0 0 {name=l255 lab=fine2}
C {lab_pin.sym} 3520 600 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 720 0 0 {name=MPF3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 690 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 3520 750 0 1 {name=l258 lab=fine3b}
C {lab_pin.sym} 3480 720 0 0 {name=l259 lab=fine3}
C {lab_pin.sym} 3520 720 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 840 0 0 {name=MNF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 810 0 1 {name=l261 lab=fine3b}
C {lab_pin.sym} 3520 870 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 3480 840 0 0 {name=l263 lab=fine3}
C {lab_pin.sym} 3520 840 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 960 0 0 {name=MPF4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 930 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 3520 990 0 1 {name=l266 lab=fine4b}
C {lab_pin.sym} 3480 960 0 0 {name=l267 lab=fine4}
C {lab_pin.sym} 3520 960 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1080 0 0 {name=MNF4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1050 0 1 {name=l269 lab=fine4b}
C {lab_pin.sym} 3520 1110 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 3480 1080 0 0 {name=l271 lab=fine4}
C {lab_pin.sym} 3520 1080 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MNCa0 l=0.13u w=0.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l273 lab=f1}
C {lab_pin.sym} 4220 30 0 1 {name=l274 lab=ca0}
C {lab_pin.sym} 4180 0 0 0 {name=l275 lab=fine0}
C {lab_pin.sym} 4220 0 0 1 {name=l276 lab=vss}
T {TG on the top plate: an open switch leaves no floating plate on f} 4270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 120 0 0 {name=MPCa0 l=0.13u w=0.72u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 90 0 1 {name=l277 lab=ca0}
C {lab_pin.sym} 4220 150 0 1 {name=l278 lab=f1}
C {lab_pin.sym} 4180 120 0 0 {name=l279 lab=fine0b}
C {lab_pin.sym} 4220 120 0 1 {name=l280 lab=vdd}
T {bit-0 switch: W grows with the unit strip, so switch R times strip C, and with it the INL, stays; fingers in pairs} 4270 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 240 0 0 {name=Ca0 model=cap_cmim w=1.558e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 210 0 1 {name=l281 lab=ca0}
C {lab_pin.sym} 4200 270 0 1 {name=l282 lab=vss}
T {strip of 2^bit units and the switch junction it lacks, perimeter included; the unit keeps tau/delta inside the 8 to 15.5 that the step calibration accepts at every corner crossing} 4240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 360 0 0 {name=MNCa1 l=0.13u w=0.72u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 330 0 1 {name=l283 lab=f1}
C {lab_pin.sym} 4220 390 0 1 {name=l284 lab=ca1}
C {lab_pin.sym} 4180 360 0 0 {name=l285 lab=fine1}
C {lab_pin.sym} 4220 360 0 1 {name=l286 lab=vss}
T {bit 1: 2 x the bit-0 switch, so its drain grows with the bit} 4270 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 480 0 0 {name=MPCa1 l=0.13u w=1.44u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 450 0 1 {name=l287 lab=ca1}
C {lab_pin.sym} 4220 510 0 1 {name=l288 lab=f1}
C {lab_pin.sym} 4180 480 0 0 {name=l289 lab=fine1b}
C {lab_pin.sym} 4220 480 0 1 {name=l290 lab=vdd}
T {2 x the bit-0 switch} 4270 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 600 0 0 {name=Ca1 model=cap_cmim w=3.328e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 570 0 1 {name=l291 lab=ca1}
C {lab_pin.sym} 4200 630 0 1 {name=l292 lab=vss}
T {2 units and 0.1 for the junction its switch lacks} 4270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 720 0 0 {name=MNCa2 l=0.13u w=1.44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 690 0 1 {name=l293 lab=f1}
C {lab_pin.sym} 4220 750 0 1 {name=l294 lab=ca2}
C {lab_pin.sym} 4180 720 0 0 {name=l295 lab=fine2}
C {lab_pin.sym} 4220 720 0 1 {name=l296 lab=vss}
T {bit 2: 4 x the bit-0 switch} 4270 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 840 0 0 {name=MPCa2 l=0.13u w=2.88u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 810 0 1 {name=l297 lab=ca2}
C {lab_pin.sym} 4220 870 0 1 {name=l298 lab=f1}
C {lab_pin.sym} 4180 840 0 0 {name=l299 lab=fine2b}
C {lab_pin.sym} 4220 840 0 1 {name=l300 lab=vdd}
T {4 x the bit-0 switch} 4270 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 960 0 0 {name=Ca2 model=cap_cmim w=6.869e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 930 0 1 {name=l301 lab=ca2}
C {lab_pin.sym} 4200 990 0 1 {name=l302 lab=vss}
T {4 units and 0.3, as Ca1} 4270 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1080 0 0 {name=MNCa3 l=0.13u w=2.88u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1050 0 1 {name=l303 lab=f1}
C {lab_pin.sym} 4220 1110 0 1 {name=l304 lab=ca3}
C {lab_pin.sym} 4180 1080 0 0 {name=l305 lab=fine3}
C {lab_pin.sym} 4220 1080 0 1 {name=l306 lab=vss}
T {bit 3: 8 x the bit-0 switch} 4270 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1200 0 0 {name=MPCa3 l=0.13u w=5.76u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 1 {name=l307 lab=ca3}
C {lab_pin.sym} 4220 1230 0 1 {name=l308 lab=f1}
C {lab_pin.sym} 4180 1200 0 0 {name=l309 lab=fine3b}
C {lab_pin.sym} 4220 1200 0 1 {name=l310 lab=vdd}
T {8 x the bit-0 switch} 4270 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1320 0 0 {name=Ca3 model=cap_cmim w=13.951e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1290 0 1 {name=l311 lab=ca3}
C {lab_pin.sym} 4200 1350 0 1 {name=l312 lab=vss}
T {8 units and 0.7, as Ca1} 4270 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1440 0 0 {name=MNCa4 l=0.13u w=5.76u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1410 0 1 {name=l313 lab=f1}
C {lab_pin.sym} 4220 1470 0 1 {name=l314 lab=ca4}
C {lab_pin.sym} 4180 1440 0 0 {name=l315 lab=fine4}
C {lab_pin.sym} 4220 1440 0 1 {name=l316 lab=vss}
T {bit 4: 16 x the bit-0 switch} 4270 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1560 0 0 {name=MPCa4 l=0.13u w=11.52u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1530 0 1 {name=l317 lab=ca4}
C {lab_pin.sym} 4220 1590 0 1 {name=l318 lab=f1}
C {lab_pin.sym} 4180 1560 0 0 {name=l319 lab=fine4b}
C {lab_pin.sym} 4220 1560 0 1 {name=l320 lab=vdd}
T {16 x the bit-0 switch} 4270 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1680 0 0 {name=Ca4 model=cap_cmim w=28.114e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1650 0 1 {name=l321 lab=ca4}
C {lab_pin.sym} 4200 1710 0 1 {name=l322 lab=vss}
T {16 units and 1.5, as Ca1} 4270 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 0 0 0 {name=MNCb0 l=0.13u w=0.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l323 lab=f2}
C {lab_pin.sym} 4920 30 0 1 {name=l324 lab=cb0}
C {lab_pin.sym} 4880 0 0 0 {name=l325 lab=fine0}
C {lab_pin.sym} 4920 0 0 1 {name=l326 lab=vss}
T {TG on the top plate: an open switch leaves no floating plate on f} 4970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 120 0 0 {name=MPCb0 l=0.13u w=0.72u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 90 0 1 {name=l327 lab=cb0}
C {lab_pin.sym} 4920 150 0 1 {name=l328 lab=f2}
C {lab_pin.sym} 4880 120 0 0 {name=l329 lab=fine0b}
C {lab_pin.sym} 4920 120 0 1 {name=l330 lab=vdd}
T {1 x the bit-0 switch, fingers in pairs} 4970 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 240 0 0 {name=Cb0 model=cap_cmim w=1.558e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 210 0 1 {name=l331 lab=cb0}
C {lab_pin.sym} 4900 270 0 1 {name=l332 lab=vss}
T {strip of 2^bit units and the switch junction it lacks, perimeter included} 4940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 360 0 0 {name=MNCb1 l=0.13u w=0.72u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 330 0 1 {name=l333 lab=f2}
C {lab_pin.sym} 4920 390 0 1 {name=l334 lab=cb1}
C {lab_pin.sym} 4880 360 0 0 {name=l335 lab=fine1}
C {lab_pin.sym} 4920 360 0 1 {name=l336 lab=vss}
T {bits 1 to 4 (MNCb1 to Cb4): as bank a, so f1 and f2 carry equal loads} 4970 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 480 0 0 {name=MPCb1 l=0.13u w=1.44u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 450 0 1 {name=l337 lab=cb1}
C {lab_pin.sym} 4920 510 0 1 {name=l338 lab=f2}
C {lab_pin.sym} 4880 480 0 0 {name=l339 lab=fine1b}
C {lab_pin.sym} 4920 480 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4900 600 0 0 {name=Cb1 model=cap_cmim w=3.328e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 570 0 1 {name=l341 lab=cb1}
C {lab_pin.sym} 4900 630 0 1 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 720 0 0 {name=MNCb2 l=0.13u w=1.44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 690 0 1 {name=l343 lab=f2}
C {lab_pin.sym} 4920 750 0 1 {name=l344 lab=cb2}
C {lab_pin.sym} 4880 720 0 0 {name=l345 lab=fine2}
C {lab_pin.sym} 4920 720 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 840 0 0 {name=MPCb2 l=0.13u w=2.88u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 810 0 1 {name=l347 lab=cb2}
C {lab_pin.sym} 4920 870 0 1 {name=l348 lab=f2}
C {lab_pin.sym} 4880 840 0 0 {name=l349 lab=fine2b}
C {lab_pin.sym} 4920 840 0 1 {name=l350 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4900 960 0 0 {name=Cb2 model=cap_cmim w=6.869e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 930 0 1 {name=l351 lab=cb2}
C {lab_pin.sym} 4900 990 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1080 0 0 {name=MNCb3 l=0.13u w=2.88u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1050 0 1 {name=l353 lab=f2}
C {lab_pin.sym} 4920 1110 0 1 {name=l354 lab=cb3}
C {lab_pin.sym} 4880 1080 0 0 {name=l355 lab=fine3}
C {lab_pin.sym} 4920 1080 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1200 0 0 {name=MPCb3 l=0.13u w=5.76u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 1170 0 1 {name=l357 lab=cb3}
C {lab_pin.sym} 4920 1230 0 1 {name=l358 lab=f2}
C {lab_pin.sym} 4880 1200 0 0 {name=l359 lab=fine3b}
C {lab_pin.sym} 4920 1200 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4900 1320 0 0 {name=Cb3 model=cap_cmim w=13.951e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 1290 0 1 {name=l361 lab=cb3}
C {lab_pin.sym} 4900 1350 0 1 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1440 0 0 {name=MNCb4 l=0.13u w=5.76u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1410 0 1 {name=l363 lab=f2}
C {lab_pin.sym} 4920 1470 0 1 {name=l364 lab=cb4}
C {lab_pin.sym} 4880 1440 0 0 {name=l365 lab=fine4}
C {lab_pin.sym} 4920 1440 0 1 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1560 0 0 {name=MPCb4 l=0.13u w=11.52u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 1530 0 1 {name=l367 lab=cb4}
C {lab_pin.sym} 4920 1590 0 1 {name=l368 lab=f2}
C {lab_pin.sym} 4880 1560 0 0 {name=l369 lab=fine4b}
C {lab_pin.sym} 4920 1560 0 1 {name=l370 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4900 1680 0 0 {name=Cb4 model=cap_cmim w=28.114e-6 l=1.290e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 1650 0 1 {name=l371 lab=cb4}
C {lab_pin.sym} 4900 1710 0 1 {name=l372 lab=vss}
