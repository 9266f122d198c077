v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {receiver.sch    CMOS clock receiver} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=in}
C {opin.sym} -400 -310 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=vss}
T {first stage} -60 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=in_b}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
T {P/N of 2 puts the trip point at VDD/2} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=in_b}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vss}
T {about 9 fF on the 200 ohm source} 60 30 0 0 0.2 0.2 {}
T {output stage} 440 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=out}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=vdd}
T {36 fF of gates, divider and wire} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l17 lab=out}
C {lab_pin.sym} 480 40 0 0 {name=l18 lab=in_b}
C {lab_pin.sym} 520 70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 40 0 1 {name=l20 lab=vss}
T {edges matched to MP2} 560 30 0 0 0.2 0.2 {}
