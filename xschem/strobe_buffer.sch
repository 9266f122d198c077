v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {strobe_buffer.sch    Strobe output buffer} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=in}
C {opin.sym} -400 -310 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=vss}
T {standard input stage} -60 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.8u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=in_b}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
T {same as the detector input} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1 l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=in_b}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vss}
T {sized for sigma VT under 4 mV} 60 30 0 0 0.2 0.2 {}
T {skewed stages} 440 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=drive}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=vdd}
T {low trip point, catches the slow rise of in_b early} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l17 lab=drive}
C {lab_pin.sym} 480 40 0 0 {name=l18 lab=in_b}
C {lab_pin.sym} 520 70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 40 0 1 {name=l20 lab=vss}
T {light load on the input stage} 560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP3 l=0.13u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l22 lab=drive}
C {lab_pin.sym} 1020 -70 0 1 {name=l23 lab=drive_b}
C {lab_pin.sym} 1020 -100 0 1 {name=l24 lab=vdd}
T {rise and fall delays matched at typical} 1060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MN3 l=0.13u w=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l25 lab=drive_b}
C {lab_pin.sym} 980 40 0 0 {name=l26 lab=drive}
C {lab_pin.sym} 1020 70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l28 lab=vss}
T {strong pull-down offsets the input stage skew} 1060 30 0 0 0.2 0.2 {}
T {output stage} 1440 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP4 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=l30 lab=drive_b}
C {lab_pin.sym} 1520 -70 0 1 {name=l31 lab=out}
C {lab_pin.sym} 1520 -100 0 1 {name=l32 lab=vdd}
T {100 fF, edges under 100 ps at ss} 1560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MN4 l=0.13u w=13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1480 40 0 0 {name=l34 lab=drive_b}
C {lab_pin.sym} 1520 70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1520 40 0 1 {name=l36 lab=vss}
T {100 fF, edges under 100 ps at ss} 1560 30 0 0 0.2 0.2 {}
