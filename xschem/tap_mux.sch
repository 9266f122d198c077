v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=tap1}
C {ipin.sym} -600 -870 0 0 {name=p2 lab=tap2}
C {ipin.sym} -600 -840 0 0 {name=p3 lab=tap3}
C {ipin.sym} -600 -810 0 0 {name=p4 lab=tap4}
C {ipin.sym} -600 -780 0 0 {name=p5 lab=tap5}
C {ipin.sym} -600 -750 0 0 {name=p6 lab=tap6}
C {ipin.sym} -600 -720 0 0 {name=p7 lab=tap7}
C {ipin.sym} -600 -690 0 0 {name=p8 lab=tap8}
C {ipin.sym} -600 -660 0 0 {name=p9 lab=tap9}
C {ipin.sym} -600 -630 0 0 {name=p10 lab=tap10}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=tap11}
C {ipin.sym} -600 -570 0 0 {name=p12 lab=tap12}
C {ipin.sym} -600 -540 0 0 {name=p13 lab=tap13}
C {ipin.sym} -600 -510 0 0 {name=p14 lab=tap14}
C {ipin.sym} -600 -480 0 0 {name=p15 lab=tap15}
C {ipin.sym} -600 -450 0 0 {name=p16 lab=tap16}
C {ipin.sym} -600 -420 0 0 {name=p17 lab=sel2}
C {ipin.sym} -600 -390 0 0 {name=p18 lab=sel3}
C {opin.sym} -600 -360 0 0 {name=p19 lab=out0}
C {opin.sym} -600 -330 0 0 {name=p20 lab=out1}
C {opin.sym} -600 -300 0 0 {name=p21 lab=out2}
C {opin.sym} -600 -270 0 0 {name=p22 lab=out3}
C {iopin.sym} -600 -240 0 0 {name=p23 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p24 lab=vss}
T {tap_mux: taps through gate inputs, then a two-level TG tree} -600 -1000 0 0 0.3 0.3 {}
T {Every tap drives only an inverter gate, so a tap's load is the same whether it is selected or not.} -600 -960 0 0 0.2 0.2 {}
T {A TG on a tap loads the taps of the selected group and slows those cells by 10 to 20 percent.} -600 -935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MPS2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -180 -170 0 1 {name=l26 lab=sel2b}
C {lab_pin.sym} -220 -200 0 0 {name=l27 lab=sel2}
C {lab_pin.sym} -180 -200 0 1 {name=l28 lab=vdd}
T {like a register output, so both TG gates hold alike} -130 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=MNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -110 0 1 {name=l29 lab=sel2b}
C {lab_pin.sym} -180 -50 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -220 -80 0 0 {name=l31 lab=sel2}
C {lab_pin.sym} -180 -80 0 1 {name=l32 lab=vss}
T {static select} -130 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 80 0 0 {name=MPS3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 50 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -180 110 0 1 {name=l34 lab=sel3b}
C {lab_pin.sym} -220 80 0 0 {name=l35 lab=sel3}
C {lab_pin.sym} -180 80 0 1 {name=l36 lab=vdd}
T {like a register output} -130 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MNS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l37 lab=sel3b}
C {lab_pin.sym} -180 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -220 200 0 0 {name=l39 lab=sel3}
C {lab_pin.sym} -180 200 0 1 {name=l40 lab=vss}
T {static select} -130 190 0 0 0.2 0.2 {}
T {output 0: taps 1, 5, 9, 13} 360 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l42 lab=tb1}
C {lab_pin.sym} 380 -300 0 0 {name=l43 lab=tap1}
C {lab_pin.sym} 420 -300 0 1 {name=l44 lab=vdd}
T {min size: each tap sees one small gate} 470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MNT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l45 lab=tb1}
C {lab_pin.sym} 420 -150 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 380 -180 0 0 {name=l47 lab=tap1}
C {lab_pin.sym} 420 -180 0 1 {name=l48 lab=vss}
T {P wide for equal edges} 470 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l49 lab=x0}
C {lab_pin.sym} 420 30 0 1 {name=l50 lab=tb1}
C {lab_pin.sym} 380 0 0 0 {name=l51 lab=sel2b}
C {lab_pin.sym} 420 0 0 1 {name=l52 lab=vss}
T {level 1 TG, sel2} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l53 lab=tb1}
C {lab_pin.sym} 420 150 0 1 {name=l54 lab=x0}
C {lab_pin.sym} 380 120 0 0 {name=l55 lab=sel2}
C {lab_pin.sym} 420 120 0 1 {name=l56 lab=vdd}
T {level 1 TG} 470 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l58 lab=tb5}
C {lab_pin.sym} 680 -300 0 0 {name=l59 lab=tap5}
C {lab_pin.sym} 720 -300 0 1 {name=l60 lab=vdd}
T {tap inverter} 770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MNT5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l61 lab=tb5}
C {lab_pin.sym} 720 -150 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 680 -180 0 0 {name=l63 lab=tap5}
C {lab_pin.sym} 720 -180 0 1 {name=l64 lab=vss}
T {tap inverter} 770 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNA5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l65 lab=x0}
C {lab_pin.sym} 720 30 0 1 {name=l66 lab=tb5}
C {lab_pin.sym} 680 0 0 0 {name=l67 lab=sel2}
C {lab_pin.sym} 720 0 0 1 {name=l68 lab=vss}
T {level 1 TG, sel2} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MPA5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l69 lab=tb5}
C {lab_pin.sym} 720 150 0 1 {name=l70 lab=x0}
C {lab_pin.sym} 680 120 0 0 {name=l71 lab=sel2b}
C {lab_pin.sym} 720 120 0 1 {name=l72 lab=vdd}
T {level 1 TG} 770 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPT9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=l74 lab=tb9}
C {lab_pin.sym} 980 -300 0 0 {name=l75 lab=tap9}
C {lab_pin.sym} 1020 -300 0 1 {name=l76 lab=vdd}
T {tap inverter} 1070 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 0 {name=MNT9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l77 lab=tb9}
C {lab_pin.sym} 1020 -150 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 980 -180 0 0 {name=l79 lab=tap9}
C {lab_pin.sym} 1020 -180 0 1 {name=l80 lab=vss}
T {tap inverter} 1070 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNA9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l81 lab=y0}
C {lab_pin.sym} 1020 30 0 1 {name=l82 lab=tb9}
C {lab_pin.sym} 980 0 0 0 {name=l83 lab=sel2b}
C {lab_pin.sym} 1020 0 0 1 {name=l84 lab=vss}
T {level 1 TG, sel2} 1070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MPA9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l85 lab=tb9}
C {lab_pin.sym} 1020 150 0 1 {name=l86 lab=y0}
C {lab_pin.sym} 980 120 0 0 {name=l87 lab=sel2}
C {lab_pin.sym} 1020 120 0 1 {name=l88 lab=vdd}
T {level 1 TG} 1070 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MPT13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1320 -270 0 1 {name=l90 lab=tb13}
C {lab_pin.sym} 1280 -300 0 0 {name=l91 lab=tap13}
C {lab_pin.sym} 1320 -300 0 1 {name=l92 lab=vdd}
T {tap inverter} 1370 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=MNT13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l93 lab=tb13}
C {lab_pin.sym} 1320 -150 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1280 -180 0 0 {name=l95 lab=tap13}
C {lab_pin.sym} 1320 -180 0 1 {name=l96 lab=vss}
T {tap inverter} 1370 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNA13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l97 lab=y0}
C {lab_pin.sym} 1320 30 0 1 {name=l98 lab=tb13}
C {lab_pin.sym} 1280 0 0 0 {name=l99 lab=sel2}
C {lab_pin.sym} 1320 0 0 1 {name=l100 lab=vss}
T {level 1 TG, sel2} 1370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=MPA13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l101 lab=tb13}
C {lab_pin.sym} 1320 150 0 1 {name=l102 lab=y0}
C {lab_pin.sym} 1280 120 0 0 {name=l103 lab=sel2b}
C {lab_pin.sym} 1320 120 0 1 {name=l104 lab=vdd}
T {level 1 TG} 1370 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l105 lab=ob0}
C {lab_pin.sym} 420 350 0 1 {name=l106 lab=x0}
C {lab_pin.sym} 380 320 0 0 {name=l107 lab=sel3b}
C {lab_pin.sym} 420 320 0 1 {name=l108 lab=vss}
T {level 2 TG, sel3} 470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l109 lab=x0}
C {lab_pin.sym} 420 470 0 1 {name=l110 lab=ob0}
C {lab_pin.sym} 380 440 0 0 {name=l111 lab=sel3}
C {lab_pin.sym} 420 440 0 1 {name=l112 lab=vdd}
T {level 2 TG} 470 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l113 lab=ob0}
C {lab_pin.sym} 720 350 0 1 {name=l114 lab=y0}
C {lab_pin.sym} 680 320 0 0 {name=l115 lab=sel3}
C {lab_pin.sym} 720 320 0 1 {name=l116 lab=vss}
T {level 2 TG, sel3} 770 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 440 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l117 lab=y0}
C {lab_pin.sym} 720 470 0 1 {name=l118 lab=ob0}
C {lab_pin.sym} 680 440 0 0 {name=l119 lab=sel3b}
C {lab_pin.sym} 720 440 0 1 {name=l120 lab=vdd}
T {level 2 TG} 770 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MPO0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1020 350 0 1 {name=l122 lab=out0}
C {lab_pin.sym} 980 320 0 0 {name=l123 lab=ob0}
C {lab_pin.sym} 1020 320 0 1 {name=l124 lab=vdd}
T {restores the edge; P/N set for equal rise and fall through the mux} 1070 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=MNO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l125 lab=out0}
C {lab_pin.sym} 1020 470 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 980 440 0 0 {name=l127 lab=ob0}
C {lab_pin.sym} 1020 440 0 1 {name=l128 lab=vss}
T {output inverter} 1070 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 -100 0 0 {name=Cwire_x0 value=2f m=1}
C {lab_pin.sym} 1300 -130 0 1 {name=l129 lab=x0}
C {lab_pin.sym} 1300 -70 0 1 {name=l130 lab=vss}
C {devices/capa.sym} 1400 -100 0 0 {name=Cwire_y0 value=2f m=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l131 lab=y0}
C {lab_pin.sym} 1400 -70 0 1 {name=l132 lab=vss}
C {devices/capa.sym} 1300 150 0 0 {name=Cwire_ob0 value=2f m=1}
C {lab_pin.sym} 1300 120 0 1 {name=l133 lab=ob0}
C {lab_pin.sym} 1300 180 0 1 {name=l134 lab=vss}
C {devices/capa.sym} 1400 150 0 0 {name=Cwire_out0 value=3f m=1}
C {lab_pin.sym} 1400 120 0 1 {name=l135 lab=out0}
C {lab_pin.sym} 1400 180 0 1 {name=l136 lab=vss}
T {taps 4 cells apart} 1300 -180 0 0 0.2 0.2 {}
T {run to the fine stage} 1430 130 0 0 0.2 0.2 {}
T {output 1: taps 2, 6, 10, 14} 1760 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1820 -270 0 1 {name=l138 lab=tb2}
C {lab_pin.sym} 1780 -300 0 0 {name=l139 lab=tap2}
C {lab_pin.sym} 1820 -300 0 1 {name=l140 lab=vdd}
T {tap inverter} 1870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 0 {name=MNT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 1 {name=l141 lab=tb2}
C {lab_pin.sym} 1820 -150 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1780 -180 0 0 {name=l143 lab=tap2}
C {lab_pin.sym} 1820 -180 0 1 {name=l144 lab=vss}
T {tap inverter} 1870 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l145 lab=x1}
C {lab_pin.sym} 1820 30 0 1 {name=l146 lab=tb2}
C {lab_pin.sym} 1780 0 0 0 {name=l147 lab=sel2b}
C {lab_pin.sym} 1820 0 0 1 {name=l148 lab=vss}
T {level 1 TG, sel2} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l149 lab=tb2}
C {lab_pin.sym} 1820 150 0 1 {name=l150 lab=x1}
C {lab_pin.sym} 1780 120 0 0 {name=l151 lab=sel2}
C {lab_pin.sym} 1820 120 0 1 {name=l152 lab=vdd}
T {level 1 TG} 1870 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPT6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2120 -270 0 1 {name=l154 lab=tb6}
C {lab_pin.sym} 2080 -300 0 0 {name=l155 lab=tap6}
C {lab_pin.sym} 2120 -300 0 1 {name=l156 lab=vdd}
T {tap inverter} 2170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -180 0 0 {name=MNT6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 1 {name=l157 lab=tb6}
C {lab_pin.sym} 2120 -150 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2080 -180 0 0 {name=l159 lab=tap6}
C {lab_pin.sym} 2120 -180 0 1 {name=l160 lab=vss}
T {tap inverter} 2170 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNA6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l161 lab=x1}
C {lab_pin.sym} 2120 30 0 1 {name=l162 lab=tb6}
C {lab_pin.sym} 2080 0 0 0 {name=l163 lab=sel2}
C {lab_pin.sym} 2120 0 0 1 {name=l164 lab=vss}
T {level 1 TG, sel2} 2170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=MPA6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l165 lab=tb6}
C {lab_pin.sym} 2120 150 0 1 {name=l166 lab=x1}
C {lab_pin.sym} 2080 120 0 0 {name=l167 lab=sel2b}
C {lab_pin.sym} 2120 120 0 1 {name=l168 lab=vdd}
T {level 1 TG} 2170 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MPT10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2420 -270 0 1 {name=l170 lab=tb10}
C {lab_pin.sym} 2380 -300 0 0 {name=l171 lab=tap10}
C {lab_pin.sym} 2420 -300 0 1 {name=l172 lab=vdd}
T {tap inverter} 2470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -180 0 0 {name=MNT10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 1 {name=l173 lab=tb10}
C {lab_pin.sym} 2420 -150 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 2380 -180 0 0 {name=l175 lab=tap10}
C {lab_pin.sym} 2420 -180 0 1 {name=l176 lab=vss}
T {tap inverter} 2470 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNA10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l177 lab=y1}
C {lab_pin.sym} 2420 30 0 1 {name=l178 lab=tb10}
C {lab_pin.sym} 2380 0 0 0 {name=l179 lab=sel2b}
C {lab_pin.sym} 2420 0 0 1 {name=l180 lab=vss}
T {level 1 TG, sel2} 2470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 120 0 0 {name=MPA10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l181 lab=tb10}
C {lab_pin.sym} 2420 150 0 1 {name=l182 lab=y1}
C {lab_pin.sym} 2380 120 0 0 {name=l183 lab=sel2}
C {lab_pin.sym} 2420 120 0 1 {name=l184 lab=vdd}
T {level 1 TG} 2470 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MPT14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2720 -270 0 1 {name=l186 lab=tb14}
C {lab_pin.sym} 2680 -300 0 0 {name=l187 lab=tap14}
C {lab_pin.sym} 2720 -300 0 1 {name=l188 lab=vdd}
T {tap inverter} 2770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -180 0 0 {name=MNT14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -210 0 1 {name=l189 lab=tb14}
C {lab_pin.sym} 2720 -150 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 2680 -180 0 0 {name=l191 lab=tap14}
C {lab_pin.sym} 2720 -180 0 1 {name=l192 lab=vss}
T {tap inverter} 2770 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MNA14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l193 lab=y1}
C {lab_pin.sym} 2720 30 0 1 {name=l194 lab=tb14}
C {lab_pin.sym} 2680 0 0 0 {name=l195 lab=sel2}
C {lab_pin.sym} 2720 0 0 1 {name=l196 lab=vss}
T {level 1 TG, sel2} 2770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 120 0 0 {name=MPA14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 90 0 1 {name=l197 lab=tb14}
C {lab_pin.sym} 2720 150 0 1 {name=l198 lab=y1}
C {lab_pin.sym} 2680 120 0 0 {name=l199 lab=sel2b}
C {lab_pin.sym} 2720 120 0 1 {name=l200 lab=vdd}
T {level 1 TG} 2770 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l201 lab=ob1}
C {lab_pin.sym} 1820 350 0 1 {name=l202 lab=x1}
C {lab_pin.sym} 1780 320 0 0 {name=l203 lab=sel3b}
C {lab_pin.sym} 1820 320 0 1 {name=l204 lab=vss}
T {level 2 TG, sel3} 1870 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l205 lab=x1}
C {lab_pin.sym} 1820 470 0 1 {name=l206 lab=ob1}
C {lab_pin.sym} 1780 440 0 0 {name=l207 lab=sel3}
C {lab_pin.sym} 1820 440 0 1 {name=l208 lab=vdd}
T {level 2 TG} 1870 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l209 lab=ob1}
C {lab_pin.sym} 2120 350 0 1 {name=l210 lab=y1}
C {lab_pin.sym} 2080 320 0 0 {name=l211 lab=sel3}
C {lab_pin.sym} 2120 320 0 1 {name=l212 lab=vss}
T {level 2 TG, sel3} 2170 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 440 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l213 lab=y1}
C {lab_pin.sym} 2120 470 0 1 {name=l214 lab=ob1}
C {lab_pin.sym} 2080 440 0 0 {name=l215 lab=sel3b}
C {lab_pin.sym} 2120 440 0 1 {name=l216 lab=vdd}
T {level 2 TG} 2170 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 320 0 0 {name=MPO1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2420 350 0 1 {name=l218 lab=out1}
C {lab_pin.sym} 2380 320 0 0 {name=l219 lab=ob1}
C {lab_pin.sym} 2420 320 0 1 {name=l220 lab=vdd}
T {output inverter} 2470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l221 lab=out1}
C {lab_pin.sym} 2420 470 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2380 440 0 0 {name=l223 lab=ob1}
C {lab_pin.sym} 2420 440 0 1 {name=l224 lab=vss}
T {output inverter} 2470 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -100 0 0 {name=Cwire_x1 value=2f m=1}
C {lab_pin.sym} 2700 -130 0 1 {name=l225 lab=x1}
C {lab_pin.sym} 2700 -70 0 1 {name=l226 lab=vss}
C {devices/capa.sym} 2800 -100 0 0 {name=Cwire_y1 value=2f m=1}
C {lab_pin.sym} 2800 -130 0 1 {name=l227 lab=y1}
C {lab_pin.sym} 2800 -70 0 1 {name=l228 lab=vss}
C {devices/capa.sym} 2700 150 0 0 {name=Cwire_ob1 value=2f m=1}
C {lab_pin.sym} 2700 120 0 1 {name=l229 lab=ob1}
C {lab_pin.sym} 2700 180 0 1 {name=l230 lab=vss}
C {devices/capa.sym} 2800 150 0 0 {name=Cwire_out1 value=3f m=1}
C {lab_pin.sym} 2800 120 0 1 {name=l231 lab=out1}
C {lab_pin.sym} 2800 180 0 1 {name=l232 lab=vss}
T {output 2: taps 3, 7, 11, 15} 3160 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MPT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 3220 -270 0 1 {name=l234 lab=tb3}
C {lab_pin.sym} 3180 -300 0 0 {name=l235 lab=tap3}
C {lab_pin.sym} 3220 -300 0 1 {name=l236 lab=vdd}
T {tap inverter} 3270 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -180 0 0 {name=MNT3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -210 0 1 {name=l237 lab=tb3}
C {lab_pin.sym} 3220 -150 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 3180 -180 0 0 {name=l239 lab=tap3}
C {lab_pin.sym} 3220 -180 0 1 {name=l240 lab=vss}
T {tap inverter} 3270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l241 lab=x2}
C {lab_pin.sym} 3220 30 0 1 {name=l242 lab=tb3}
C {lab_pin.sym} 3180 0 0 0 {name=l243 lab=sel2b}
C {lab_pin.sym} 3220 0 0 1 {name=l244 lab=vss}
T {level 1 TG, sel2} 3270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 120 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 90 0 1 {name=l245 lab=tb3}
C {lab_pin.sym} 3220 150 0 1 {name=l246 lab=x2}
C {lab_pin.sym} 3180 120 0 0 {name=l247 lab=sel2}
C {lab_pin.sym} 3220 120 0 1 {name=l248 lab=vdd}
T {level 1 TG} 3270 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MPT7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -330 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3520 -270 0 1 {name=l250 lab=tb7}
C {lab_pin.sym} 3480 -300 0 0 {name=l251 lab=tap7}
C {lab_pin.sym} 3520 -300 0 1 {name=l252 lab=vdd}
T {tap inverter} 3570 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -180 0 0 {name=MNT7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -210 0 1 {name=l253 lab=tb7}
C {lab_pin.sym} 3520 -150 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 3480 -180 0 0 {name=l255 lab=tap7}
C {lab_pin.sym} 3520 -180 0 1 {name=l256 lab=vss}
T {tap inverter} 3570 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MNA7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l257 lab=x2}
C {lab_pin.sym} 3520 30 0 1 {name=l258 lab=tb7}
C {lab_pin.sym} 3480 0 0 0 {name=l259 lab=sel2}
C {lab_pin.sym} 3520 0 0 1 {name=l260 lab=vss}
T {level 1 TG, sel2} 3570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 120 0 0 {name=MPA7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 90 0 1 {name=l261 lab=tb7}
C {lab_pin.sym} 3520 150 0 1 {name=l262 lab=x2}
C {lab_pin.sym} 3480 120 0 0 {name=l263 lab=sel2b}
C {lab_pin.sym} 3520 120 0 1 {name=l264 lab=vdd}
T {level 1 TG} 3570 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -300 0 0 {name=MPT11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -330 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 3820 -270 0 1 {name=l266 lab=tb11}
C {lab_pin.sym} 3780 -300 0 0 {name=l267 lab=tap11}
C {lab_pin.sym} 3820 -300 0 1 {name=l268 lab=vdd}
T {tap inverter} 3870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -180 0 0 {name=MNT11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -210 0 1 {name=l269 lab=tb11}
C {lab_pin.sym} 3820 -150 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 3780 -180 0 0 {name=l271 lab=tap11}
C {lab_pin.sym} 3820 -180 0 1 {name=l272 lab=vss}
T {tap inverter} 3870 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MNA11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l273 lab=y2}
C {lab_pin.sym} 3820 30 0 1 {name=l274 lab=tb11}
C {lab_pin.sym} 3780 0 0 0 {name=l275 lab=sel2b}
C {lab_pin.sym} 3820 0 0 1 {name=l276 lab=vss}
T {level 1 TG, sel2} 3870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 120 0 0 {name=MPA11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 90 0 1 {name=l277 lab=tb11}
C {lab_pin.sym} 3820 150 0 1 {name=l278 lab=y2}
C {lab_pin.sym} 3780 120 0 0 {name=l279 lab=sel2}
C {lab_pin.sym} 3820 120 0 1 {name=l280 lab=vdd}
T {level 1 TG} 3870 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -300 0 0 {name=MPT15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -330 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 4120 -270 0 1 {name=l282 lab=tb15}
C {lab_pin.sym} 4080 -300 0 0 {name=l283 lab=tap15}
C {lab_pin.sym} 4120 -300 0 1 {name=l284 lab=vdd}
T {tap inverter} 4170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -180 0 0 {name=MNT15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -210 0 1 {name=l285 lab=tb15}
C {lab_pin.sym} 4120 -150 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 4080 -180 0 0 {name=l287 lab=tap15}
C {lab_pin.sym} 4120 -180 0 1 {name=l288 lab=vss}
T {tap inverter} 4170 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=MNA15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -30 0 1 {name=l289 lab=y2}
C {lab_pin.sym} 4120 30 0 1 {name=l290 lab=tb15}
C {lab_pin.sym} 4080 0 0 0 {name=l291 lab=sel2}
C {lab_pin.sym} 4120 0 0 1 {name=l292 lab=vss}
T {level 1 TG, sel2} 4170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 120 0 0 {name=MPA15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 90 0 1 {name=l293 lab=tb15}
C {lab_pin.sym} 4120 150 0 1 {name=l294 lab=y2}
C {lab_pin.sym} 4080 120 0 0 {name=l295 lab=sel2b}
C {lab_pin.sym} 4120 120 0 1 {name=l296 lab=vdd}
T {level 1 TG} 4170 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 320 0 0 {name=MNB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=l297 lab=ob2}
C {lab_pin.sym} 3220 350 0 1 {name=l298 lab=x2}
C {lab_pin.sym} 3180 320 0 0 {name=l299 lab=sel3b}
C {lab_pin.sym} 3220 320 0 1 {name=l300 lab=vss}
T {level 2 TG, sel3} 3270 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 440 0 0 {name=MPB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 410 0 1 {name=l301 lab=x2}
C {lab_pin.sym} 3220 470 0 1 {name=l302 lab=ob2}
C {lab_pin.sym} 3180 440 0 0 {name=l303 lab=sel3}
C {lab_pin.sym} 3220 440 0 1 {name=l304 lab=vdd}
T {level 2 TG} 3270 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 320 0 0 {name=MNB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 290 0 1 {name=l305 lab=ob2}
C {lab_pin.sym} 3520 350 0 1 {name=l306 lab=y2}
C {lab_pin.sym} 3480 320 0 0 {name=l307 lab=sel3}
C {lab_pin.sym} 3520 320 0 1 {name=l308 lab=vss}
T {level 2 TG, sel3} 3570 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 440 0 0 {name=MPB5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 410 0 1 {name=l309 lab=y2}
C {lab_pin.sym} 3520 470 0 1 {name=l310 lab=ob2}
C {lab_pin.sym} 3480 440 0 0 {name=l311 lab=sel3b}
C {lab_pin.sym} 3520 440 0 1 {name=l312 lab=vdd}
T {level 2 TG} 3570 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 320 0 0 {name=MPO2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 290 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 3820 350 0 1 {name=l314 lab=out2}
C {lab_pin.sym} 3780 320 0 0 {name=l315 lab=ob2}
C {lab_pin.sym} 3820 320 0 1 {name=l316 lab=vdd}
T {output inverter} 3870 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 440 0 0 {name=MNO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 410 0 1 {name=l317 lab=out2}
C {lab_pin.sym} 3820 470 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 3780 440 0 0 {name=l319 lab=ob2}
C {lab_pin.sym} 3820 440 0 1 {name=l320 lab=vss}
T {output inverter} 3870 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 4100 -100 0 0 {name=Cwire_x2 value=2f m=1}
C {lab_pin.sym} 4100 -130 0 1 {name=l321 lab=x2}
C {lab_pin.sym} 4100 -70 0 1 {name=l322 lab=vss}
C {devices/capa.sym} 4200 -100 0 0 {name=Cwire_y2 value=2f m=1}
C {lab_pin.sym} 4200 -130 0 1 {name=l323 lab=y2}
C {lab_pin.sym} 4200 -70 0 1 {name=l324 lab=vss}
C {devices/capa.sym} 4100 150 0 0 {name=Cwire_ob2 value=2f m=1}
C {lab_pin.sym} 4100 120 0 1 {name=l325 lab=ob2}
C {lab_pin.sym} 4100 180 0 1 {name=l326 lab=vss}
C {devices/capa.sym} 4200 150 0 0 {name=Cwire_out2 value=3f m=1}
C {lab_pin.sym} 4200 120 0 1 {name=l327 lab=out2}
C {lab_pin.sym} 4200 180 0 1 {name=l328 lab=vss}
T {output 3: taps 4, 8, 12, 16} 4560 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -300 0 0 {name=MPT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -330 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 4620 -270 0 1 {name=l330 lab=tb4}
C {lab_pin.sym} 4580 -300 0 0 {name=l331 lab=tap4}
C {lab_pin.sym} 4620 -300 0 1 {name=l332 lab=vdd}
T {tap inverter} 4670 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -180 0 0 {name=MNT4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -210 0 1 {name=l333 lab=tb4}
C {lab_pin.sym} 4620 -150 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 4580 -180 0 0 {name=l335 lab=tap4}
C {lab_pin.sym} 4620 -180 0 1 {name=l336 lab=vss}
T {tap inverter} 4670 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MNA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=l337 lab=x3}
C {lab_pin.sym} 4620 30 0 1 {name=l338 lab=tb4}
C {lab_pin.sym} 4580 0 0 0 {name=l339 lab=sel2b}
C {lab_pin.sym} 4620 0 0 1 {name=l340 lab=vss}
T {level 1 TG, sel2} 4670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 120 0 0 {name=MPA4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 90 0 1 {name=l341 lab=tb4}
C {lab_pin.sym} 4620 150 0 1 {name=l342 lab=x3}
C {lab_pin.sym} 4580 120 0 0 {name=l343 lab=sel2}
C {lab_pin.sym} 4620 120 0 1 {name=l344 lab=vdd}
T {level 1 TG} 4670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -300 0 0 {name=MPT8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -330 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 4920 -270 0 1 {name=l346 lab=tb8}
C {lab_pin.sym} 4880 -300 0 0 {name=l347 lab=tap8}
C {lab_pin.sym} 4920 -300 0 1 {name=l348 lab=vdd}
T {tap inverter} 4970 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -180 0 0 {name=MNT8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -210 0 1 {name=l349 lab=tb8}
C {lab_pin.sym} 4920 -150 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 4880 -180 0 0 {name=l351 lab=tap8}
C {lab_pin.sym} 4920 -180 0 1 {name=l352 lab=vss}
T {tap inverter} 4970 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 0 0 0 {name=MNA8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l353 lab=x3}
C {lab_pin.sym} 4920 30 0 1 {name=l354 lab=tb8}
C {lab_pin.sym} 4880 0 0 0 {name=l355 lab=sel2}
C {lab_pin.sym} 4920 0 0 1 {name=l356 lab=vss}
T {level 1 TG, sel2} 4970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 120 0 0 {name=MPA8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 90 0 1 {name=l357 lab=tb8}
C {lab_pin.sym} 4920 150 0 1 {name=l358 lab=x3}
C {lab_pin.sym} 4880 120 0 0 {name=l359 lab=sel2b}
C {lab_pin.sym} 4920 120 0 1 {name=l360 lab=vdd}
T {level 1 TG} 4970 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -300 0 0 {name=MPT12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -330 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 5220 -270 0 1 {name=l362 lab=tb12}
C {lab_pin.sym} 5180 -300 0 0 {name=l363 lab=tap12}
C {lab_pin.sym} 5220 -300 0 1 {name=l364 lab=vdd}
T {tap inverter} 5270 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -180 0 0 {name=MNT12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -210 0 1 {name=l365 lab=tb12}
C {lab_pin.sym} 5220 -150 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 5180 -180 0 0 {name=l367 lab=tap12}
C {lab_pin.sym} 5220 -180 0 1 {name=l368 lab=vss}
T {tap inverter} 5270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 0 0 0 {name=MNA12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 1 {name=l369 lab=y3}
C {lab_pin.sym} 5220 30 0 1 {name=l370 lab=tb12}
C {lab_pin.sym} 5180 0 0 0 {name=l371 lab=sel2b}
C {lab_pin.sym} 5220 0 0 1 {name=l372 lab=vss}
T {level 1 TG, sel2} 5270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 120 0 0 {name=MPA12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 90 0 1 {name=l373 lab=tb12}
C {lab_pin.sym} 5220 150 0 1 {name=l374 lab=y3}
C {lab_pin.sym} 5180 120 0 0 {name=l375 lab=sel2}
C {lab_pin.sym} 5220 120 0 1 {name=l376 lab=vdd}
T {level 1 TG} 5270 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -300 0 0 {name=MPT16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -330 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 5520 -270 0 1 {name=l378 lab=tb16}
C {lab_pin.sym} 5480 -300 0 0 {name=l379 lab=tap16}
C {lab_pin.sym} 5520 -300 0 1 {name=l380 lab=vdd}
T {tap inverter} 5570 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -180 0 0 {name=MNT16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -210 0 1 {name=l381 lab=tb16}
C {lab_pin.sym} 5520 -150 0 1 {name=l382 lab=vss}
C {lab_pin.sym} 5480 -180 0 0 {name=l383 lab=tap16}
C {lab_pin.sym} 5520 -180 0 1 {name=l384 lab=vss}
T {tap inverter} 5570 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 0 0 0 {name=MNA16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -30 0 1 {name=l385 lab=y3}
C {lab_pin.sym} 5520 30 0 1 {name=l386 lab=tb16}
C {lab_pin.sym} 5480 0 0 0 {name=l387 lab=sel2}
C {lab_pin.sym} 5520 0 0 1 {name=l388 lab=vss}
T {level 1 TG, sel2} 5570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 120 0 0 {name=MPA16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 90 0 1 {name=l389 lab=tb16}
C {lab_pin.sym} 5520 150 0 1 {name=l390 lab=y3}
C {lab_pin.sym} 5480 120 0 0 {name=l391 lab=sel2b}
C {lab_pin.sym} 5520 120 0 1 {name=l392 lab=vdd}
T {level 1 TG} 5570 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 320 0 0 {name=MNB6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 290 0 1 {name=l393 lab=ob3}
C {lab_pin.sym} 4620 350 0 1 {name=l394 lab=x3}
C {lab_pin.sym} 4580 320 0 0 {name=l395 lab=sel3b}
C {lab_pin.sym} 4620 320 0 1 {name=l396 lab=vss}
T {level 2 TG, sel3} 4670 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 440 0 0 {name=MPB6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 410 0 1 {name=l397 lab=x3}
C {lab_pin.sym} 4620 470 0 1 {name=l398 lab=ob3}
C {lab_pin.sym} 4580 440 0 0 {name=l399 lab=sel3}
C {lab_pin.sym} 4620 440 0 1 {name=l400 lab=vdd}
T {level 2 TG} 4670 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 320 0 0 {name=MNB7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 290 0 1 {name=l401 lab=ob3}
C {lab_pin.sym} 4920 350 0 1 {name=l402 lab=y3}
C {lab_pin.sym} 4880 320 0 0 {name=l403 lab=sel3}
C {lab_pin.sym} 4920 320 0 1 {name=l404 lab=vss}
T {level 2 TG, sel3} 4970 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 440 0 0 {name=MPB7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 410 0 1 {name=l405 lab=y3}
C {lab_pin.sym} 4920 470 0 1 {name=l406 lab=ob3}
C {lab_pin.sym} 4880 440 0 0 {name=l407 lab=sel3b}
C {lab_pin.sym} 4920 440 0 1 {name=l408 lab=vdd}
T {level 2 TG} 4970 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 320 0 0 {name=MPO3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 290 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 5220 350 0 1 {name=l410 lab=out3}
C {lab_pin.sym} 5180 320 0 0 {name=l411 lab=ob3}
C {lab_pin.sym} 5220 320 0 1 {name=l412 lab=vdd}
T {output inverter} 5270 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 440 0 0 {name=MNO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 410 0 1 {name=l413 lab=out3}
C {lab_pin.sym} 5220 470 0 1 {name=l414 lab=vss}
C {lab_pin.sym} 5180 440 0 0 {name=l415 lab=ob3}
C {lab_pin.sym} 5220 440 0 1 {name=l416 lab=vss}
T {output inverter} 5270 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 5500 -100 0 0 {name=Cwire_x3 value=2f m=1}
C {lab_pin.sym} 5500 -130 0 1 {name=l417 lab=x3}
C {lab_pin.sym} 5500 -70 0 1 {name=l418 lab=vss}
C {devices/capa.sym} 5600 -100 0 0 {name=Cwire_y3 value=2f m=1}
C {lab_pin.sym} 5600 -130 0 1 {name=l419 lab=y3}
C {lab_pin.sym} 5600 -70 0 1 {name=l420 lab=vss}
C {devices/capa.sym} 5500 150 0 0 {name=Cwire_ob3 value=2f m=1}
C {lab_pin.sym} 5500 120 0 1 {name=l421 lab=ob3}
C {lab_pin.sym} 5500 180 0 1 {name=l422 lab=vss}
C {devices/capa.sym} 5600 150 0 0 {name=Cwire_out3 value=3f m=1}
C {lab_pin.sym} 5600 120 0 1 {name=l423 lab=out3}
C {lab_pin.sym} 5600 180 0 1 {name=l424 lab=vss}
