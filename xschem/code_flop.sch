v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -340 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {code_flop.sch    C2MOS positive-edge flop for code registers} -400 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}
T {local clkb} 80 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {local clkb} 80 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l9 lab=m1}
C {lab_pin.sym} 380 -240 0 0 {name=l10 lab=d}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -240 0 1 {name=l12 lab=vdd}
T {master data} 480 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l13 lab=m}
C {lab_pin.sym} 380 -120 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 420 -150 0 1 {name=l15 lab=m1}
C {lab_pin.sym} 420 -120 0 1 {name=l16 lab=vdd}
T {clocked, next to m} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=m}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=m2}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
T {clocked, next to m} 480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l21 lab=m2}
C {lab_pin.sym} 380 120 0 0 {name=l22 lab=d}
C {lab_pin.sym} 420 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l24 lab=vss}
T {master data} 480 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 780 -240 0 0 {name=l26 lab=m}
C {lab_pin.sym} 820 -270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -240 0 1 {name=l28 lab=vdd}
T {slave drives s and the keeper} 880 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=MP5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l29 lab=s}
C {lab_pin.sym} 780 -120 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 820 -150 0 1 {name=l31 lab=s1}
C {lab_pin.sym} 820 -120 0 1 {name=l32 lab=vdd}
T {clocked, next to s} 880 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=s}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vss}
T {clocked, next to s} 880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 780 120 0 0 {name=l38 lab=m}
C {lab_pin.sym} 820 150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l40 lab=vss}
T {slave data} 880 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=Cwire_clkb value=0.5f}
C {lab_pin.sym} 0 270 0 1 {name=l41 lab=clkb}
C {lab_pin.sym} 0 330 0 1 {name=l42 lab=vss}
T {clkb to two clocked gates} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l43 lab=hold}
C {lab_pin.sym} 1180 -240 0 0 {name=l44 lab=s}
C {lab_pin.sym} 1220 -270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 -240 0 1 {name=l46 lab=vdd}
T {keeper sense, drives the output stage} 1280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l47 lab=hold}
C {lab_pin.sym} 1180 -120 0 0 {name=l48 lab=s}
C {lab_pin.sym} 1220 -90 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l50 lab=vss}
T {keeper sense, drives the output stage} 1280 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=s}
C {lab_pin.sym} 1180 0 0 0 {name=l52 lab=hold}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l54 lab=vdd}
T {weak keeper on s, which only the output stage loads} 1280 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MN7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l55 lab=s}
C {lab_pin.sym} 1180 120 0 0 {name=l56 lab=hold}
C {lab_pin.sym} 1220 150 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l58 lab=vss}
T {weak keeper, overpowered by the slave stack} 1280 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -120 0 0 {name=MPO l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 1 {name=l59 lab=q}
C {lab_pin.sym} 1580 -120 0 0 {name=l60 lab=hold}
C {lab_pin.sym} 1620 -150 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1620 -120 0 1 {name=l62 lab=vdd}
T {static output: a q held only by the keeper rode 80 mV on the fine stage's switching} 1680 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l63 lab=q}
C {lab_pin.sym} 1580 0 0 0 {name=l64 lab=hold}
C {lab_pin.sym} 1620 30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l66 lab=vss}
T {drives the fine and mux selects} 1680 -10 0 0 0.2 0.2 {}
