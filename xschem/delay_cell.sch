v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -270 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vn}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=vp}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {------------------------------------------------------------
delay_cell.sch    Two current-starved inverters
------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {Each stage starves on 4 bias units a side, one unit a finger, so a cell adds 8 units to vp and 8 to vn.} -400 -470 0 0 0.2 0.2 {}
T {Short starving fingers keep the drain node small, so the delay follows the starving current.} -400 -445 0 0 0.2 0.2 {}
T {stage 1} -20 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPS1 l=0.2u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=a1}
C {lab_pin.sym} -20 -180 0 0 {name=l9 lab=vp}
C {lab_pin.sym} 20 -180 0 1 {name=l10 lab=vdd}
T {starving, 4 units, I_band from vp} 70 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=mid}
C {lab_pin.sym} -20 -60 0 0 {name=l13 lab=in}
C {lab_pin.sym} 20 -60 0 1 {name=l14 lab=vdd}
T {switch, l=0.13u: at 0.26u the fast band misses ss} 70 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=mid}
C {lab_pin.sym} 20 90 0 1 {name=l16 lab=b1}
C {lab_pin.sym} -20 60 0 0 {name=l17 lab=in}
C {lab_pin.sym} 20 60 0 1 {name=l18 lab=vss}
T {switch} 70 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNS1 l=0.52u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 20 210 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -20 180 0 0 {name=l21 lab=vn}
C {lab_pin.sym} 20 180 0 1 {name=l22 lab=vss}
T {starving, 4 units, 7/8 I_band from vn; long NMOS fingers set the cell's mismatch} 70 170 0 0 0.2 0.2 {}
T {stage 2} 580 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=MPS2 l=0.2u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -150 0 1 {name=l24 lab=a2}
C {lab_pin.sym} 580 -180 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 620 -180 0 1 {name=l26 lab=vdd}
T {starving, as stage 1} 670 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l27 lab=a2}
C {lab_pin.sym} 620 -30 0 1 {name=l28 lab=out}
C {lab_pin.sym} 580 -60 0 0 {name=l29 lab=mid}
C {lab_pin.sym} 620 -60 0 1 {name=l30 lab=vdd}
T {switch, 1.25 x stage 1 for the tap load} 670 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=out}
C {lab_pin.sym} 620 90 0 1 {name=l32 lab=b2}
C {lab_pin.sym} 580 60 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 620 60 0 1 {name=l34 lab=vss}
T {switch, 1.25 x stage 1} 670 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MNS2 l=0.52u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l35 lab=b2}
C {lab_pin.sym} 620 210 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 580 180 0 0 {name=l37 lab=vn}
C {lab_pin.sym} 620 180 0 1 {name=l38 lab=vss}
T {starving, as stage 1} 670 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 0 0 0 {name=Cwire_out value=1f m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1100 30 0 1 {name=l40 lab=vss}
T {next cell and tap inverter} 1130 -10 0 0 0.2 0.2 {}
