v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -900 0 0 {name=p1 lab=in}
C {opin.sym} -900 -870 0 0 {name=p2 lab=out}
C {iopin.sym} -900 -840 0 0 {name=p3 lab=vdd}
C {iopin.sym} -900 -810 0 0 {name=p4 lab=vss}
T {replica_mux: one input path of tap_mux with its loads and its select decoder} -900 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPT l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=tb}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {tap inverter} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNT l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=tb}
C {lab_pin.sym} 20 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
T {as MNT1 of tap_mux, so the lead cell carries a tap's load} 70 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=x}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=tb}
C {lab_pin.sym} -20 240 0 0 {name=l15 lab=e}
C {lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
T {selected TG} 70 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=tb}
C {lab_pin.sym} 20 390 0 1 {name=l18 lab=x}
C {lab_pin.sym} -20 360 0 0 {name=l19 lab=eb}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=vdd}
T {as MPA1 of tap_mux: a master path differs by its cells and fine code} 70 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MND1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l21 lab=x}
C {lab_pin.sym} 20 510 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l24 lab=vss}
T {deselected TGs of the other taps} 70 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=x}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vdd}
T {as MPA2 of tap_mux, held off} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MND2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l29 lab=x}
C {lab_pin.sym} 20 750 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -20 720 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l32 lab=vss}
T {MND2 to MPD3: the other two deselected TGs, as MND1 and MPD1} 70 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPD2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=l34 lab=x}
C {lab_pin.sym} -20 840 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MND3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l37 lab=x}
C {lab_pin.sym} 20 990 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPD3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 1110 0 1 {name=l42 lab=x}
C {lab_pin.sym} -20 1080 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 1080 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPO l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l46 lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l47 lab=x}
C {lab_pin.sym} 20 1200 0 1 {name=l48 lab=vdd}
T {output inverter} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNO l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l49 lab=out}
C {lab_pin.sym} 20 1350 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l51 lab=x}
C {lab_pin.sym} 20 1320 0 1 {name=l52 lab=vss}
T {as MNO0 of tap_mux, into the fine stage's input 0} 70 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1440 0 0 {name=Cwire_tb value=1f m=1}
C {lab_pin.sym} 0 1410 0 1 {name=l53 lab=tb}
C {lab_pin.sym} 0 1470 0 1 {name=l54 lab=vss}
T {estimated wire} 40 1430 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=Cwire_x value=3f m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l55 lab=x}
C {lab_pin.sym} 0 1590 0 1 {name=l56 lab=vss}
T {as Cwire_x0 of tap_mux, four TGs} 90 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1680 0 0 {name=Cwire_out value=3f m=1}
C {lab_pin.sym} 0 1650 0 1 {name=l57 lab=out}
C {lab_pin.sym} 0 1710 0 1 {name=l58 lab=vss}
T {as Cwire_out0 of tap_mux} 90 1670 0 0 0.2 0.2 {}
T {The selected TG is driven as in tap_mux, because its own channel charge bounces the enable line by a few ps of delay.} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPDa l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l60 lab=em}
C {lab_pin.sym} 580 0 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l62 lab=vdd}
T {NOR2 of tap_mux, inputs low} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MPDb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l63 lab=em}
C {lab_pin.sym} 620 150 0 1 {name=l64 lab=e}
C {lab_pin.sym} 580 120 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MNDa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l67 lab=e}
C {lab_pin.sym} 620 270 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 580 240 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 620 240 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MNDb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l71 lab=e}
C {lab_pin.sym} 620 390 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 580 360 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 620 360 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MPE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 620 510 0 1 {name=l76 lab=eb}
C {lab_pin.sym} 580 480 0 0 {name=l77 lab=e}
C {lab_pin.sym} 620 480 0 1 {name=l78 lab=vdd}
T {enable complement} 670 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l79 lab=eb}
C {lab_pin.sym} 620 630 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l81 lab=e}
C {lab_pin.sym} 620 600 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MNL1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 580 720 0 0 {name=l85 lab=e}
C {lab_pin.sym} 620 720 0 1 {name=l86 lab=vss}
T {TG gates of the other three taps on the enable} 670 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 840 0 0 {name=MPL1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 810 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 620 870 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 580 840 0 0 {name=l89 lab=eb}
C {lab_pin.sym} 620 840 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MNL2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 990 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 580 960 0 0 {name=l93 lab=e}
C {lab_pin.sym} 620 960 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1080 0 0 {name=MPL2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1050 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 620 1110 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 580 1080 0 0 {name=l97 lab=eb}
C {lab_pin.sym} 620 1080 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNL3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 620 1230 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l101 lab=e}
C {lab_pin.sym} 620 1200 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MPL3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 620 1350 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 580 1320 0 0 {name=l105 lab=eb}
C {lab_pin.sym} 620 1320 0 1 {name=l106 lab=vdd}
