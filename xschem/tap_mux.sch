v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -900 0 0 {name=p1 lab=tap1}
C {ipin.sym} -900 -870 0 0 {name=p2 lab=tap2}
C {ipin.sym} -900 -840 0 0 {name=p3 lab=tap3}
C {ipin.sym} -900 -810 0 0 {name=p4 lab=tap4}
C {ipin.sym} -900 -780 0 0 {name=p5 lab=tap5}
C {ipin.sym} -900 -750 0 0 {name=p6 lab=tap6}
C {ipin.sym} -900 -720 0 0 {name=p7 lab=tap7}
C {ipin.sym} -900 -690 0 0 {name=p8 lab=tap8}
C {ipin.sym} -900 -660 0 0 {name=p9 lab=tap9}
C {ipin.sym} -900 -630 0 0 {name=p10 lab=tap10}
C {ipin.sym} -900 -600 0 0 {name=p11 lab=tap11}
C {ipin.sym} -900 -570 0 0 {name=p12 lab=tap12}
C {ipin.sym} -900 -540 0 0 {name=p13 lab=tap13}
C {ipin.sym} -900 -510 0 0 {name=p14 lab=tap14}
C {ipin.sym} -900 -480 0 0 {name=p15 lab=tap15}
C {ipin.sym} -900 -450 0 0 {name=p16 lab=tap16}
C {ipin.sym} -900 -420 0 0 {name=p17 lab=sel2}
C {ipin.sym} -900 -390 0 0 {name=p18 lab=sel3}
C {opin.sym} -900 -360 0 0 {name=p19 lab=out0}
C {opin.sym} -900 -330 0 0 {name=p20 lab=out1}
C {opin.sym} -900 -300 0 0 {name=p21 lab=out2}
C {opin.sym} -900 -270 0 0 {name=p22 lab=out3}
C {iopin.sym} -900 -240 0 0 {name=p23 lab=vdd}
C {iopin.sym} -900 -210 0 0 {name=p24 lab=vss}
T {tap_mux: tap input inverters, one TG level with decoded selects} -900 -1100 0 0 0.3 0.3 {}
T {Each tap sees one inverter gate whatever the select, so every cell carries the same load.} -900 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIsel3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l26 lab=sel3b}
C {lab_pin.sym} -20 0 0 0 {name=l27 lab=sel3}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=vdd}
T {like a register output} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNIsel3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l29 lab=sel3b}
C {lab_pin.sym} 20 150 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l31 lab=sel3}
C {lab_pin.sym} 20 120 0 1 {name=l32 lab=vss}
T {select complement} 70 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPIsel2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=sel2b}
C {lab_pin.sym} -20 240 0 0 {name=l35 lab=sel2}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=vdd}
T {MPIsel2, MNIsel2: sel2 complement, as sel3} 70 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNIsel2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=sel2b}
C {lab_pin.sym} 20 390 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l39 lab=sel2}
C {lab_pin.sym} 20 360 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPD0a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l42 lab=em0}
C {lab_pin.sym} -20 480 0 0 {name=l43 lab=sel3}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=vdd}
T {NOR2: one-hot select} 70 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD0b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=em0}
C {lab_pin.sym} 20 630 0 1 {name=l46 lab=e0}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=sel2}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vdd}
T {MPD0b to MND0b: rest of the NOR2, sized as the select inverters} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MND0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=e0}
C {lab_pin.sym} 20 750 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 720 0 0 {name=l51 lab=sel3}
C {lab_pin.sym} 20 720 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MND0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l53 lab=e0}
C {lab_pin.sym} 20 870 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 840 0 0 {name=l55 lab=sel2}
C {lab_pin.sym} 20 840 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPE0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l58 lab=e0b}
C {lab_pin.sym} -20 960 0 0 {name=l59 lab=e0}
C {lab_pin.sym} 20 960 0 1 {name=l60 lab=vdd}
T {enable complement} 70 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MNE0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l61 lab=e0b}
C {lab_pin.sym} 20 1110 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -20 1080 0 0 {name=l63 lab=e0}
C {lab_pin.sym} 20 1080 0 1 {name=l64 lab=vss}
T {as the select inverters} 70 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPD1a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l66 lab=em1}
C {lab_pin.sym} -20 1200 0 0 {name=l67 lab=sel3}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
T {decoders 1 to 3 (MPD1a to MNE3): as decoder 0} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPD1b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l69 lab=em1}
C {lab_pin.sym} 20 1350 0 1 {name=l70 lab=e1}
C {lab_pin.sym} -20 1320 0 0 {name=l71 lab=sel2b}
C {lab_pin.sym} 20 1320 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MND1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l73 lab=e1}
C {lab_pin.sym} 20 1470 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -20 1440 0 0 {name=l75 lab=sel3}
C {lab_pin.sym} 20 1440 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MND1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l77 lab=e1}
C {lab_pin.sym} 20 1590 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l79 lab=sel2b}
C {lab_pin.sym} 20 1560 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPE1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 20 1710 0 1 {name=l82 lab=e1b}
C {lab_pin.sym} -20 1680 0 0 {name=l83 lab=e1}
C {lab_pin.sym} 20 1680 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l85 lab=e1b}
C {lab_pin.sym} 20 1830 0 1 {name=l86 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l87 lab=e1}
C {lab_pin.sym} 20 1800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPD2a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l90 lab=em2}
C {lab_pin.sym} -20 1920 0 0 {name=l91 lab=sel3b}
C {lab_pin.sym} 20 1920 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=MPD2b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l93 lab=em2}
C {lab_pin.sym} 20 2070 0 1 {name=l94 lab=e2}
C {lab_pin.sym} -20 2040 0 0 {name=l95 lab=sel2}
C {lab_pin.sym} 20 2040 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MND2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l97 lab=e2}
C {lab_pin.sym} 20 2190 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 2160 0 0 {name=l99 lab=sel3b}
C {lab_pin.sym} 20 2160 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MND2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l101 lab=e2}
C {lab_pin.sym} 20 2310 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -20 2280 0 0 {name=l103 lab=sel2}
C {lab_pin.sym} 20 2280 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPE2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l106 lab=e2b}
C {lab_pin.sym} -20 2400 0 0 {name=l107 lab=e2}
C {lab_pin.sym} 20 2400 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=MNE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l109 lab=e2b}
C {lab_pin.sym} 20 2550 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -20 2520 0 0 {name=l111 lab=e2}
C {lab_pin.sym} 20 2520 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MPD3a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 20 2670 0 1 {name=l114 lab=em3}
C {lab_pin.sym} -20 2640 0 0 {name=l115 lab=sel3b}
C {lab_pin.sym} 20 2640 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2760 0 0 {name=MPD3b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l117 lab=em3}
C {lab_pin.sym} 20 2790 0 1 {name=l118 lab=e3}
C {lab_pin.sym} -20 2760 0 0 {name=l119 lab=sel2b}
C {lab_pin.sym} 20 2760 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MND3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l121 lab=e3}
C {lab_pin.sym} 20 2910 0 1 {name=l122 lab=vss}
C {lab_pin.sym} -20 2880 0 0 {name=l123 lab=sel3b}
C {lab_pin.sym} 20 2880 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MND3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l125 lab=e3}
C {lab_pin.sym} 20 3030 0 1 {name=l126 lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l127 lab=sel2b}
C {lab_pin.sym} 20 3000 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPE3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l130 lab=e3b}
C {lab_pin.sym} 680 0 0 0 {name=l131 lab=e3}
C {lab_pin.sym} 720 0 0 1 {name=l132 lab=vdd}
T {MPE3, MNE3: enable 3 complement, as decoder 0} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MNE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l133 lab=e3b}
C {lab_pin.sym} 720 150 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 680 120 0 0 {name=l135 lab=e3}
C {lab_pin.sym} 720 120 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPT1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l138 lab=tb1}
C {lab_pin.sym} 1380 0 0 0 {name=l139 lab=tap1}
C {lab_pin.sym} 1420 0 0 1 {name=l140 lab=vdd}
T {about 2 fF a tap: the fastest band at ss holds D16 under 1.5T at 533 MHz} 1470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MNT1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l141 lab=tb1}
C {lab_pin.sym} 1420 150 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1380 120 0 0 {name=l143 lab=tap1}
C {lab_pin.sym} 1420 120 0 1 {name=l144 lab=vss}
T {minimum L for drive} 1470 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=MPT2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1420 270 0 1 {name=l146 lab=tb2}
C {lab_pin.sym} 1380 240 0 0 {name=l147 lab=tap2}
C {lab_pin.sym} 1420 240 0 1 {name=l148 lab=vdd}
T {tap inverters 2 to 16: as tap 1, so every cell carries the same load} 1470 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MNT2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l149 lab=tb2}
C {lab_pin.sym} 1420 390 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1380 360 0 0 {name=l151 lab=tap2}
C {lab_pin.sym} 1420 360 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MPT3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1420 510 0 1 {name=l154 lab=tb3}
C {lab_pin.sym} 1380 480 0 0 {name=l155 lab=tap3}
C {lab_pin.sym} 1420 480 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNT3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l157 lab=tb3}
C {lab_pin.sym} 1420 630 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1380 600 0 0 {name=l159 lab=tap3}
C {lab_pin.sym} 1420 600 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=MPT4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1420 750 0 1 {name=l162 lab=tb4}
C {lab_pin.sym} 1380 720 0 0 {name=l163 lab=tap4}
C {lab_pin.sym} 1420 720 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 840 0 0 {name=MNT4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l165 lab=tb4}
C {lab_pin.sym} 1420 870 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1380 840 0 0 {name=l167 lab=tap4}
C {lab_pin.sym} 1420 840 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=MPT5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1420 990 0 1 {name=l170 lab=tb5}
C {lab_pin.sym} 1380 960 0 0 {name=l171 lab=tap5}
C {lab_pin.sym} 1420 960 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1080 0 0 {name=MNT5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 1 {name=l173 lab=tb5}
C {lab_pin.sym} 1420 1110 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1380 1080 0 0 {name=l175 lab=tap5}
C {lab_pin.sym} 1420 1080 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPT6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1420 1230 0 1 {name=l178 lab=tb6}
C {lab_pin.sym} 1380 1200 0 0 {name=l179 lab=tap6}
C {lab_pin.sym} 1420 1200 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1320 0 0 {name=MNT6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1290 0 1 {name=l181 lab=tb6}
C {lab_pin.sym} 1420 1350 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1380 1320 0 0 {name=l183 lab=tap6}
C {lab_pin.sym} 1420 1320 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1440 0 0 {name=MPT7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1420 1470 0 1 {name=l186 lab=tb7}
C {lab_pin.sym} 1380 1440 0 0 {name=l187 lab=tap7}
C {lab_pin.sym} 1420 1440 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MNT7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l189 lab=tb7}
C {lab_pin.sym} 1420 1590 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1380 1560 0 0 {name=l191 lab=tap7}
C {lab_pin.sym} 1420 1560 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1680 0 0 {name=MPT8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1650 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1420 1710 0 1 {name=l194 lab=tb8}
C {lab_pin.sym} 1380 1680 0 0 {name=l195 lab=tap8}
C {lab_pin.sym} 1420 1680 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNT8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l197 lab=tb8}
C {lab_pin.sym} 1420 1830 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1380 1800 0 0 {name=l199 lab=tap8}
C {lab_pin.sym} 1420 1800 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1920 0 0 {name=MPT9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1420 1950 0 1 {name=l202 lab=tb9}
C {lab_pin.sym} 1380 1920 0 0 {name=l203 lab=tap9}
C {lab_pin.sym} 1420 1920 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2040 0 0 {name=MNT9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2010 0 1 {name=l205 lab=tb9}
C {lab_pin.sym} 1420 2070 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1380 2040 0 0 {name=l207 lab=tap9}
C {lab_pin.sym} 1420 2040 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2160 0 0 {name=MPT10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2130 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1420 2190 0 1 {name=l210 lab=tb10}
C {lab_pin.sym} 1380 2160 0 0 {name=l211 lab=tap10}
C {lab_pin.sym} 1420 2160 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2280 0 0 {name=MNT10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2250 0 1 {name=l213 lab=tb10}
C {lab_pin.sym} 1420 2310 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1380 2280 0 0 {name=l215 lab=tap10}
C {lab_pin.sym} 1420 2280 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=MPT11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1420 2430 0 1 {name=l218 lab=tb11}
C {lab_pin.sym} 1380 2400 0 0 {name=l219 lab=tap11}
C {lab_pin.sym} 1420 2400 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2520 0 0 {name=MNT11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2490 0 1 {name=l221 lab=tb11}
C {lab_pin.sym} 1420 2550 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1380 2520 0 0 {name=l223 lab=tap11}
C {lab_pin.sym} 1420 2520 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2640 0 0 {name=MPT12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2610 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1420 2670 0 1 {name=l226 lab=tb12}
C {lab_pin.sym} 1380 2640 0 0 {name=l227 lab=tap12}
C {lab_pin.sym} 1420 2640 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2760 0 0 {name=MNT12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2730 0 1 {name=l229 lab=tb12}
C {lab_pin.sym} 1420 2790 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1380 2760 0 0 {name=l231 lab=tap12}
C {lab_pin.sym} 1420 2760 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2880 0 0 {name=MPT13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2850 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1420 2910 0 1 {name=l234 lab=tb13}
C {lab_pin.sym} 1380 2880 0 0 {name=l235 lab=tap13}
C {lab_pin.sym} 1420 2880 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3000 0 0 {name=MNT13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 1 {name=l237 lab=tb13}
C {lab_pin.sym} 1420 3030 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1380 3000 0 0 {name=l239 lab=tap13}
C {lab_pin.sym} 1420 3000 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPT14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l242 lab=tb14}
C {lab_pin.sym} 2080 0 0 0 {name=l243 lab=tap14}
C {lab_pin.sym} 2120 0 0 1 {name=l244 lab=vdd}
T {taps 14 to 16: as tap 1} 2170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MNT14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l245 lab=tb14}
C {lab_pin.sym} 2120 150 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 2080 120 0 0 {name=l247 lab=tap14}
C {lab_pin.sym} 2120 120 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 240 0 0 {name=MPT15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2120 270 0 1 {name=l250 lab=tb15}
C {lab_pin.sym} 2080 240 0 0 {name=l251 lab=tap15}
C {lab_pin.sym} 2120 240 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MNT15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l253 lab=tb15}
C {lab_pin.sym} 2120 390 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 2080 360 0 0 {name=l255 lab=tap15}
C {lab_pin.sym} 2120 360 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 480 0 0 {name=MPT16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2120 510 0 1 {name=l258 lab=tb16}
C {lab_pin.sym} 2080 480 0 0 {name=l259 lab=tap16}
C {lab_pin.sym} 2120 480 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MNT16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l261 lab=tb16}
C {lab_pin.sym} 2120 630 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l263 lab=tap16}
C {lab_pin.sym} 2120 600 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l265 lab=x0}
C {lab_pin.sym} 2820 30 0 1 {name=l266 lab=tb1}
C {lab_pin.sym} 2780 0 0 0 {name=l267 lab=e0}
C {lab_pin.sym} 2820 0 0 1 {name=l268 lab=vss}
T {one TG level, enabled by the decoded group select} 2870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 120 0 0 {name=MPA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 90 0 1 {name=l269 lab=tb1}
C {lab_pin.sym} 2820 150 0 1 {name=l270 lab=x0}
C {lab_pin.sym} 2780 120 0 0 {name=l271 lab=e0b}
C {lab_pin.sym} 2820 120 0 1 {name=l272 lab=vdd}
T {P twice N for equal edges} 2870 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l273 lab=x1}
C {lab_pin.sym} 2820 270 0 1 {name=l274 lab=tb2}
C {lab_pin.sym} 2780 240 0 0 {name=l275 lab=e0}
C {lab_pin.sym} 2820 240 0 1 {name=l276 lab=vss}
T {TGs of taps 2 to 16 (MNA2 to MPA16): as tap 1} 2870 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 360 0 0 {name=MPA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l277 lab=tb2}
C {lab_pin.sym} 2820 390 0 1 {name=l278 lab=x1}
C {lab_pin.sym} 2780 360 0 0 {name=l279 lab=e0b}
C {lab_pin.sym} 2820 360 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=MNA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l281 lab=x2}
C {lab_pin.sym} 2820 510 0 1 {name=l282 lab=tb3}
C {lab_pin.sym} 2780 480 0 0 {name=l283 lab=e0}
C {lab_pin.sym} 2820 480 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPA3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l285 lab=tb3}
C {lab_pin.sym} 2820 630 0 1 {name=l286 lab=x2}
C {lab_pin.sym} 2780 600 0 0 {name=l287 lab=e0b}
C {lab_pin.sym} 2820 600 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 720 0 0 {name=MNA4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 690 0 1 {name=l289 lab=x3}
C {lab_pin.sym} 2820 750 0 1 {name=l290 lab=tb4}
C {lab_pin.sym} 2780 720 0 0 {name=l291 lab=e0}
C {lab_pin.sym} 2820 720 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 840 0 0 {name=MPA4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l293 lab=tb4}
C {lab_pin.sym} 2820 870 0 1 {name=l294 lab=x3}
C {lab_pin.sym} 2780 840 0 0 {name=l295 lab=e0b}
C {lab_pin.sym} 2820 840 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 960 0 0 {name=MNA5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l297 lab=x0}
C {lab_pin.sym} 2820 990 0 1 {name=l298 lab=tb5}
C {lab_pin.sym} 2780 960 0 0 {name=l299 lab=e1}
C {lab_pin.sym} 2820 960 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1080 0 0 {name=MPA5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1050 0 1 {name=l301 lab=tb5}
C {lab_pin.sym} 2820 1110 0 1 {name=l302 lab=x0}
C {lab_pin.sym} 2780 1080 0 0 {name=l303 lab=e1b}
C {lab_pin.sym} 2820 1080 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MNA6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l305 lab=x1}
C {lab_pin.sym} 2820 1230 0 1 {name=l306 lab=tb6}
C {lab_pin.sym} 2780 1200 0 0 {name=l307 lab=e1}
C {lab_pin.sym} 2820 1200 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1320 0 0 {name=MPA6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1290 0 1 {name=l309 lab=tb6}
C {lab_pin.sym} 2820 1350 0 1 {name=l310 lab=x1}
C {lab_pin.sym} 2780 1320 0 0 {name=l311 lab=e1b}
C {lab_pin.sym} 2820 1320 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1440 0 0 {name=MNA7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l313 lab=x2}
C {lab_pin.sym} 2820 1470 0 1 {name=l314 lab=tb7}
C {lab_pin.sym} 2780 1440 0 0 {name=l315 lab=e1}
C {lab_pin.sym} 2820 1440 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1560 0 0 {name=MPA7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l317 lab=tb7}
C {lab_pin.sym} 2820 1590 0 1 {name=l318 lab=x2}
C {lab_pin.sym} 2780 1560 0 0 {name=l319 lab=e1b}
C {lab_pin.sym} 2820 1560 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1680 0 0 {name=MNA8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1650 0 1 {name=l321 lab=x3}
C {lab_pin.sym} 2820 1710 0 1 {name=l322 lab=tb8}
C {lab_pin.sym} 2780 1680 0 0 {name=l323 lab=e1}
C {lab_pin.sym} 2820 1680 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MPA8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l325 lab=tb8}
C {lab_pin.sym} 2820 1830 0 1 {name=l326 lab=x3}
C {lab_pin.sym} 2780 1800 0 0 {name=l327 lab=e1b}
C {lab_pin.sym} 2820 1800 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1920 0 0 {name=MNA9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1890 0 1 {name=l329 lab=x0}
C {lab_pin.sym} 2820 1950 0 1 {name=l330 lab=tb9}
C {lab_pin.sym} 2780 1920 0 0 {name=l331 lab=e2}
C {lab_pin.sym} 2820 1920 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2040 0 0 {name=MPA9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2010 0 1 {name=l333 lab=tb9}
C {lab_pin.sym} 2820 2070 0 1 {name=l334 lab=x0}
C {lab_pin.sym} 2780 2040 0 0 {name=l335 lab=e2b}
C {lab_pin.sym} 2820 2040 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2160 0 0 {name=MNA10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2130 0 1 {name=l337 lab=x1}
C {lab_pin.sym} 2820 2190 0 1 {name=l338 lab=tb10}
C {lab_pin.sym} 2780 2160 0 0 {name=l339 lab=e2}
C {lab_pin.sym} 2820 2160 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2280 0 0 {name=MPA10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2250 0 1 {name=l341 lab=tb10}
C {lab_pin.sym} 2820 2310 0 1 {name=l342 lab=x1}
C {lab_pin.sym} 2780 2280 0 0 {name=l343 lab=e2b}
C {lab_pin.sym} 2820 2280 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MNA11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 1 {name=l345 lab=x2}
C {lab_pin.sym} 2820 2430 0 1 {name=l346 lab=tb11}
C {lab_pin.sym} 2780 2400 0 0 {name=l347 lab=e2}
C {lab_pin.sym} 2820 2400 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2520 0 0 {name=MPA11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2490 0 1 {name=l349 lab=tb11}
C {lab_pin.sym} 2820 2550 0 1 {name=l350 lab=x2}
C {lab_pin.sym} 2780 2520 0 0 {name=l351 lab=e2b}
C {lab_pin.sym} 2820 2520 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2640 0 0 {name=MNA12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2610 0 1 {name=l353 lab=x3}
C {lab_pin.sym} 2820 2670 0 1 {name=l354 lab=tb12}
C {lab_pin.sym} 2780 2640 0 0 {name=l355 lab=e2}
C {lab_pin.sym} 2820 2640 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2760 0 0 {name=MPA12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2730 0 1 {name=l357 lab=tb12}
C {lab_pin.sym} 2820 2790 0 1 {name=l358 lab=x3}
C {lab_pin.sym} 2780 2760 0 0 {name=l359 lab=e2b}
C {lab_pin.sym} 2820 2760 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2880 0 0 {name=MNA13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2850 0 1 {name=l361 lab=x0}
C {lab_pin.sym} 2820 2910 0 1 {name=l362 lab=tb13}
C {lab_pin.sym} 2780 2880 0 0 {name=l363 lab=e3}
C {lab_pin.sym} 2820 2880 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MPA13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2970 0 1 {name=l365 lab=tb13}
C {lab_pin.sym} 2820 3030 0 1 {name=l366 lab=x0}
C {lab_pin.sym} 2780 3000 0 0 {name=l367 lab=e3b}
C {lab_pin.sym} 2820 3000 0 1 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MNA14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l369 lab=x1}
C {lab_pin.sym} 3520 30 0 1 {name=l370 lab=tb14}
C {lab_pin.sym} 3480 0 0 0 {name=l371 lab=e3}
C {lab_pin.sym} 3520 0 0 1 {name=l372 lab=vss}
T {TGs of taps 14 to 16: as tap 1} 3570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 120 0 0 {name=MPA14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 90 0 1 {name=l373 lab=tb14}
C {lab_pin.sym} 3520 150 0 1 {name=l374 lab=x1}
C {lab_pin.sym} 3480 120 0 0 {name=l375 lab=e3b}
C {lab_pin.sym} 3520 120 0 1 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 240 0 0 {name=MNA15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 210 0 1 {name=l377 lab=x2}
C {lab_pin.sym} 3520 270 0 1 {name=l378 lab=tb15}
C {lab_pin.sym} 3480 240 0 0 {name=l379 lab=e3}
C {lab_pin.sym} 3520 240 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 360 0 0 {name=MPA15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=l381 lab=tb15}
C {lab_pin.sym} 3520 390 0 1 {name=l382 lab=x2}
C {lab_pin.sym} 3480 360 0 0 {name=l383 lab=e3b}
C {lab_pin.sym} 3520 360 0 1 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 480 0 0 {name=MNA16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 450 0 1 {name=l385 lab=x3}
C {lab_pin.sym} 3520 510 0 1 {name=l386 lab=tb16}
C {lab_pin.sym} 3480 480 0 0 {name=l387 lab=e3}
C {lab_pin.sym} 3520 480 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=MPA16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l389 lab=tb16}
C {lab_pin.sym} 3520 630 0 1 {name=l390 lab=x3}
C {lab_pin.sym} 3480 600 0 0 {name=l391 lab=e3b}
C {lab_pin.sym} 3520 600 0 1 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MPO0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 4220 30 0 1 {name=l394 lab=out0}
C {lab_pin.sym} 4180 0 0 0 {name=l395 lab=x0}
C {lab_pin.sym} 4220 0 0 1 {name=l396 lab=vdd}
T {small gate, so x stays fast} 4270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 120 0 0 {name=MNO0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 90 0 1 {name=l397 lab=out0}
C {lab_pin.sym} 4220 150 0 1 {name=l398 lab=vss}
C {lab_pin.sym} 4180 120 0 0 {name=l399 lab=x0}
C {lab_pin.sym} 4220 120 0 1 {name=l400 lab=vss}
T {drives the fine stage TG and stage 1} 4270 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 240 0 0 {name=MPO1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 210 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 4220 270 0 1 {name=l402 lab=out1}
C {lab_pin.sym} 4180 240 0 0 {name=l403 lab=x1}
C {lab_pin.sym} 4220 240 0 1 {name=l404 lab=vdd}
T {output inverters 1 to 3 (MPO1 to MNO3): as output 0} 4270 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 360 0 0 {name=MNO1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 330 0 1 {name=l405 lab=out1}
C {lab_pin.sym} 4220 390 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 4180 360 0 0 {name=l407 lab=x1}
C {lab_pin.sym} 4220 360 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 480 0 0 {name=MPO2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 450 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 4220 510 0 1 {name=l410 lab=out2}
C {lab_pin.sym} 4180 480 0 0 {name=l411 lab=x2}
C {lab_pin.sym} 4220 480 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 600 0 0 {name=MNO2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l413 lab=out2}
C {lab_pin.sym} 4220 630 0 1 {name=l414 lab=vss}
C {lab_pin.sym} 4180 600 0 0 {name=l415 lab=x2}
C {lab_pin.sym} 4220 600 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 720 0 0 {name=MPO3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 690 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 4220 750 0 1 {name=l418 lab=out3}
C {lab_pin.sym} 4180 720 0 0 {name=l419 lab=x3}
C {lab_pin.sym} 4220 720 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 840 0 0 {name=MNO3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 810 0 1 {name=l421 lab=out3}
C {lab_pin.sym} 4220 870 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 4180 840 0 0 {name=l423 lab=x3}
C {lab_pin.sym} 4220 840 0 1 {name=l424 lab=vss}
C {devices/capa.sym} 4200 960 0 0 {name=Cwire_tb1 value=1f m=1}
C {lab_pin.sym} 4200 930 0 1 {name=l425 lab=tb1}
C {lab_pin.sym} 4200 990 0 1 {name=l426 lab=vss}
T {estimated wire} 4240 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1080 0 0 {name=Cwire_tb2 value=1f m=1}
C {lab_pin.sym} 4200 1050 0 1 {name=l427 lab=tb2}
C {lab_pin.sym} 4200 1110 0 1 {name=l428 lab=vss}
T {Cwire_tb2 to Cwire_tb16: as tb1} 4290 1070 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1200 0 0 {name=Cwire_tb3 value=1f m=1}
C {lab_pin.sym} 4200 1170 0 1 {name=l429 lab=tb3}
C {lab_pin.sym} 4200 1230 0 1 {name=l430 lab=vss}
C {devices/capa.sym} 4200 1320 0 0 {name=Cwire_tb4 value=1f m=1}
C {lab_pin.sym} 4200 1290 0 1 {name=l431 lab=tb4}
C {lab_pin.sym} 4200 1350 0 1 {name=l432 lab=vss}
C {devices/capa.sym} 4200 1440 0 0 {name=Cwire_tb5 value=1f m=1}
C {lab_pin.sym} 4200 1410 0 1 {name=l433 lab=tb5}
C {lab_pin.sym} 4200 1470 0 1 {name=l434 lab=vss}
C {devices/capa.sym} 4200 1560 0 0 {name=Cwire_tb6 value=1f m=1}
C {lab_pin.sym} 4200 1530 0 1 {name=l435 lab=tb6}
C {lab_pin.sym} 4200 1590 0 1 {name=l436 lab=vss}
C {devices/capa.sym} 4200 1680 0 0 {name=Cwire_tb7 value=1f m=1}
C {lab_pin.sym} 4200 1650 0 1 {name=l437 lab=tb7}
C {lab_pin.sym} 4200 1710 0 1 {name=l438 lab=vss}
C {devices/capa.sym} 4200 1800 0 0 {name=Cwire_tb8 value=1f m=1}
C {lab_pin.sym} 4200 1770 0 1 {name=l439 lab=tb8}
C {lab_pin.sym} 4200 1830 0 1 {name=l440 lab=vss}
C {devices/capa.sym} 4200 1920 0 0 {name=Cwire_tb9 value=1f m=1}
C {lab_pin.sym} 4200 1890 0 1 {name=l441 lab=tb9}
C {lab_pin.sym} 4200 1950 0 1 {name=l442 lab=vss}
C {devices/capa.sym} 4200 2040 0 0 {name=Cwire_tb10 value=1f m=1}
C {lab_pin.sym} 4200 2010 0 1 {name=l443 lab=tb10}
C {lab_pin.sym} 4200 2070 0 1 {name=l444 lab=vss}
C {devices/capa.sym} 4200 2160 0 0 {name=Cwire_tb11 value=1f m=1}
C {lab_pin.sym} 4200 2130 0 1 {name=l445 lab=tb11}
C {lab_pin.sym} 4200 2190 0 1 {name=l446 lab=vss}
C {devices/capa.sym} 4200 2280 0 0 {name=Cwire_tb12 value=1f m=1}
C {lab_pin.sym} 4200 2250 0 1 {name=l447 lab=tb12}
C {lab_pin.sym} 4200 2310 0 1 {name=l448 lab=vss}
C {devices/capa.sym} 4200 2400 0 0 {name=Cwire_tb13 value=1f m=1}
C {lab_pin.sym} 4200 2370 0 1 {name=l449 lab=tb13}
C {lab_pin.sym} 4200 2430 0 1 {name=l450 lab=vss}
C {devices/capa.sym} 4200 2520 0 0 {name=Cwire_tb14 value=1f m=1}
C {lab_pin.sym} 4200 2490 0 1 {name=l451 lab=tb14}
C {lab_pin.sym} 4200 2550 0 1 {name=l452 lab=vss}
C {devices/capa.sym} 4200 2640 0 0 {name=Cwire_tb15 value=1f m=1}
C {lab_pin.sym} 4200 2610 0 1 {name=l453 lab=tb15}
C {lab_pin.sym} 4200 2670 0 1 {name=l454 lab=vss}
C {devices/capa.sym} 4200 2760 0 0 {name=Cwire_tb16 value=1f m=1}
C {lab_pin.sym} 4200 2730 0 1 {name=l455 lab=tb16}
C {lab_pin.sym} 4200 2790 0 1 {name=l456 lab=vss}
C {devices/capa.sym} 4200 2880 0 0 {name=Cwire_x0 value=3f m=1}
C {lab_pin.sym} 4200 2850 0 1 {name=l457 lab=x0}
C {lab_pin.sym} 4200 2910 0 1 {name=l458 lab=vss}
T {estimated wire, four TGs} 4240 2870 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 3000 0 0 {name=Cwire_out0 value=3f m=1}
C {lab_pin.sym} 4200 2970 0 1 {name=l459 lab=out0}
C {lab_pin.sym} 4200 3030 0 1 {name=l460 lab=vss}
T {estimated wire, run to the fine stage} 4290 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 4900 0 0 0 {name=Cwire_x1 value=3f m=1}
C {lab_pin.sym} 4900 -30 0 1 {name=l461 lab=x1}
C {lab_pin.sym} 4900 30 0 1 {name=l462 lab=vss}
T {outputs 1 to 3 (Cwire_x1 to Cwire_out3): as output 0} 4990 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 4900 120 0 0 {name=Cwire_out1 value=3f m=1}
C {lab_pin.sym} 4900 90 0 1 {name=l463 lab=out1}
C {lab_pin.sym} 4900 150 0 1 {name=l464 lab=vss}
C {devices/capa.sym} 4900 240 0 0 {name=Cwire_x2 value=3f m=1}
C {lab_pin.sym} 4900 210 0 1 {name=l465 lab=x2}
C {lab_pin.sym} 4900 270 0 1 {name=l466 lab=vss}
C {devices/capa.sym} 4900 360 0 0 {name=Cwire_out2 value=3f m=1}
C {lab_pin.sym} 4900 330 0 1 {name=l467 lab=out2}
C {lab_pin.sym} 4900 390 0 1 {name=l468 lab=vss}
C {devices/capa.sym} 4900 480 0 0 {name=Cwire_x3 value=3f m=1}
C {lab_pin.sym} 4900 450 0 1 {name=l469 lab=x3}
C {lab_pin.sym} 4900 510 0 1 {name=l470 lab=vss}
C {devices/capa.sym} 4900 600 0 0 {name=Cwire_out3 value=3f m=1}
C {lab_pin.sym} 4900 570 0 1 {name=l471 lab=out3}
C {lab_pin.sym} 4900 630 0 1 {name=l472 lab=vss}
