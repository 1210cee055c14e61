v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -200 40 0 0 {name=p2 lab=A0B}
C {ipin.sym} -200 80 0 0 {name=p3 lab=A1}
C {ipin.sym} -200 120 0 0 {name=p4 lab=A1B}
C {ipin.sym} -200 160 0 0 {name=p5 lab=WE}
C {ipin.sym} -200 200 0 0 {name=p6 lab=CAL}
C {ipin.sym} -200 240 0 0 {name=p7 lab=WEN}
C {ipin.sym} -200 680 0 0 {name=p18 lab=SAE}
C {opin.sym} -200 280 0 0 {name=p8 lab=RSEL_N0}
C {opin.sym} -200 320 0 0 {name=p9 lab=RSEL_N1}
C {opin.sym} -200 360 0 0 {name=p10 lab=RSEL_N2}
C {opin.sym} -200 400 0 0 {name=p11 lab=RSEL_N3}
C {opin.sym} -200 440 0 0 {name=p12 lab=WSEL0}
C {opin.sym} -200 480 0 0 {name=p13 lab=WSEL1}
C {opin.sym} -200 520 0 0 {name=p14 lab=WSEL2}
C {opin.sym} -200 560 0 0 {name=p15 lab=WSEL3}
C {iopin.sym} -200 600 0 0 {name=p16 lab=VDD}
C {iopin.sym} -200 640 0 0 {name=p17 lab=VSS}
T {READ ENABLE} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CAL}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=read_p1}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=read}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {W 1.2u: 3-stack rise} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=WE}
C {lab_pin.sym} 20 90 2 0 {name=l6 lab=read_p2}
C {lab_pin.sym} 20 150 2 0 {name=l7 lab=read_p1}
C {lab_pin.sym} 20 120 2 0 {name=l8 lab=VDD}
T {W 1.2u: 3-stack rise} 150 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=CAL}
C {lab_pin.sym} 20 210 2 0 {name=l10 lab=read}
C {lab_pin.sym} 20 270 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 240 2 0 {name=l12 lab=VSS}
T {W 0.3u: 4 NAND3 inputs} 150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=WE}
C {lab_pin.sym} 20 330 2 0 {name=l14 lab=read}
C {lab_pin.sym} 20 390 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 2 0 {name=l16 lab=VSS}
T {W 0.3u: 4 NAND3 inputs} 150 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l17 lab=CAL}
C {lab_pin.sym} 20 450 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 510 2 0 {name=l19 lab=cal_b}
C {lab_pin.sym} 20 480 2 0 {name=l20 lab=VDD}
T {W 0.3u: no force outside calibration} 150 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=CAL}
C {lab_pin.sym} 20 570 2 0 {name=l22 lab=cal_b}
C {lab_pin.sym} 20 630 2 0 {name=l23 lab=cal_b_n1}
C {lab_pin.sym} 20 600 2 0 {name=l24 lab=VSS}
T {W 0.3u: 2-stack, forces column 0 while SAE is low} 150 590 0 0 0.2 0.2 {}
T {READ SELECT 0} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l25 lab=read}
C {lab_pin.sym} 540 -30 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} 540 30 2 0 {name=l27 lab=read_hit0}
C {lab_pin.sym} 540 0 2 0 {name=l28 lab=VDD}
T {W 0.4u: idle edge} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l29 lab=A0B}
C {lab_pin.sym} 540 90 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} 540 150 2 0 {name=l31 lab=read_hit0}
C {lab_pin.sym} 540 120 2 0 {name=l32 lab=VDD}
T {W 0.4u: idle edge} 670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 240 0 0 {name=l33 lab=A1B}
C {lab_pin.sym} 540 210 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 540 270 2 0 {name=l35 lab=read_hit0}
C {lab_pin.sym} 540 240 2 0 {name=l36 lab=VDD}
T {W 0.4u: idle edge} 670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=l37 lab=read}
C {lab_pin.sym} 540 330 2 0 {name=l38 lab=read_hit0}
C {lab_pin.sym} 540 390 2 0 {name=l39 lab=read_hit0_n1}
C {lab_pin.sym} 540 360 2 0 {name=l40 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 670 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 480 0 0 {name=l41 lab=A0B}
C {lab_pin.sym} 540 450 2 0 {name=l42 lab=read_hit0_n1}
C {lab_pin.sym} 540 510 2 0 {name=l43 lab=read_hit0_n2}
C {lab_pin.sym} 540 480 2 0 {name=l44 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 670 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l45 lab=A1B}
C {lab_pin.sym} 540 570 2 0 {name=l46 lab=read_hit0_n2}
C {lab_pin.sym} 540 630 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 540 600 2 0 {name=l48 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 720 0 0 {name=l49 lab=cal_b}
C {lab_pin.sym} 540 690 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 540 750 2 0 {name=l51 lab=read_force0}
C {lab_pin.sym} 540 720 2 0 {name=l52 lab=VDD}
T {W 0.6u: drives final stage} 670 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 840 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 840 0 0 {name=l53 lab=read_hit0}
C {lab_pin.sym} 540 810 2 0 {name=l54 lab=VDD}
C {lab_pin.sym} 540 870 2 0 {name=l55 lab=read_force0}
C {lab_pin.sym} 540 840 2 0 {name=l56 lab=VDD}
T {W 0.6u: drives final stage} 670 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 960 0 0 {name=l57 lab=cal_b}
C {lab_pin.sym} 540 930 2 0 {name=l58 lab=read_force0}
C {lab_pin.sym} 540 990 2 0 {name=l59 lab=read_force0_n1}
C {lab_pin.sym} 540 960 2 0 {name=l60 lab=VSS}
T {W 0.6u: 2-stack, CAL forces column 0} 670 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1080 0 0 {name=l61 lab=read_hit0}
C {lab_pin.sym} 540 1050 2 0 {name=l62 lab=read_force0_n1}
C {lab_pin.sym} 540 1110 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 540 1080 2 0 {name=l64 lab=VSS}
T {W 0.6u: 2-stack, CAL forces column 0} 670 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=M17 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l65 lab=read_force0}
C {lab_pin.sym} 540 1170 2 0 {name=l66 lab=VDD}
C {lab_pin.sym} 540 1230 2 0 {name=l67 lab=RSEL_N0}
C {lab_pin.sym} 540 1200 2 0 {name=l68 lab=VDD}
T {W 1.6u: deselects the mux column} 670 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1320 0 0 {name=l69 lab=read_force0}
C {lab_pin.sym} 540 1290 2 0 {name=l70 lab=RSEL_N0}
C {lab_pin.sym} 540 1350 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 540 1320 2 0 {name=l72 lab=VSS}
T {W 1u: 8 PMOS pass gates and 60 um wire} 670 1310 0 0 0.2 0.2 {}
C {capa.sym} 960 0 0 0 {name=C1 m=1 value=12f}
C {lab_pin.sym} 960 -30 2 0 {name=l73 lab=RSEL_N0}
C {lab_pin.sym} 960 30 2 0 {name=l74 lab=VSS}
T {wire 60 um across the four groups at 0.2 fF/um} 1050 -10 0 0 0.2 0.2 {}
T {READ SELECT 1} 1440 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 0 0 0 {name=l75 lab=read}
C {lab_pin.sym} 1500 -30 2 0 {name=l76 lab=VDD}
C {lab_pin.sym} 1500 30 2 0 {name=l77 lab=read_hit1}
C {lab_pin.sym} 1500 0 2 0 {name=l78 lab=VDD}
T {W 0.4u: idle edge} 1630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 120 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 120 0 0 {name=l79 lab=A0}
C {lab_pin.sym} 1500 90 2 0 {name=l80 lab=VDD}
C {lab_pin.sym} 1500 150 2 0 {name=l81 lab=read_hit1}
C {lab_pin.sym} 1500 120 2 0 {name=l82 lab=VDD}
T {W 0.4u: idle edge} 1630 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 240 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 240 0 0 {name=l83 lab=A1B}
C {lab_pin.sym} 1500 210 2 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1500 270 2 0 {name=l85 lab=read_hit1}
C {lab_pin.sym} 1500 240 2 0 {name=l86 lab=VDD}
T {W 0.4u: idle edge} 1630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 360 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 360 0 0 {name=l87 lab=read}
C {lab_pin.sym} 1500 330 2 0 {name=l88 lab=read_hit1}
C {lab_pin.sym} 1500 390 2 0 {name=l89 lab=read_hit1_n1}
C {lab_pin.sym} 1500 360 2 0 {name=l90 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 1630 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 480 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 480 0 0 {name=l91 lab=A0}
C {lab_pin.sym} 1500 450 2 0 {name=l92 lab=read_hit1_n1}
C {lab_pin.sym} 1500 510 2 0 {name=l93 lab=read_hit1_n2}
C {lab_pin.sym} 1500 480 2 0 {name=l94 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 1630 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 600 0 0 {name=l95 lab=A1B}
C {lab_pin.sym} 1500 570 2 0 {name=l96 lab=read_hit1_n2}
C {lab_pin.sym} 1500 630 2 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1500 600 2 0 {name=l98 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 1630 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 720 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 720 0 0 {name=l99 lab=read_hit1}
C {lab_pin.sym} 1500 690 2 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1500 750 2 0 {name=l101 lab=read_hit1_b}
C {lab_pin.sym} 1500 720 2 0 {name=l102 lab=VDD}
T {W 0.6u: 2x n for mobility} 1630 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 840 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 840 0 0 {name=l103 lab=read_hit1}
C {lab_pin.sym} 1500 810 2 0 {name=l104 lab=read_hit1_b}
C {lab_pin.sym} 1500 870 2 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1500 840 2 0 {name=l106 lab=VSS}
T {W 0.3u: drives final stage} 1630 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 960 0 0 {name=M27 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 960 0 0 {name=l107 lab=read_hit1_b}
C {lab_pin.sym} 1500 930 2 0 {name=l108 lab=VDD}
C {lab_pin.sym} 1500 990 2 0 {name=l109 lab=RSEL_N1}
C {lab_pin.sym} 1500 960 2 0 {name=l110 lab=VDD}
T {W 1.6u: deselects the mux column} 1630 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1080 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1080 0 0 {name=l111 lab=read_hit1_b}
C {lab_pin.sym} 1500 1050 2 0 {name=l112 lab=RSEL_N1}
C {lab_pin.sym} 1500 1110 2 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1500 1080 2 0 {name=l114 lab=VSS}
T {W 1u: 8 PMOS pass gates and 60 um wire} 1630 1070 0 0 0.2 0.2 {}
C {capa.sym} 1480 1200 0 0 {name=C2 m=1 value=12f}
C {lab_pin.sym} 1480 1170 2 0 {name=l115 lab=RSEL_N1}
C {lab_pin.sym} 1480 1230 2 0 {name=l116 lab=VSS}
T {wire 60 um across the four groups at 0.2 fF/um} 1570 1190 0 0 0.2 0.2 {}
T {READ SELECT 2} 1960 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l117 lab=read}
C {lab_pin.sym} 2020 -30 2 0 {name=l118 lab=VDD}
C {lab_pin.sym} 2020 30 2 0 {name=l119 lab=read_hit2}
C {lab_pin.sym} 2020 0 2 0 {name=l120 lab=VDD}
T {W 0.4u: idle edge} 2150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 120 0 0 {name=l121 lab=A0B}
C {lab_pin.sym} 2020 90 2 0 {name=l122 lab=VDD}
C {lab_pin.sym} 2020 150 2 0 {name=l123 lab=read_hit2}
C {lab_pin.sym} 2020 120 2 0 {name=l124 lab=VDD}
T {W 0.4u: idle edge} 2150 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=M31 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 240 0 0 {name=l125 lab=A1}
C {lab_pin.sym} 2020 210 2 0 {name=l126 lab=VDD}
C {lab_pin.sym} 2020 270 2 0 {name=l127 lab=read_hit2}
C {lab_pin.sym} 2020 240 2 0 {name=l128 lab=VDD}
T {W 0.4u: idle edge} 2150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 360 0 0 {name=l129 lab=read}
C {lab_pin.sym} 2020 330 2 0 {name=l130 lab=read_hit2}
C {lab_pin.sym} 2020 390 2 0 {name=l131 lab=read_hit2_n1}
C {lab_pin.sym} 2020 360 2 0 {name=l132 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 2150 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 480 0 0 {name=l133 lab=A0B}
C {lab_pin.sym} 2020 450 2 0 {name=l134 lab=read_hit2_n1}
C {lab_pin.sym} 2020 510 2 0 {name=l135 lab=read_hit2_n2}
C {lab_pin.sym} 2020 480 2 0 {name=l136 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 2150 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l137 lab=A1}
C {lab_pin.sym} 2020 570 2 0 {name=l138 lab=read_hit2_n2}
C {lab_pin.sym} 2020 630 2 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2020 600 2 0 {name=l140 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 2150 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 720 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 720 0 0 {name=l141 lab=read_hit2}
C {lab_pin.sym} 2020 690 2 0 {name=l142 lab=VDD}
C {lab_pin.sym} 2020 750 2 0 {name=l143 lab=read_hit2_b}
C {lab_pin.sym} 2020 720 2 0 {name=l144 lab=VDD}
T {W 0.6u: 2x n for mobility} 2150 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 840 0 0 {name=l145 lab=read_hit2}
C {lab_pin.sym} 2020 810 2 0 {name=l146 lab=read_hit2_b}
C {lab_pin.sym} 2020 870 2 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2020 840 2 0 {name=l148 lab=VSS}
T {W 0.3u: drives final stage} 2150 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=M37 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 960 0 0 {name=l149 lab=read_hit2_b}
C {lab_pin.sym} 2020 930 2 0 {name=l150 lab=VDD}
C {lab_pin.sym} 2020 990 2 0 {name=l151 lab=RSEL_N2}
C {lab_pin.sym} 2020 960 2 0 {name=l152 lab=VDD}
T {W 1.6u: deselects the mux column} 2150 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1080 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1080 0 0 {name=l153 lab=read_hit2_b}
C {lab_pin.sym} 2020 1050 2 0 {name=l154 lab=RSEL_N2}
C {lab_pin.sym} 2020 1110 2 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2020 1080 2 0 {name=l156 lab=VSS}
T {W 1u: 8 PMOS pass gates and 60 um wire} 2150 1070 0 0 0.2 0.2 {}
C {capa.sym} 2000 1200 0 0 {name=C3 m=1 value=12f}
C {lab_pin.sym} 2000 1170 2 0 {name=l157 lab=RSEL_N2}
C {lab_pin.sym} 2000 1230 2 0 {name=l158 lab=VSS}
T {wire 60 um across the four groups at 0.2 fF/um} 2090 1190 0 0 0.2 0.2 {}
T {READ SELECT 3} 2480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M39 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 0 0 0 {name=l159 lab=read}
C {lab_pin.sym} 2540 -30 2 0 {name=l160 lab=VDD}
C {lab_pin.sym} 2540 30 2 0 {name=l161 lab=read_hit3}
C {lab_pin.sym} 2540 0 2 0 {name=l162 lab=VDD}
T {W 0.4u: idle edge} 2670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 120 0 0 {name=M40 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 120 0 0 {name=l163 lab=A0}
C {lab_pin.sym} 2540 90 2 0 {name=l164 lab=VDD}
C {lab_pin.sym} 2540 150 2 0 {name=l165 lab=read_hit3}
C {lab_pin.sym} 2540 120 2 0 {name=l166 lab=VDD}
T {W 0.4u: idle edge} 2670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 240 0 0 {name=M41 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 240 0 0 {name=l167 lab=A1}
C {lab_pin.sym} 2540 210 2 0 {name=l168 lab=VDD}
C {lab_pin.sym} 2540 270 2 0 {name=l169 lab=read_hit3}
C {lab_pin.sym} 2540 240 2 0 {name=l170 lab=VDD}
T {W 0.4u: idle edge} 2670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 360 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 360 0 0 {name=l171 lab=read}
C {lab_pin.sym} 2540 330 2 0 {name=l172 lab=read_hit3}
C {lab_pin.sym} 2540 390 2 0 {name=l173 lab=read_hit3_n1}
C {lab_pin.sym} 2540 360 2 0 {name=l174 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 2670 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 480 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 480 0 0 {name=l175 lab=A0}
C {lab_pin.sym} 2540 450 2 0 {name=l176 lab=read_hit3_n1}
C {lab_pin.sym} 2540 510 2 0 {name=l177 lab=read_hit3_n2}
C {lab_pin.sym} 2540 480 2 0 {name=l178 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 2670 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 600 0 0 {name=l179 lab=A1}
C {lab_pin.sym} 2540 570 2 0 {name=l180 lab=read_hit3_n2}
C {lab_pin.sym} 2540 630 2 0 {name=l181 lab=VSS}
C {lab_pin.sym} 2540 600 2 0 {name=l182 lab=VSS}
T {W 0.6u: 3-stack, set up before CLK} 2670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 720 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 720 0 0 {name=l183 lab=read_hit3}
C {lab_pin.sym} 2540 690 2 0 {name=l184 lab=VDD}
C {lab_pin.sym} 2540 750 2 0 {name=l185 lab=read_hit3_b}
C {lab_pin.sym} 2540 720 2 0 {name=l186 lab=VDD}
T {W 0.6u: 2x n for mobility} 2670 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 840 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 840 0 0 {name=l187 lab=read_hit3}
C {lab_pin.sym} 2540 810 2 0 {name=l188 lab=read_hit3_b}
C {lab_pin.sym} 2540 870 2 0 {name=l189 lab=VSS}
C {lab_pin.sym} 2540 840 2 0 {name=l190 lab=VSS}
T {W 0.3u: drives final stage} 2670 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 960 0 0 {name=M47 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 960 0 0 {name=l191 lab=read_hit3_b}
C {lab_pin.sym} 2540 930 2 0 {name=l192 lab=VDD}
C {lab_pin.sym} 2540 990 2 0 {name=l193 lab=RSEL_N3}
C {lab_pin.sym} 2540 960 2 0 {name=l194 lab=VDD}
T {W 1.6u: deselects the mux column} 2670 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1080 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1080 0 0 {name=l195 lab=read_hit3_b}
C {lab_pin.sym} 2540 1050 2 0 {name=l196 lab=RSEL_N3}
C {lab_pin.sym} 2540 1110 2 0 {name=l197 lab=VSS}
C {lab_pin.sym} 2540 1080 2 0 {name=l198 lab=VSS}
T {W 1u: 8 PMOS pass gates and 60 um wire} 2670 1070 0 0 0.2 0.2 {}
C {capa.sym} 2520 1200 0 0 {name=C4 m=1 value=12f}
C {lab_pin.sym} 2520 1170 2 0 {name=l199 lab=RSEL_N3}
C {lab_pin.sym} 2520 1230 2 0 {name=l200 lab=VSS}
T {wire 60 um across the four groups at 0.2 fF/um} 2610 1190 0 0 0.2 0.2 {}
T {WRITE SELECT 0} 3000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 0 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 0 0 0 {name=l201 lab=WEN}
C {lab_pin.sym} 3060 -30 2 0 {name=l202 lab=VDD}
C {lab_pin.sym} 3060 30 2 0 {name=l203 lab=write_hit0}
C {lab_pin.sym} 3060 0 2 0 {name=l204 lab=VDD}
T {W 0.6u: ends the write select} 3190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 120 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 120 0 0 {name=l205 lab=A0B}
C {lab_pin.sym} 3060 90 2 0 {name=l206 lab=VDD}
C {lab_pin.sym} 3060 150 2 0 {name=l207 lab=write_hit0}
C {lab_pin.sym} 3060 120 2 0 {name=l208 lab=VDD}
T {W 0.6u: ends the write select} 3190 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 240 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 240 0 0 {name=l209 lab=A1B}
C {lab_pin.sym} 3060 210 2 0 {name=l210 lab=VDD}
C {lab_pin.sym} 3060 270 2 0 {name=l211 lab=write_hit0}
C {lab_pin.sym} 3060 240 2 0 {name=l212 lab=VDD}
T {W 0.6u: ends the write select} 3190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 360 0 0 {name=M52 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 360 0 0 {name=l213 lab=WEN}
C {lab_pin.sym} 3060 330 2 0 {name=l214 lab=write_hit0}
C {lab_pin.sym} 3060 390 2 0 {name=l215 lab=write_hit0_n1}
C {lab_pin.sym} 3060 360 2 0 {name=l216 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 3190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 480 0 0 {name=M53 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 480 0 0 {name=l217 lab=A0B}
C {lab_pin.sym} 3060 450 2 0 {name=l218 lab=write_hit0_n1}
C {lab_pin.sym} 3060 510 2 0 {name=l219 lab=write_hit0_n2}
C {lab_pin.sym} 3060 480 2 0 {name=l220 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 3190 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 600 0 0 {name=M54 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 600 0 0 {name=l221 lab=A1B}
C {lab_pin.sym} 3060 570 2 0 {name=l222 lab=write_hit0_n2}
C {lab_pin.sym} 3060 630 2 0 {name=l223 lab=VSS}
C {lab_pin.sym} 3060 600 2 0 {name=l224 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 3190 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 720 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 720 0 0 {name=l225 lab=write_hit0}
C {lab_pin.sym} 3060 690 2 0 {name=l226 lab=VDD}
C {lab_pin.sym} 3060 750 2 0 {name=l227 lab=WSEL0}
C {lab_pin.sym} 3060 720 2 0 {name=l228 lab=VDD}
T {W 2u: 8 NMOS write pass gates and 60 um wire} 3190 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 840 0 0 {name=M56 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 840 0 0 {name=l229 lab=write_hit0}
C {lab_pin.sym} 3060 810 2 0 {name=l230 lab=WSEL0}
C {lab_pin.sym} 3060 870 2 0 {name=l231 lab=VSS}
C {lab_pin.sym} 3060 840 2 0 {name=l232 lab=VSS}
T {W 0.8u: ends the write select} 3190 830 0 0 0.2 0.2 {}
C {capa.sym} 3040 960 0 0 {name=C5 m=1 value=12f}
C {lab_pin.sym} 3040 930 2 0 {name=l233 lab=WSEL0}
C {lab_pin.sym} 3040 990 2 0 {name=l234 lab=VSS}
T {wire 60 um across the four groups at 0.2 fF/um} 3130 950 0 0 0.2 0.2 {}
T {WRITE SELECT 1} 3520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 0 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 0 0 0 {name=l235 lab=WEN}
C {lab_pin.sym} 3580 -30 2 0 {name=l236 lab=VDD}
C {lab_pin.sym} 3580 30 2 0 {name=l237 lab=write_hit1}
C {lab_pin.sym} 3580 0 2 0 {name=l238 lab=VDD}
T {W 0.6u: ends the write select} 3710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 120 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 120 0 0 {name=l239 lab=A0}
C {lab_pin.sym} 3580 90 2 0 {name=l240 lab=VDD}
C {lab_pin.sym} 3580 150 2 0 {name=l241 lab=write_hit1}
C {lab_pin.sym} 3580 120 2 0 {name=l242 lab=VDD}
T {W 0.6u: ends the write select} 3710 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 240 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 240 0 0 {name=l243 lab=A1B}
C {lab_pin.sym} 3580 210 2 0 {name=l244 lab=VDD}
C {lab_pin.sym} 3580 270 2 0 {name=l245 lab=write_hit1}
C {lab_pin.sym} 3580 240 2 0 {name=l246 lab=VDD}
T {W 0.6u: ends the write select} 3710 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 360 0 0 {name=M60 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 360 0 0 {name=l247 lab=WEN}
C {lab_pin.sym} 3580 330 2 0 {name=l248 lab=write_hit1}
C {lab_pin.sym} 3580 390 2 0 {name=l249 lab=write_hit1_n1}
C {lab_pin.sym} 3580 360 2 0 {name=l250 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 3710 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 480 0 0 {name=M61 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 480 0 0 {name=l251 lab=A0}
C {lab_pin.sym} 3580 450 2 0 {name=l252 lab=write_hit1_n1}
C {lab_pin.sym} 3580 510 2 0 {name=l253 lab=write_hit1_n2}
C {lab_pin.sym} 3580 480 2 0 {name=l254 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 3710 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 600 0 0 {name=M62 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 600 0 0 {name=l255 lab=A1B}
C {lab_pin.sym} 3580 570 2 0 {name=l256 lab=write_hit1_n2}
C {lab_pin.sym} 3580 630 2 0 {name=l257 lab=VSS}
C {lab_pin.sym} 3580 600 2 0 {name=l258 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 3710 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 720 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 720 0 0 {name=l259 lab=write_hit1}
C {lab_pin.sym} 3580 690 2 0 {name=l260 lab=VDD}
C {lab_pin.sym} 3580 750 2 0 {name=l261 lab=WSEL1}
C {lab_pin.sym} 3580 720 2 0 {name=l262 lab=VDD}
T {W 2u: 8 NMOS write pass gates and 60 um wire} 3710 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 840 0 0 {name=M64 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 840 0 0 {name=l263 lab=write_hit1}
C {lab_pin.sym} 3580 810 2 0 {name=l264 lab=WSEL1}
C {lab_pin.sym} 3580 870 2 0 {name=l265 lab=VSS}
C {lab_pin.sym} 3580 840 2 0 {name=l266 lab=VSS}
T {W 0.8u: ends the write select} 3710 830 0 0 0.2 0.2 {}
C {capa.sym} 3560 960 0 0 {name=C6 m=1 value=12f}
C {lab_pin.sym} 3560 930 2 0 {name=l267 lab=WSEL1}
C {lab_pin.sym} 3560 990 2 0 {name=l268 lab=VSS}
T {wire 60 um across the four groups at 0.2 fF/um} 3650 950 0 0 0.2 0.2 {}
T {WRITE SELECT 2} 4040 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 0 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 0 0 0 {name=l269 lab=WEN}
C {lab_pin.sym} 4100 -30 2 0 {name=l270 lab=VDD}
C {lab_pin.sym} 4100 30 2 0 {name=l271 lab=write_hit2}
C {lab_pin.sym} 4100 0 2 0 {name=l272 lab=VDD}
T {W 0.6u: ends the write select} 4230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 120 0 0 {name=M66 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 120 0 0 {name=l273 lab=A0B}
C {lab_pin.sym} 4100 90 2 0 {name=l274 lab=VDD}
C {lab_pin.sym} 4100 150 2 0 {name=l275 lab=write_hit2}
C {lab_pin.sym} 4100 120 2 0 {name=l276 lab=VDD}
T {W 0.6u: ends the write select} 4230 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 240 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 240 0 0 {name=l277 lab=A1}
C {lab_pin.sym} 4100 210 2 0 {name=l278 lab=VDD}
C {lab_pin.sym} 4100 270 2 0 {name=l279 lab=write_hit2}
C {lab_pin.sym} 4100 240 2 0 {name=l280 lab=VDD}
T {W 0.6u: ends the write select} 4230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 360 0 0 {name=M68 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 360 0 0 {name=l281 lab=WEN}
C {lab_pin.sym} 4100 330 2 0 {name=l282 lab=write_hit2}
C {lab_pin.sym} 4100 390 2 0 {name=l283 lab=write_hit2_n1}
C {lab_pin.sym} 4100 360 2 0 {name=l284 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 4230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 480 0 0 {name=M69 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 480 0 0 {name=l285 lab=A0B}
C {lab_pin.sym} 4100 450 2 0 {name=l286 lab=write_hit2_n1}
C {lab_pin.sym} 4100 510 2 0 {name=l287 lab=write_hit2_n2}
C {lab_pin.sym} 4100 480 2 0 {name=l288 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 4230 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 600 0 0 {name=M70 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 600 0 0 {name=l289 lab=A1}
C {lab_pin.sym} 4100 570 2 0 {name=l290 lab=write_hit2_n2}
C {lab_pin.sym} 4100 630 2 0 {name=l291 lab=VSS}
C {lab_pin.sym} 4100 600 2 0 {name=l292 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 4230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 720 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 720 0 0 {name=l293 lab=write_hit2}
C {lab_pin.sym} 4100 690 2 0 {name=l294 lab=VDD}
C {lab_pin.sym} 4100 750 2 0 {name=l295 lab=WSEL2}
C {lab_pin.sym} 4100 720 2 0 {name=l296 lab=VDD}
T {W 2u: 8 NMOS write pass gates and 60 um wire} 4230 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 840 0 0 {name=M72 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 840 0 0 {name=l297 lab=write_hit2}
C {lab_pin.sym} 4100 810 2 0 {name=l298 lab=WSEL2}
C {lab_pin.sym} 4100 870 2 0 {name=l299 lab=VSS}
C {lab_pin.sym} 4100 840 2 0 {name=l300 lab=VSS}
T {W 0.8u: ends the write select} 4230 830 0 0 0.2 0.2 {}
C {capa.sym} 4080 960 0 0 {name=C7 m=1 value=12f}
C {lab_pin.sym} 4080 930 2 0 {name=l301 lab=WSEL2}
C {lab_pin.sym} 4080 990 2 0 {name=l302 lab=VSS}
T {wire 60 um across the four groups at 0.2 fF/um} 4170 950 0 0 0.2 0.2 {}
T {WRITE SELECT 3} 4560 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=M73 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 0 0 0 {name=l303 lab=WEN}
C {lab_pin.sym} 4620 -30 2 0 {name=l304 lab=VDD}
C {lab_pin.sym} 4620 30 2 0 {name=l305 lab=write_hit3}
C {lab_pin.sym} 4620 0 2 0 {name=l306 lab=VDD}
T {W 0.6u: ends the write select} 4750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 120 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 120 0 0 {name=l307 lab=A0}
C {lab_pin.sym} 4620 90 2 0 {name=l308 lab=VDD}
C {lab_pin.sym} 4620 150 2 0 {name=l309 lab=write_hit3}
C {lab_pin.sym} 4620 120 2 0 {name=l310 lab=VDD}
T {W 0.6u: ends the write select} 4750 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 240 0 0 {name=M75 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 240 0 0 {name=l311 lab=A1}
C {lab_pin.sym} 4620 210 2 0 {name=l312 lab=VDD}
C {lab_pin.sym} 4620 270 2 0 {name=l313 lab=write_hit3}
C {lab_pin.sym} 4620 240 2 0 {name=l314 lab=VDD}
T {W 0.6u: ends the write select} 4750 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 360 0 0 {name=M76 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 360 0 0 {name=l315 lab=WEN}
C {lab_pin.sym} 4620 330 2 0 {name=l316 lab=write_hit3}
C {lab_pin.sym} 4620 390 2 0 {name=l317 lab=write_hit3_n1}
C {lab_pin.sym} 4620 360 2 0 {name=l318 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 4750 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 480 0 0 {name=M77 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 480 0 0 {name=l319 lab=A0}
C {lab_pin.sym} 4620 450 2 0 {name=l320 lab=write_hit3_n1}
C {lab_pin.sym} 4620 510 2 0 {name=l321 lab=write_hit3_n2}
C {lab_pin.sym} 4620 480 2 0 {name=l322 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 4750 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 600 0 0 {name=M78 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 600 0 0 {name=l323 lab=A1}
C {lab_pin.sym} 4620 570 2 0 {name=l324 lab=write_hit3_n2}
C {lab_pin.sym} 4620 630 2 0 {name=l325 lab=VSS}
C {lab_pin.sym} 4620 600 2 0 {name=l326 lab=VSS}
T {W 0.8u: 3-stack, WEN next to output} 4750 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 720 0 0 {name=M79 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 720 0 0 {name=l327 lab=write_hit3}
C {lab_pin.sym} 4620 690 2 0 {name=l328 lab=VDD}
C {lab_pin.sym} 4620 750 2 0 {name=l329 lab=WSEL3}
C {lab_pin.sym} 4620 720 2 0 {name=l330 lab=VDD}
T {W 2u: 8 NMOS write pass gates and 60 um wire} 4750 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 840 0 0 {name=M80 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 840 0 0 {name=l331 lab=write_hit3}
C {lab_pin.sym} 4620 810 2 0 {name=l332 lab=WSEL3}
C {lab_pin.sym} 4620 870 2 0 {name=l333 lab=VSS}
C {lab_pin.sym} 4620 840 2 0 {name=l334 lab=VSS}
T {W 0.8u: ends the write select} 4750 830 0 0 0.2 0.2 {}
C {capa.sym} 4600 960 0 0 {name=C8 m=1 value=12f}
C {lab_pin.sym} 4600 930 2 0 {name=l335 lab=WSEL3}
C {lab_pin.sym} 4600 990 2 0 {name=l336 lab=VSS}
T {wire 60 um across the four groups at 0.2 fF/um} 4690 950 0 0 0.2 0.2 {}
T {SAE ENDS THE READ SELECT} -40 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=M81 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l401 lab=SAE}
C {lab_pin.sym} 20 730 2 0 {name=l402 lab=VDD}
C {lab_pin.sym} 20 790 2 0 {name=l403 lab=read_p2}
C {lab_pin.sym} 20 760 2 0 {name=l404 lab=VDD}
T {W 1.2u: 3-stack rise} 150 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M82 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l405 lab=SAE}
C {lab_pin.sym} 20 850 2 0 {name=l406 lab=read}
C {lab_pin.sym} 20 910 2 0 {name=l407 lab=VSS}
C {lab_pin.sym} 20 880 2 0 {name=l408 lab=VSS}
T {W 0.3u: closes the read pass gates at SAE, so the latch kick stays off the bitlines} 150 870 0 0 0.2 0.2 {}
T {SAE ENDS THE CALIBRATION SELECT} -40 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M83 l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l409 lab=sae_b}
C {lab_pin.sym} 20 1090 2 0 {name=l410 lab=VDD}
C {lab_pin.sym} 20 1150 2 0 {name=l411 lab=cal_b}
C {lab_pin.sym} 20 1120 2 0 {name=l412 lab=VDD}
T {W 0.3u L 0.15u: releases column 0 at SAE, timed to a read's release} 150 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1240 0 0 {name=l413 lab=sae_b}
C {lab_pin.sym} 20 1210 2 0 {name=l414 lab=cal_b_n1}
C {lab_pin.sym} 20 1270 2 0 {name=l415 lab=VSS}
C {lab_pin.sym} 20 1240 2 0 {name=l416 lab=VSS}
T {W 0.3u: 2-stack, forces column 0 while SAE is low} 150 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1360 0 0 {name=l417 lab=SAE}
C {lab_pin.sym} 20 1330 2 0 {name=l418 lab=VDD}
C {lab_pin.sym} 20 1390 2 0 {name=l419 lab=sae_b}
C {lab_pin.sym} 20 1360 2 0 {name=l420 lab=VDD}
T {W 0.3u: idle edge} 150 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=M86 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1480 0 0 {name=l421 lab=SAE}
C {lab_pin.sym} 20 1450 2 0 {name=l422 lab=sae_b}
C {lab_pin.sym} 20 1510 2 0 {name=l423 lab=VSS}
C {lab_pin.sym} 20 1480 2 0 {name=l424 lab=VSS}
T {W 0.15u L 0.8u: slow, so that the release trails SAE as in a read} 150 1470 0 0 0.2 0.2 {}
