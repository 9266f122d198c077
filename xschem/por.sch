v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {por.sch    RC power-on reset, Schmitt output} -400 -420 0 0 0.4 0.4 {}
C {opin.sym} -400 -340 0 0 {name=p1 lab=por_n}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=vss}
T {RC} -60 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5u l=200u model=rppd body=vss spiceprefix=X b=14 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=l5 lab=rc}
T {1.5 Mohm in 15 segments, rppd for its flat TC} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l6 lab=rc}
C {lab_pin.sym} 0 130 0 0 {name=l7 lab=vss}
T {2.9 pF, RC of 4.5 us holds through a 10 us ramp} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l10 lab=rc}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=vdd}
T {drains rc to one VT when vdd drops} 60 290 0 0 0.2 0.2 {}
T {Schmitt trigger} 440 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 480 -160 0 0 {name=l13 lab=rc}
C {lab_pin.sym} 520 -130 0 1 {name=l14 lab=pstack}
C {lab_pin.sym} 520 -160 0 1 {name=l15 lab=vdd}
T {pull-up stack} 560 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -40 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l16 lab=pstack}
C {lab_pin.sym} 480 -40 0 0 {name=l17 lab=rc}
C {lab_pin.sym} 520 -10 0 1 {name=l18 lab=reset}
C {lab_pin.sym} 520 -40 0 1 {name=l19 lab=vdd}
T {pull-up stack} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l20 lab=reset}
C {lab_pin.sym} 480 100 0 0 {name=l21 lab=rc}
C {lab_pin.sym} 520 130 0 1 {name=l22 lab=nstack}
C {lab_pin.sym} 520 100 0 1 {name=l23 lab=vss}
T {weak stack, upper trip near 0.75 VDD} 560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=MN1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l24 lab=nstack}
C {lab_pin.sym} 480 220 0 0 {name=l25 lab=rc}
C {lab_pin.sym} 520 250 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 520 220 0 1 {name=l27 lab=vss}
T {weak stack, upper trip near 0.75 VDD} 560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l28 lab=pstack}
C {lab_pin.sym} 880 -100 0 0 {name=l29 lab=reset}
C {lab_pin.sym} 920 -70 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l31 lab=vdd}
T {lower trip feedback} 960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 880 160 0 0 {name=l33 lab=reset}
C {lab_pin.sym} 920 190 0 1 {name=l34 lab=nstack}
C {lab_pin.sym} 920 160 0 1 {name=l35 lab=vss}
T {upper trip feedback} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 380 0 0 {name=CH model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 900 350 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 900 410 0 0 {name=l37 lab=reset}
T {300 fF, holds reset high while vdd is below the thresholds} 960 370 0 0 0.2 0.2 {}
T {output} 1340 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l39 lab=reset}
C {lab_pin.sym} 1420 -70 0 1 {name=l40 lab=por_n}
C {lab_pin.sym} 1420 -100 0 1 {name=l41 lab=vdd}
T {logic reset load only} 1460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 40 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l42 lab=por_n}
C {lab_pin.sym} 1380 40 0 0 {name=l43 lab=reset}
C {lab_pin.sym} 1420 70 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1420 40 0 1 {name=l45 lab=vss}
T {logic reset load only} 1460 30 0 0 0.2 0.2 {}
