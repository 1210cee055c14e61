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
C {opin.sym} -200 160 0 0 {name=p5 lab=P_N0}
C {opin.sym} -200 200 0 0 {name=p6 lab=P_N1}
C {opin.sym} -200 240 0 0 {name=p7 lab=P_N2}
C {opin.sym} -200 280 0 0 {name=p8 lab=P_N3}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 360 0 0 {name=p10 lab=VSS}
T {NAND2 FOR P_N0} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A0B}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=P_N0}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {W 0.6u: idle edge, set up before CLK} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=A1B}
C {lab_pin.sym} 20 90 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 150 2 0 {name=l7 lab=P_N0}
C {lab_pin.sym} 20 120 2 0 {name=l8 lab=VDD}
T {W 0.6u: idle edge, set up before CLK} 150 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=A0B}
C {lab_pin.sym} 20 210 2 0 {name=l10 lab=P_N0}
C {lab_pin.sym} 20 270 2 0 {name=l11 lab=p_n0_n1}
C {lab_pin.sym} 20 240 2 0 {name=l12 lab=VSS}
T {W 0.6u: 2-stack, 4 NOR3 inputs and wire} 150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=A1B}
C {lab_pin.sym} 20 330 2 0 {name=l14 lab=p_n0_n1}
C {lab_pin.sym} 20 390 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 2 0 {name=l16 lab=VSS}
T {W 0.6u: 2-stack, 4 NOR3 inputs and wire} 150 350 0 0 0.2 0.2 {}
C {capa.sym} 0 480 0 0 {name=C1 m=1 value=8f}
C {lab_pin.sym} 0 450 2 0 {name=l17 lab=P_N0}
C {lab_pin.sym} 0 510 2 0 {name=l18 lab=VSS}
T {wire 40 um along 16 rows at 0.2 fF/um} 90 470 0 0 0.2 0.2 {}
T {NAND2 FOR P_N1} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l19 lab=A0}
C {lab_pin.sym} 540 -30 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 540 30 2 0 {name=l21 lab=P_N1}
C {lab_pin.sym} 540 0 2 0 {name=l22 lab=VDD}
T {W 0.6u: idle edge, set up before CLK} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l23 lab=A1B}
C {lab_pin.sym} 540 90 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 540 150 2 0 {name=l25 lab=P_N1}
C {lab_pin.sym} 540 120 2 0 {name=l26 lab=VDD}
T {W 0.6u: idle edge, set up before CLK} 670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 240 0 0 {name=l27 lab=A0}
C {lab_pin.sym} 540 210 2 0 {name=l28 lab=P_N1}
C {lab_pin.sym} 540 270 2 0 {name=l29 lab=p_n1_n1}
C {lab_pin.sym} 540 240 2 0 {name=l30 lab=VSS}
T {W 0.6u: 2-stack, 4 NOR3 inputs and wire} 670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=l31 lab=A1B}
C {lab_pin.sym} 540 330 2 0 {name=l32 lab=p_n1_n1}
C {lab_pin.sym} 540 390 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 540 360 2 0 {name=l34 lab=VSS}
T {W 0.6u: 2-stack, 4 NOR3 inputs and wire} 670 350 0 0 0.2 0.2 {}
C {capa.sym} 520 480 0 0 {name=C2 m=1 value=8f}
C {lab_pin.sym} 520 450 2 0 {name=l35 lab=P_N1}
C {lab_pin.sym} 520 510 2 0 {name=l36 lab=VSS}
T {wire 40 um along 16 rows at 0.2 fF/um} 610 470 0 0 0.2 0.2 {}
T {NAND2 FOR P_N2} 1000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l37 lab=A0B}
C {lab_pin.sym} 1060 -30 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1060 30 2 0 {name=l39 lab=P_N2}
C {lab_pin.sym} 1060 0 2 0 {name=l40 lab=VDD}
T {W 0.6u: idle edge, set up before CLK} 1190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l41 lab=A1}
C {lab_pin.sym} 1060 90 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1060 150 2 0 {name=l43 lab=P_N2}
C {lab_pin.sym} 1060 120 2 0 {name=l44 lab=VDD}
T {W 0.6u: idle edge, set up before CLK} 1190 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 240 0 0 {name=l45 lab=A0B}
C {lab_pin.sym} 1060 210 2 0 {name=l46 lab=P_N2}
C {lab_pin.sym} 1060 270 2 0 {name=l47 lab=p_n2_n1}
C {lab_pin.sym} 1060 240 2 0 {name=l48 lab=VSS}
T {W 0.6u: 2-stack, 4 NOR3 inputs and wire} 1190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 360 0 0 {name=l49 lab=A1}
C {lab_pin.sym} 1060 330 2 0 {name=l50 lab=p_n2_n1}
C {lab_pin.sym} 1060 390 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1060 360 2 0 {name=l52 lab=VSS}
T {W 0.6u: 2-stack, 4 NOR3 inputs and wire} 1190 350 0 0 0.2 0.2 {}
C {capa.sym} 1040 480 0 0 {name=C3 m=1 value=8f}
C {lab_pin.sym} 1040 450 2 0 {name=l53 lab=P_N2}
C {lab_pin.sym} 1040 510 2 0 {name=l54 lab=VSS}
T {wire 40 um along 16 rows at 0.2 fF/um} 1130 470 0 0 0.2 0.2 {}
T {NAND2 FOR P_N3} 1520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l55 lab=A0}
C {lab_pin.sym} 1580 -30 2 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1580 30 2 0 {name=l57 lab=P_N3}
C {lab_pin.sym} 1580 0 2 0 {name=l58 lab=VDD}
T {W 0.6u: idle edge, set up before CLK} 1710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 120 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 120 0 0 {name=l59 lab=A1}
C {lab_pin.sym} 1580 90 2 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1580 150 2 0 {name=l61 lab=P_N3}
C {lab_pin.sym} 1580 120 2 0 {name=l62 lab=VDD}
T {W 0.6u: idle edge, set up before CLK} 1710 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 240 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 240 0 0 {name=l63 lab=A0}
C {lab_pin.sym} 1580 210 2 0 {name=l64 lab=P_N3}
C {lab_pin.sym} 1580 270 2 0 {name=l65 lab=p_n3_n1}
C {lab_pin.sym} 1580 240 2 0 {name=l66 lab=VSS}
T {W 0.6u: 2-stack, 4 NOR3 inputs and wire} 1710 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 360 0 0 {name=l67 lab=A1}
C {lab_pin.sym} 1580 330 2 0 {name=l68 lab=p_n3_n1}
C {lab_pin.sym} 1580 390 2 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1580 360 2 0 {name=l70 lab=VSS}
T {W 0.6u: 2-stack, 4 NOR3 inputs and wire} 1710 350 0 0 0.2 0.2 {}
C {capa.sym} 1560 480 0 0 {name=C4 m=1 value=8f}
C {lab_pin.sym} 1560 450 2 0 {name=l71 lab=P_N3}
C {lab_pin.sym} 1560 510 2 0 {name=l72 lab=VSS}
T {wire 40 um along 16 rows at 0.2 fF/um} 1650 470 0 0 0.2 0.2 {}
