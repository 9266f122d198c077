v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=clk_logic}
C {opin.sym} -600 -510 0 0 {name=p4 lab=early}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vss}
T {pd.sch    Sense-amplifier bang-bang phase detector} -600 -680 0 0 0.4 0.4 {}
T {standard input stages} -440 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -340 0 0 {name=MPI1 l=0.8u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -310 0 1 {name=l1 lab=refb}
C {lab_pin.sym} -420 -340 0 0 {name=l2 lab=ref}
C {lab_pin.sym} -380 -370 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -340 0 1 {name=l4 lab=vdd}
T {2.4/0.8, sigma VT under 4 mV} -320 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -220 0 0 {name=MNI1 l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -250 0 1 {name=l5 lab=refb}
C {lab_pin.sym} -420 -220 0 0 {name=l6 lab=ref}
C {lab_pin.sym} -380 -190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 -220 0 1 {name=l8 lab=vss}
T {1.2/0.8, sigma VT under 4 mV} -320 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -40 0 0 {name=MPI2 l=0.8u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -10 0 1 {name=l9 lab=fbb}
C {lab_pin.sym} -420 -40 0 0 {name=l10 lab=fb}
C {lab_pin.sym} -380 -70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -380 -40 0 1 {name=l12 lab=vdd}
T {same as the ref stage} -320 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 80 0 0 {name=MNI2 l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 50 0 1 {name=l13 lab=fbb}
C {lab_pin.sym} -420 80 0 0 {name=l14 lab=fb}
C {lab_pin.sym} -380 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 80 0 1 {name=l16 lab=vss}
T {same as the ref stage} -320 70 0 0 0.2 0.2 {}
T {sense amplifier, evaluates while refb is low} 160 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=MPT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=cs}
C {lab_pin.sym} 380 -460 0 0 {name=l18 lab=refb}
C {lab_pin.sym} 420 -490 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -460 0 1 {name=l20 lab=vdd}
T {tail, 1.5 um, switched by refb} 480 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l21 lab=xr}
C {lab_pin.sym} 180 -320 0 0 {name=l22 lab=refb}
C {lab_pin.sym} 220 -350 0 1 {name=l23 lab=cs}
C {lab_pin.sym} 220 -320 0 1 {name=l24 lab=vdd}
T {input pair, 1 um} 280 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=MPF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l25 lab=xf}
C {lab_pin.sym} 580 -320 0 0 {name=l26 lab=fbb}
C {lab_pin.sym} 620 -350 0 1 {name=l27 lab=cs}
C {lab_pin.sym} 620 -320 0 1 {name=l28 lab=vdd}
T {input pair, 1 um} 680 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MPXR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l29 lab=outr}
C {lab_pin.sym} 180 -180 0 0 {name=l30 lab=outf}
C {lab_pin.sym} 220 -210 0 1 {name=l31 lab=xr}
C {lab_pin.sym} 220 -180 0 1 {name=l32 lab=vdd}
T {regeneration} 280 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=MPXF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l33 lab=outf}
C {lab_pin.sym} 580 -180 0 0 {name=l34 lab=outr}
C {lab_pin.sym} 620 -210 0 1 {name=l35 lab=xf}
C {lab_pin.sym} 620 -180 0 1 {name=l36 lab=vdd}
T {regeneration} 680 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=MNXR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l37 lab=outr}
C {lab_pin.sym} 180 -40 0 0 {name=l38 lab=outf}
C {lab_pin.sym} 220 -10 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 -40 0 1 {name=l40 lab=vss}
T {regeneration} 280 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=MNXF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l41 lab=outf}
C {lab_pin.sym} 580 -40 0 0 {name=l42 lab=outr}
C {lab_pin.sym} 620 -10 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 -40 0 1 {name=l44 lab=vss}
T {regeneration} 680 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNRR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l45 lab=outr}
C {lab_pin.sym} 180 100 0 0 {name=l46 lab=refb}
C {lab_pin.sym} 220 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l48 lab=vss}
T {output reset} 280 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNRF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l49 lab=outf}
C {lab_pin.sym} 580 100 0 0 {name=l50 lab=refb}
C {lab_pin.sym} 620 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l52 lab=vss}
T {output reset} 680 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MNEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=xr}
C {lab_pin.sym} 380 460 0 0 {name=l54 lab=refb}
C {lab_pin.sym} 420 490 0 1 {name=l55 lab=xf}
C {lab_pin.sym} 420 460 0 1 {name=l56 lab=vss}
T {equalizes xr and xf in reset} 480 450 0 0 0.2 0.2 {}
T {fbb dummies, match the tail and reset load on refb} 160 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l58 lab=fbb}
C {lab_pin.sym} 220 290 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 220 320 0 1 {name=l60 lab=vdd}
T {copy of MPT} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MND l=0.13u w=0.9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 580 320 0 0 {name=l62 lab=fbb}
C {lab_pin.sym} 620 350 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 320 0 1 {name=l64 lab=vss}
T {copy of MNRR, MNRF and MNEQ} 680 310 0 0 0.2 0.2 {}
T {SR latch, holds through the reset phase} 1000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -460 0 0 {name=MPS1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l65 lab=sq1}
C {lab_pin.sym} 1080 -460 0 0 {name=l66 lab=outr}
C {lab_pin.sym} 1120 -490 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 -460 0 1 {name=l68 lab=vdd}
T {input at vdd, same load both sides} 1180 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -340 0 0 {name=MPS2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1080 -340 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 1120 -370 0 1 {name=l71 lab=sq1}
C {lab_pin.sym} 1120 -340 0 1 {name=l72 lab=vdd}
T {NOR feedback} 1180 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -220 0 0 {name=MNS1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -250 0 1 {name=l73 lab=q}
C {lab_pin.sym} 1080 -220 0 0 {name=l74 lab=outr}
C {lab_pin.sym} 1120 -190 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1120 -220 0 1 {name=l76 lab=vss}
T {reset input} 1180 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=MNS2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 1 {name=l77 lab=q}
C {lab_pin.sym} 1280 -220 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1320 -190 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1320 -220 0 1 {name=l80 lab=vss}
T {NOR feedback} 1380 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -40 0 0 {name=MPS3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 1 {name=l81 lab=sq2}
C {lab_pin.sym} 1080 -40 0 0 {name=l82 lab=outf}
C {lab_pin.sym} 1120 -70 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1120 -40 0 1 {name=l84 lab=vdd}
T {input at vdd, same load both sides} 1180 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=MPS4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 1080 80 0 0 {name=l86 lab=q}
C {lab_pin.sym} 1120 50 0 1 {name=l87 lab=sq2}
C {lab_pin.sym} 1120 80 0 1 {name=l88 lab=vdd}
T {NOR feedback} 1180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNS3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 1080 200 0 0 {name=l90 lab=outf}
C {lab_pin.sym} 1120 230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l92 lab=vss}
T {set input} 1180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNS4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 1280 200 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1320 230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l96 lab=vss}
T {NOR feedback} 1380 190 0 0 0.2 0.2 {}
T {retiming flop on clk_logic} 1560 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l1001 lab=rclkb}
C {lab_pin.sym} 1580 -300 0 0 {name=l1002 lab=clk_logic}
C {lab_pin.sym} 1620 -330 0 1 {name=l1003 lab=vdd}
C {lab_pin.sym} 1620 -300 0 1 {name=l1004 lab=vdd}
T {local clkb} 1680 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -180 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 1 {name=l1005 lab=rclkb}
C {lab_pin.sym} 1580 -180 0 0 {name=l1006 lab=clk_logic}
C {lab_pin.sym} 1620 -150 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 1620 -180 0 1 {name=l1008 lab=vss}
T {local clkb} 1680 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -420 0 0 {name=MPC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -390 0 1 {name=l1009 lab=rm1}
C {lab_pin.sym} 1980 -420 0 0 {name=l1010 lab=q}
C {lab_pin.sym} 2020 -450 0 1 {name=l1011 lab=vdd}
C {lab_pin.sym} 2020 -420 0 1 {name=l1012 lab=vdd}
T {master data} 2080 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPC3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 1 {name=l1013 lab=rm}
C {lab_pin.sym} 1980 -300 0 0 {name=l1014 lab=clk_logic}
C {lab_pin.sym} 2020 -330 0 1 {name=l1015 lab=rm1}
C {lab_pin.sym} 2020 -300 0 1 {name=l1016 lab=vdd}
T {clocked, next to m} 2080 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -180 0 0 {name=MNC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 1 {name=l1017 lab=rm}
C {lab_pin.sym} 1980 -180 0 0 {name=l1018 lab=rclkb}
C {lab_pin.sym} 2020 -150 0 1 {name=l1019 lab=rm2}
C {lab_pin.sym} 2020 -180 0 1 {name=l1020 lab=vss}
T {clocked, next to m} 2080 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -60 0 0 {name=MNC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 1 {name=l1021 lab=rm2}
C {lab_pin.sym} 1980 -60 0 0 {name=l1022 lab=q}
C {lab_pin.sym} 2020 -30 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 2020 -60 0 1 {name=l1024 lab=vss}
T {master data} 2080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -420 0 0 {name=MPC4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -390 0 1 {name=l1025 lab=rs1}
C {lab_pin.sym} 2380 -420 0 0 {name=l1026 lab=rm}
C {lab_pin.sym} 2420 -450 0 1 {name=l1027 lab=vdd}
C {lab_pin.sym} 2420 -420 0 1 {name=l1028 lab=vdd}
T {slave data} 2480 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MPC5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l1029 lab=early}
C {lab_pin.sym} 2380 -300 0 0 {name=l1030 lab=rclkb}
C {lab_pin.sym} 2420 -330 0 1 {name=l1031 lab=rs1}
C {lab_pin.sym} 2420 -300 0 1 {name=l1032 lab=vdd}
T {clocked, next to the output} 2480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -180 0 0 {name=MNC4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 1 {name=l1033 lab=early}
C {lab_pin.sym} 2380 -180 0 0 {name=l1034 lab=clk_logic}
C {lab_pin.sym} 2420 -150 0 1 {name=l1035 lab=rs2}
C {lab_pin.sym} 2420 -180 0 1 {name=l1036 lab=vss}
T {clocked, next to the output} 2480 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -60 0 0 {name=MNC5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -90 0 1 {name=l1037 lab=rs2}
C {lab_pin.sym} 2380 -60 0 0 {name=l1038 lab=rm}
C {lab_pin.sym} 2420 -30 0 1 {name=l1039 lab=vss}
C {lab_pin.sym} 2420 -60 0 1 {name=l1040 lab=vss}
T {slave data} 2480 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 300 0 0 {name=Cwire_refb value=1f}
C {lab_pin.sym} -200 270 0 1 {name=l97 lab=refb}
C {lab_pin.sym} -200 330 0 1 {name=l98 lab=vss}
T {equal on refb and fbb} -180 290 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 300 0 0 {name=Cwire_fbb value=1f}
C {lab_pin.sym} -100 270 0 1 {name=l99 lab=fbb}
C {lab_pin.sym} -100 330 0 1 {name=l100 lab=vss}
T {as Cwire_refb: equal input loads} -10 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 400 0 0 {name=Cwire_q value=1f}
C {lab_pin.sym} 1500 370 0 1 {name=l101 lab=q}
C {lab_pin.sym} 1500 430 0 1 {name=l102 lab=vss}
T {latch to flop} 1520 390 0 0 0.2 0.2 {}
