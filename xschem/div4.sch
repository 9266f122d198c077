v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
T {div4.sch    TSPC divide-by-4} -400 -480 0 0 0.4 0.4 {}
T {flop A} -40 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l1 lab=a1}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=vdd}
T {stage 1 data} 80 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=xa}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=a1}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vdd}
T {stage 1 clock} 80 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {stage 1 data} 80 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=MA4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l13 lab=ya}
C {lab_pin.sym} 380 -240 0 0 {name=l14 lab=in}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -240 0 1 {name=l16 lab=vdd}
T {stage 2 precharge} 480 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l17 lab=ya}
C {lab_pin.sym} 380 -120 0 0 {name=l18 lab=xa}
C {lab_pin.sym} 420 -90 0 1 {name=l19 lab=a2}
C {lab_pin.sym} 420 -120 0 1 {name=l20 lab=vss}
T {1 um, y falls fast} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=vss}
T {stage 2 clock, as strong} 480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=MA7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l25 lab=na}
C {lab_pin.sym} 780 -240 0 0 {name=l26 lab=ya}
C {lab_pin.sym} 820 -270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -240 0 1 {name=l28 lab=vdd}
T {stage 3 pull-up} 880 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MA8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l29 lab=na}
C {lab_pin.sym} 780 -120 0 0 {name=l30 lab=ya}
C {lab_pin.sym} 820 -90 0 1 {name=l31 lab=a3}
C {lab_pin.sym} 820 -120 0 1 {name=l32 lab=vss}
T {0.6 um, small na dip} 880 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MA9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=a3}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=in}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vss}
T {stage 3 clock, at the rail} 880 -10 0 0 0.2 0.2 {}
T {flop B} 1160 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l37 lab=b1}
C {lab_pin.sym} 1180 -240 0 0 {name=l38 lab=out}
C {lab_pin.sym} 1220 -270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 -240 0 1 {name=l40 lab=vdd}
T {stage 1 data} 1280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=MB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l41 lab=xb}
C {lab_pin.sym} 1180 -120 0 0 {name=l42 lab=in}
C {lab_pin.sym} 1220 -150 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 1220 -120 0 1 {name=l44 lab=vdd}
T {stage 1 clock} 1280 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=out}
C {lab_pin.sym} 1220 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l48 lab=vss}
T {stage 1 data} 1280 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=MB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 1 {name=l49 lab=yb}
C {lab_pin.sym} 1580 -240 0 0 {name=l50 lab=in}
C {lab_pin.sym} 1620 -270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 -240 0 1 {name=l52 lab=vdd}
T {stage 2 precharge} 1680 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l53 lab=yb}
C {lab_pin.sym} 1580 -120 0 0 {name=l54 lab=xb}
C {lab_pin.sym} 1620 -90 0 1 {name=l55 lab=b2}
C {lab_pin.sym} 1620 -120 0 1 {name=l56 lab=vss}
T {1 um, y falls fast} 1680 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l57 lab=b2}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=in}
C {lab_pin.sym} 1620 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=vss}
T {stage 2 clock, as strong} 1680 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -240 0 0 {name=MB7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 1 {name=l61 lab=nb}
C {lab_pin.sym} 1980 -240 0 0 {name=l62 lab=yb}
C {lab_pin.sym} 2020 -270 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 -240 0 1 {name=l64 lab=vdd}
T {stage 3 pull-up} 2080 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=MB8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=l65 lab=nb}
C {lab_pin.sym} 1980 -120 0 0 {name=l66 lab=yb}
C {lab_pin.sym} 2020 -90 0 1 {name=l67 lab=b3}
C {lab_pin.sym} 2020 -120 0 1 {name=l68 lab=vss}
T {0.6 um, small na dip} 2080 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MB9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l69 lab=b3}
C {lab_pin.sym} 1980 0 0 0 {name=l70 lab=in}
C {lab_pin.sym} 2020 30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l72 lab=vss}
T {stage 3 clock, at the rail} 2080 -10 0 0 0.2 0.2 {}
T {output driver} -40 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MO1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l73 lab=out}
C {lab_pin.sym} -20 260 0 0 {name=l74 lab=na}
C {lab_pin.sym} 20 230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l76 lab=vdd}
T {2 um for 40 fF on out} 80 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MO2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l77 lab=out}
C {lab_pin.sym} -20 380 0 0 {name=l78 lab=na}
C {lab_pin.sym} 20 410 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l80 lab=vss}
T {1 um for 40 fF on out} 80 370 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 300 0 0 {name=Cwire_in value=2f}
C {lab_pin.sym} 800 270 0 1 {name=l81 lab=in}
C {lab_pin.sym} 800 330 0 1 {name=l82 lab=vss}
T {clock to 8 gates} 820 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 300 0 0 {name=Cwire_nb value=1f}
C {lab_pin.sym} 1000 270 0 1 {name=l83 lab=nb}
C {lab_pin.sym} 1000 330 0 1 {name=l84 lab=vss}
T {feedback across the cell} 1020 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 300 0 0 {name=Cwire_out value=1f}
C {lab_pin.sym} 1200 270 0 1 {name=l85 lab=out}
C {lab_pin.sym} 1200 330 0 1 {name=l86 lab=vss}
T {out to flop B, two gates} 1290 290 0 0 0.2 0.2 {}
