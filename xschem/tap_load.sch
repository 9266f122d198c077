v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -900 0 0 {name=p1 lab=in}
C {iopin.sym} -900 -870 0 0 {name=p2 lab=vdd}
C {iopin.sym} -900 -840 0 0 {name=p3 lab=vss}
T {tap_load: the load of one tap input of tap_mux} -900 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPT l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=tb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vdd}
T {copy of the tap inverter} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNT l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=tb}
C {lab_pin.sym} 20 150 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=vss}
T {as MNT1 of tap_mux, so the tap carries its mux load} 70 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=tb}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=vss}
T {a deselected TG} 70 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=tb}
C {lab_pin.sym} 20 390 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l19 lab=vdd}
T {as MPA1 of tap_mux, held off} 70 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 480 0 0 {name=Cwire_tb value=1f m=1}
C {lab_pin.sym} 0 450 0 1 {name=l20 lab=tb}
C {lab_pin.sym} 0 510 0 1 {name=l21 lab=vss}
T {estimated wire} 40 470 0 0 0.2 0.2 {}
