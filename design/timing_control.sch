v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 40 0 0 {name=p2 lab=CAL}
C {ipin.sym} -200 80 0 0 {name=p3 lab=WE}
C {ipin.sym} -200 120 0 0 {name=p4 lab=RBL}
C {opin.sym} -200 160 0 0 {name=p5 lab=PRE_N}
C {opin.sym} -200 200 0 0 {name=p6 lab=RPRE_N}
C {opin.sym} -200 240 0 0 {name=p7 lab=WLEN_N}
C {opin.sym} -200 280 0 0 {name=p8 lab=RWL}
C {opin.sym} -200 320 0 0 {name=p9 lab=SAE}
C {opin.sym} -200 360 0 0 {name=p10 lab=WEN}
C {opin.sym} -200 400 0 0 {name=p11 lab=CAL_CLK}
C {iopin.sym} -200 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -200 480 0 0 {name=p13 lab=VSS}
T {CLOCK BUFFER} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=clk_b}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {W 1u: 2x n for mobility} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 90 2 0 {name=l6 lab=clk_b}
C {lab_pin.sym} 20 150 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 2 0 {name=l8 lab=VSS}
T {W 0.5u: fanout 4 from the CLK pin} 150 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} 20 210 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 270 2 0 {name=l11 lab=clk_i}
C {lab_pin.sym} 20 240 2 0 {name=l12 lab=VDD}
T {W 2u: 2x n for mobility} 150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} 20 330 2 0 {name=l14 lab=clk_i}
C {lab_pin.sym} 20 390 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 2 0 {name=l16 lab=VSS}
T {W 1u: 6 gates of internal clock} 150 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l17 lab=clk_b}
C {lab_pin.sym} 20 450 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 510 2 0 {name=l19 lab=RPRE_N}
C {lab_pin.sym} 20 480 2 0 {name=l20 lab=VDD}
T {W 0.8u: replica precharge gates and wire} 150 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=clk_b}
C {lab_pin.sym} 20 570 2 0 {name=l22 lab=RPRE_N}
C {lab_pin.sym} 20 630 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 600 2 0 {name=l24 lab=VSS}
T {W 0.4u: ends RBL precharge early} 150 590 0 0 0.2 0.2 {}
C {capa.sym} 0 720 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 0 690 2 0 {name=l25 lab=RPRE_N}
C {lab_pin.sym} 0 750 2 0 {name=l26 lab=VSS}
T {wire 10 um to the replica precharge at 0.2 fF/um} 90 710 0 0 0.2 0.2 {}
T {CAL LATCH, OPEN WHILE CLK LOW} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l27 lab=CAL}
C {lab_pin.sym} 540 -30 2 0 {name=l28 lab=VDD}
C {lab_pin.sym} 540 30 2 0 {name=l29 lab=calin_p}
C {lab_pin.sym} 540 0 2 0 {name=l30 lab=VDD}
T {W 0.6u: 2x n, stacked} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l31 lab=clk_i}
C {lab_pin.sym} 540 90 2 0 {name=l32 lab=calin_p}
C {lab_pin.sym} 540 150 2 0 {name=l33 lab=cal_store}
C {lab_pin.sym} 540 120 2 0 {name=l34 lab=VDD}
T {W 0.6u: 2x n, stacked} 670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 240 0 0 {name=l35 lab=clk_b}
C {lab_pin.sym} 540 210 2 0 {name=l36 lab=cal_store}
C {lab_pin.sym} 540 270 2 0 {name=l37 lab=calin_n}
C {lab_pin.sym} 540 240 2 0 {name=l38 lab=VSS}
T {W 0.3u: overrides keeper} 670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=l39 lab=CAL}
C {lab_pin.sym} 540 330 2 0 {name=l40 lab=calin_n}
C {lab_pin.sym} 540 390 2 0 {name=l41 lab=VSS}
C {lab_pin.sym} 540 360 2 0 {name=l42 lab=VSS}
T {W 0.3u: overrides keeper} 670 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 480 0 0 {name=l43 lab=cal_store}
C {lab_pin.sym} 540 450 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 540 510 2 0 {name=l45 lab=cal_held}
C {lab_pin.sym} 540 480 2 0 {name=l46 lab=VDD}
T {W 0.6u: 2x n for mobility} 670 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l47 lab=cal_store}
C {lab_pin.sym} 540 570 2 0 {name=l48 lab=cal_held}
C {lab_pin.sym} 540 630 2 0 {name=l49 lab=VSS}
C {lab_pin.sym} 540 600 2 0 {name=l50 lab=VSS}
T {W 0.3u: 5 gates of mode logic} 670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 720 0 0 {name=l51 lab=cal_held}
C {lab_pin.sym} 540 690 2 0 {name=l52 lab=VDD}
C {lab_pin.sym} 540 750 2 0 {name=l53 lab=calkeep_p}
C {lab_pin.sym} 540 720 2 0 {name=l54 lab=VDD}
T {W 0.15u min: weak hold} 670 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 840 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 840 0 0 {name=l55 lab=clk_b}
C {lab_pin.sym} 540 810 2 0 {name=l56 lab=calkeep_p}
C {lab_pin.sym} 540 870 2 0 {name=l57 lab=cal_store}
C {lab_pin.sym} 540 840 2 0 {name=l58 lab=VDD}
T {W 0.15u min: weak hold} 670 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 960 0 0 {name=l59 lab=clk_i}
C {lab_pin.sym} 540 930 2 0 {name=l60 lab=cal_store}
C {lab_pin.sym} 540 990 2 0 {name=l61 lab=calkeep_n}
C {lab_pin.sym} 540 960 2 0 {name=l62 lab=VSS}
T {W 0.15u min: weak hold} 670 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1080 0 0 {name=l63 lab=cal_held}
C {lab_pin.sym} 540 1050 2 0 {name=l64 lab=calkeep_n}
C {lab_pin.sym} 540 1110 2 0 {name=l65 lab=VSS}
C {lab_pin.sym} 540 1080 2 0 {name=l66 lab=VSS}
T {W 0.15u min: weak hold} 670 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l67 lab=cal_held}
C {lab_pin.sym} 540 1170 2 0 {name=l68 lab=VDD}
C {lab_pin.sym} 540 1230 2 0 {name=l69 lab=cal_held_b}
C {lab_pin.sym} 540 1200 2 0 {name=l70 lab=VDD}
T {W 0.6u: 2x n for mobility} 670 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1320 0 0 {name=l71 lab=cal_held}
C {lab_pin.sym} 540 1290 2 0 {name=l72 lab=cal_held_b}
C {lab_pin.sym} 540 1350 2 0 {name=l73 lab=VSS}
C {lab_pin.sym} 540 1320 2 0 {name=l74 lab=VSS}
T {W 0.3u: 2 gate inputs} 670 1310 0 0 0.2 0.2 {}
T {BITLINE PRECHARGE} 1000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l75 lab=clk_i}
C {lab_pin.sym} 1060 -30 2 0 {name=l76 lab=VDD}
C {lab_pin.sym} 1060 30 2 0 {name=l77 lab=precharge}
C {lab_pin.sym} 1060 0 2 0 {name=l78 lab=VDD}
T {W 1u: precharge restart edge} 1190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=M21 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 240 0 0 {name=l83 lab=clk_i}
C {lab_pin.sym} 1060 210 2 0 {name=l84 lab=precharge}
C {lab_pin.sym} 1060 270 2 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1060 240 2 0 {name=l86 lab=VSS}
T {W 0.75u: inverter into a 10 fF final gate} 1190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=M23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 480 0 0 {name=l91 lab=precharge}
C {lab_pin.sym} 1060 450 2 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1060 510 2 0 {name=l93 lab=PRE_N}
C {lab_pin.sym} 1060 480 2 0 {name=l94 lab=VDD}
T {W 6u: 100 fF of precharge gates in 0.1 ns} 1190 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l95 lab=precharge}
C {lab_pin.sym} 1060 570 2 0 {name=l96 lab=PRE_N}
C {lab_pin.sym} 1060 630 2 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1060 600 2 0 {name=l98 lab=VSS}
T {W 2u: restarts precharge at CLK fall} 1190 590 0 0 0.2 0.2 {}
C {capa.sym} 1040 720 0 0 {name=C2 m=1 value=16f}
C {lab_pin.sym} 1040 690 2 0 {name=l99 lab=PRE_N}
C {lab_pin.sym} 1040 750 2 0 {name=l100 lab=VSS}
T {wire 80 um across columns, mux and write drivers at 0.2 fF/um} 1130 710 0 0 0.2 0.2 {}
T {ACCESS ENABLE} 1520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l101 lab=clk_i}
C {lab_pin.sym} 1580 -30 2 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1580 30 2 0 {name=l103 lab=access_b}
C {lab_pin.sym} 1580 0 2 0 {name=l104 lab=VDD}
T {W 0.6u: ends the access} 1710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 120 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 120 0 0 {name=l105 lab=done_b}
C {lab_pin.sym} 1580 90 2 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1580 150 2 0 {name=l107 lab=access_b}
C {lab_pin.sym} 1580 120 2 0 {name=l108 lab=VDD}
T {W 0.6u: ends the access} 1710 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 240 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 240 0 0 {name=l109 lab=clk_i}
C {lab_pin.sym} 1580 210 2 0 {name=l110 lab=access_b}
C {lab_pin.sym} 1580 270 2 0 {name=l111 lab=access_b_n1}
C {lab_pin.sym} 1580 240 2 0 {name=l112 lab=VSS}
T {W 1u: 2-stack, starts the access} 1710 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 360 0 0 {name=l113 lab=done_b}
C {lab_pin.sym} 1580 330 2 0 {name=l114 lab=access_b_n1}
C {lab_pin.sym} 1580 390 2 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1580 360 2 0 {name=l116 lab=VSS}
T {W 1u: 2-stack, starts the access} 1710 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 480 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 480 0 0 {name=l117 lab=access_b}
C {lab_pin.sym} 1580 450 2 0 {name=l118 lab=access_p1}
C {lab_pin.sym} 1580 510 2 0 {name=l119 lab=access}
C {lab_pin.sym} 1580 480 2 0 {name=l120 lab=VDD}
T {W 2u: 2-stack into the WLEN_N driver} 1710 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 600 0 0 {name=l121 lab=cal_held}
C {lab_pin.sym} 1580 570 2 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1580 630 2 0 {name=l123 lab=access_p1}
C {lab_pin.sym} 1580 600 2 0 {name=l124 lab=VDD}
T {W 2u: 2-stack into the WLEN_N driver} 1710 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 720 0 0 {name=l125 lab=access_b}
C {lab_pin.sym} 1580 690 2 0 {name=l126 lab=access}
C {lab_pin.sym} 1580 750 2 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1580 720 2 0 {name=l128 lab=VSS}
T {W 0.6u: ends the wordline pulse} 1710 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 840 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 840 0 0 {name=l129 lab=cal_held}
C {lab_pin.sym} 1580 810 2 0 {name=l130 lab=access}
C {lab_pin.sym} 1580 870 2 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1580 840 2 0 {name=l132 lab=VSS}
T {W 0.6u: ends the wordline pulse} 1710 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 960 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 960 0 0 {name=l133 lab=access}
C {lab_pin.sym} 1580 930 2 0 {name=l134 lab=VDD}
C {lab_pin.sym} 1580 990 2 0 {name=l135 lab=WLEN_N}
C {lab_pin.sym} 1580 960 2 0 {name=l136 lab=VDD}
T {W 3u: ends the wordline pulse} 1710 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1080 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1080 0 0 {name=l137 lab=access}
C {lab_pin.sym} 1580 1050 2 0 {name=l138 lab=WLEN_N}
C {lab_pin.sym} 1580 1110 2 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1580 1080 2 0 {name=l140 lab=VSS}
T {W 2u: 16 NOR3 inputs and wire} 1710 1070 0 0 0.2 0.2 {}
C {capa.sym} 1560 1200 0 0 {name=C3 m=1 value=8f}
C {lab_pin.sym} 1560 1170 2 0 {name=l141 lab=WLEN_N}
C {lab_pin.sym} 1560 1230 2 0 {name=l142 lab=VSS}
T {wire 40 um along 16 row drivers at 0.2 fF/um} 1650 1190 0 0 0.2 0.2 {}
T {REPLICA WORDLINE} 2040 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=M35 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l143 lab=access_b}
C {lab_pin.sym} 2100 -30 2 0 {name=l144 lab=replica_access_p1}
C {lab_pin.sym} 2100 30 2 0 {name=l145 lab=replica_access}
C {lab_pin.sym} 2100 0 2 0 {name=l146 lab=VDD}
T {W 0.4u: light load, matches WLEN_N delay} 2230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 120 0 0 {name=M36 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 120 0 0 {name=l147 lab=write_only}
C {lab_pin.sym} 2100 90 2 0 {name=l148 lab=VDD}
C {lab_pin.sym} 2100 150 2 0 {name=l149 lab=replica_access_p1}
C {lab_pin.sym} 2100 120 2 0 {name=l150 lab=VDD}
T {W 0.4u: write_only keeps RWL low in writes} 2230 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 240 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 240 0 0 {name=l151 lab=access_b}
C {lab_pin.sym} 2100 210 2 0 {name=l152 lab=replica_access}
C {lab_pin.sym} 2100 270 2 0 {name=l153 lab=VSS}
C {lab_pin.sym} 2100 240 2 0 {name=l154 lab=VSS}
T {W 0.15u: copy of access NOR} 2230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 360 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 360 0 0 {name=l155 lab=write_only}
C {lab_pin.sym} 2100 330 2 0 {name=l156 lab=replica_access}
C {lab_pin.sym} 2100 390 2 0 {name=l157 lab=VSS}
C {lab_pin.sym} 2100 360 2 0 {name=l158 lab=VSS}
T {W 0.15u: write_only keeps RWL low in writes} 2230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 480 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 480 0 0 {name=l159 lab=replica_access}
C {lab_pin.sym} 2100 450 2 0 {name=l160 lab=VDD}
C {lab_pin.sym} 2100 510 2 0 {name=l161 lab=replica_enable_b}
C {lab_pin.sym} 2100 480 2 0 {name=l162 lab=VDD}
T {W 0.3u: 2x n for mobility} 2230 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 600 0 0 {name=l163 lab=replica_access}
C {lab_pin.sym} 2100 570 2 0 {name=l164 lab=replica_enable_b}
C {lab_pin.sym} 2100 630 2 0 {name=l165 lab=VSS}
C {lab_pin.sym} 2100 600 2 0 {name=l166 lab=VSS}
T {W 0.15u: one NOR3 load, WLEN_N delay} 2230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 720 0 0 {name=M41 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 720 0 0 {name=l167 lab=replica_enable_b}
C {lab_pin.sym} 2100 690 2 0 {name=l168 lab=replica_select_p1}
C {lab_pin.sym} 2100 750 2 0 {name=l169 lab=replica_select}
C {lab_pin.sym} 2100 720 2 0 {name=l170 lab=VDD}
T {W 1.2u: copy of row_driver NOR3} 2230 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 840 0 0 {name=M42 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 840 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2100 810 2 0 {name=l172 lab=replica_select_p2}
C {lab_pin.sym} 2100 870 2 0 {name=l173 lab=replica_select_p1}
C {lab_pin.sym} 2100 840 2 0 {name=l174 lab=VDD}
T {W 1.2u: copy of row_driver NOR3} 2230 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 960 0 0 {name=M43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 960 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2100 930 2 0 {name=l176 lab=VDD}
C {lab_pin.sym} 2100 990 2 0 {name=l177 lab=replica_select_p2}
C {lab_pin.sym} 2100 960 2 0 {name=l178 lab=VDD}
T {W 1.2u: copy of row_driver NOR3} 2230 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1080 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1080 0 0 {name=l179 lab=replica_enable_b}
C {lab_pin.sym} 2100 1050 2 0 {name=l180 lab=replica_select}
C {lab_pin.sym} 2100 1110 2 0 {name=l181 lab=VSS}
C {lab_pin.sym} 2100 1080 2 0 {name=l182 lab=VSS}
T {W 0.3u: copy of row_driver NOR3} 2230 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1200 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2100 1170 2 0 {name=l184 lab=replica_select}
C {lab_pin.sym} 2100 1230 2 0 {name=l185 lab=VSS}
C {lab_pin.sym} 2100 1200 2 0 {name=l186 lab=VSS}
T {W 0.3u: copy of row_driver NOR3} 2230 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1320 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1320 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2100 1290 2 0 {name=l188 lab=replica_select}
C {lab_pin.sym} 2100 1350 2 0 {name=l189 lab=VSS}
C {lab_pin.sym} 2100 1320 2 0 {name=l190 lab=VSS}
T {W 0.3u: copy of row_driver NOR3} 2230 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M47 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 0 0 0 {name=l191 lab=replica_select}
C {lab_pin.sym} 2540 -30 2 0 {name=l192 lab=VDD}
C {lab_pin.sym} 2540 30 2 0 {name=l193 lab=replica_select_b}
C {lab_pin.sym} 2540 0 2 0 {name=l194 lab=VDD}
T {W 0.8u: copy of row_driver} 2670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 120 0 0 {name=M48 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 120 0 0 {name=l195 lab=replica_select}
C {lab_pin.sym} 2540 90 2 0 {name=l196 lab=replica_select_b}
C {lab_pin.sym} 2540 150 2 0 {name=l197 lab=VSS}
C {lab_pin.sym} 2540 120 2 0 {name=l198 lab=VSS}
T {W 0.4u: copy of row_driver} 2670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 240 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 240 0 0 {name=l199 lab=replica_select_b}
C {lab_pin.sym} 2540 210 2 0 {name=l200 lab=VDD}
C {lab_pin.sym} 2540 270 2 0 {name=l201 lab=RWL}
C {lab_pin.sym} 2540 240 2 0 {name=l202 lab=VDD}
T {W 0.6u: 6 access gates, WL delay at 1/4 load} 2670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 360 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 360 0 0 {name=l203 lab=replica_select_b}
C {lab_pin.sym} 2540 330 2 0 {name=l204 lab=RWL}
C {lab_pin.sym} 2540 390 2 0 {name=l205 lab=VSS}
C {lab_pin.sym} 2540 360 2 0 {name=l206 lab=VSS}
T {W 0.3u: ends RWL with the wordline} 2670 350 0 0 0.2 0.2 {}
C {capa.sym} 2520 480 0 0 {name=C4 m=1 value=4f}
C {lab_pin.sym} 2520 450 2 0 {name=l207 lab=RWL}
C {lab_pin.sym} 2520 510 2 0 {name=l208 lab=VSS}
T {route 20 um to the replica column at 0.2 fF/um} 2610 470 0 0 0.2 0.2 {}
T {SENSE ENABLE} 3000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 240 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 240 0 0 {name=l217 lab=WE}
C {lab_pin.sym} 3060 210 2 0 {name=l218 lab=VDD}
C {lab_pin.sym} 3060 270 2 0 {name=l219 lab=sense_allow}
C {lab_pin.sym} 3060 240 2 0 {name=l220 lab=VDD}
T {W 0.3u: mode, set before CLK} 3190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 360 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 360 0 0 {name=l221 lab=cal_held_b}
C {lab_pin.sym} 3060 330 2 0 {name=l222 lab=VDD}
C {lab_pin.sym} 3060 390 2 0 {name=l223 lab=sense_allow}
C {lab_pin.sym} 3060 360 2 0 {name=l224 lab=VDD}
T {W 0.3u: mode, set before CLK} 3190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 480 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 480 0 0 {name=l225 lab=WE}
C {lab_pin.sym} 3060 450 2 0 {name=l226 lab=sense_allow}
C {lab_pin.sym} 3060 510 2 0 {name=l227 lab=sense_allow_n1}
C {lab_pin.sym} 3060 480 2 0 {name=l228 lab=VSS}
T {W 0.3u: mode, set before CLK} 3190 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 600 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 600 0 0 {name=l229 lab=cal_held_b}
C {lab_pin.sym} 3060 570 2 0 {name=l230 lab=sense_allow_n1}
C {lab_pin.sym} 3060 630 2 0 {name=l231 lab=VSS}
C {lab_pin.sym} 3060 600 2 0 {name=l232 lab=VSS}
T {W 0.3u: mode, set before CLK} 3190 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 0 0 0 {name=M63 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 0 0 0 {name=l257 lab=RBL}
C {lab_pin.sym} 3500 -30 2 0 {name=l258 lab=VDD}
C {lab_pin.sym} 3500 30 2 0 {name=l259 lab=SAE}
C {lab_pin.sym} 3500 0 2 0 {name=l260 lab=VDD}
T {W 6u: trips high on RBL and drives 4 tails and wire in one stage} 3630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 120 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 120 0 0 {name=l261 lab=RBL}
C {lab_pin.sym} 3500 90 2 0 {name=l262 lab=SAE}
C {lab_pin.sym} 3500 150 2 0 {name=l263 lab=VSS}
C {lab_pin.sym} 3500 120 2 0 {name=l264 lab=VSS}
T {W 1u: holds SAE low until RBL falls, resets it at precharge} 3630 110 0 0 0.2 0.2 {}
C {capa.sym} 3480 240 0 0 {name=C5 m=1 value=8f}
C {lab_pin.sym} 3480 210 2 0 {name=l265 lab=SAE}
C {lab_pin.sym} 3480 270 2 0 {name=l266 lab=VSS}
T {wire 40 um across four amplifiers at 0.2 fF/um} 3570 230 0 0 0.2 0.2 {}
T {READ PULSE END} 3960 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=M65 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l267 lab=SAE}
C {lab_pin.sym} 4020 -30 2 0 {name=l268 lab=VDD}
C {lab_pin.sym} 4020 30 2 0 {name=l269 lab=read_delay1}
C {lab_pin.sym} 4020 0 2 0 {name=l270 lab=VDD}
T {L 0.5u: read delay} 4150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 120 0 0 {name=M66 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 120 0 0 {name=l271 lab=SAE}
C {lab_pin.sym} 4020 90 2 0 {name=l272 lab=read_delay1}
C {lab_pin.sym} 4020 150 2 0 {name=l273 lab=VSS}
C {lab_pin.sym} 4020 120 2 0 {name=l274 lab=VSS}
T {L 0.5u: read delay} 4150 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 240 0 0 {name=M67 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 240 0 0 {name=l275 lab=read_delay1}
C {lab_pin.sym} 4020 210 2 0 {name=l276 lab=VDD}
C {lab_pin.sym} 4020 270 2 0 {name=l277 lab=read_done}
C {lab_pin.sym} 4020 240 2 0 {name=l278 lab=VDD}
T {L 0.5u: read delay} 4150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 360 0 0 {name=M68 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 360 0 0 {name=l279 lab=read_delay1}
C {lab_pin.sym} 4020 330 2 0 {name=l280 lab=read_done}
C {lab_pin.sym} 4020 390 2 0 {name=l281 lab=VSS}
C {lab_pin.sym} 4020 360 2 0 {name=l282 lab=VSS}
T {L 0.5u: read delay} 4150 350 0 0 0.2 0.2 {}
T {WRITE PULSE END} 4480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 240 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 240 0 0 {name=l291 lab=clk_b}
C {lab_pin.sym} 4540 210 2 0 {name=l292 lab=write_delay0_p1}
C {lab_pin.sym} 4540 270 2 0 {name=l293 lab=write_delay0}
C {lab_pin.sym} 4540 240 2 0 {name=l294 lab=VDD}
T {W 0.3u: write timing from CLK, held to its fall} 4670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 360 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 360 0 0 {name=l295 lab=sense_allow}
C {lab_pin.sym} 4540 330 2 0 {name=l296 lab=VDD}
C {lab_pin.sym} 4540 390 2 0 {name=l297 lab=write_delay0_p1}
C {lab_pin.sym} 4540 360 2 0 {name=l298 lab=VDD}
T {W 0.3u: 2-stack} 4670 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 480 0 0 {name=M73 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 480 0 0 {name=l299 lab=clk_b}
C {lab_pin.sym} 4540 450 2 0 {name=l300 lab=write_delay0}
C {lab_pin.sym} 4540 510 2 0 {name=l301 lab=VSS}
C {lab_pin.sym} 4540 480 2 0 {name=l302 lab=VSS}
T {W 0.15u: write timing from CLK, held to its fall} 4670 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 600 0 0 {name=M74 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 600 0 0 {name=l303 lab=sense_allow}
C {lab_pin.sym} 4540 570 2 0 {name=l304 lab=write_delay0}
C {lab_pin.sym} 4540 630 2 0 {name=l305 lab=VSS}
C {lab_pin.sym} 4540 600 2 0 {name=l306 lab=VSS}
T {W 0.15u: write detect} 4670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 720 0 0 {name=M75 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 720 0 0 {name=l307 lab=write_delay0}
C {lab_pin.sym} 4540 690 2 0 {name=l308 lab=VDD}
C {lab_pin.sym} 4540 750 2 0 {name=l309 lab=write_delay1}
C {lab_pin.sym} 4540 720 2 0 {name=l310 lab=VDD}
T {L 1u: write delay} 4670 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 840 0 0 {name=M76 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 840 0 0 {name=l311 lab=write_delay0}
C {lab_pin.sym} 4540 810 2 0 {name=l312 lab=write_delay1}
C {lab_pin.sym} 4540 870 2 0 {name=l313 lab=VSS}
C {lab_pin.sym} 4540 840 2 0 {name=l314 lab=VSS}
T {L 1u: write delay} 4670 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 960 0 0 {name=M77 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 960 0 0 {name=l315 lab=write_delay1}
C {lab_pin.sym} 4540 930 2 0 {name=l316 lab=VDD}
C {lab_pin.sym} 4540 990 2 0 {name=l317 lab=write_delay2}
C {lab_pin.sym} 4540 960 2 0 {name=l318 lab=VDD}
T {L 1u: write delay} 4670 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1080 0 0 {name=M78 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1080 0 0 {name=l319 lab=write_delay1}
C {lab_pin.sym} 4540 1050 2 0 {name=l320 lab=write_delay2}
C {lab_pin.sym} 4540 1110 2 0 {name=l321 lab=VSS}
C {lab_pin.sym} 4540 1080 2 0 {name=l322 lab=VSS}
T {L 1u: write delay} 4670 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 1200 0 0 {name=M79 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 1200 0 0 {name=l323 lab=write_delay2}
C {lab_pin.sym} 4540 1170 2 0 {name=l324 lab=VDD}
C {lab_pin.sym} 4540 1230 2 0 {name=l325 lab=write_delay3}
C {lab_pin.sym} 4540 1200 2 0 {name=l326 lab=VDD}
T {L 1u: write delay} 4670 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1320 0 0 {name=M80 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1320 0 0 {name=l327 lab=write_delay2}
C {lab_pin.sym} 4540 1290 2 0 {name=l328 lab=write_delay3}
C {lab_pin.sym} 4540 1350 2 0 {name=l329 lab=VSS}
C {lab_pin.sym} 4540 1320 2 0 {name=l330 lab=VSS}
T {L 1u: write delay} 4670 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 0 0 0 {name=M81 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 0 0 0 {name=l331 lab=write_delay3}
C {lab_pin.sym} 4980 -30 2 0 {name=l332 lab=VDD}
C {lab_pin.sym} 4980 30 2 0 {name=l333 lab=write_delay4}
C {lab_pin.sym} 4980 0 2 0 {name=l334 lab=VDD}
T {L 1u: write delay} 5110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 120 0 0 {name=M82 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 120 0 0 {name=l335 lab=write_delay3}
C {lab_pin.sym} 4980 90 2 0 {name=l336 lab=write_delay4}
C {lab_pin.sym} 4980 150 2 0 {name=l337 lab=VSS}
C {lab_pin.sym} 4980 120 2 0 {name=l338 lab=VSS}
T {L 1u: write delay} 5110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 240 0 0 {name=M83 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 240 0 0 {name=l339 lab=write_delay4}
C {lab_pin.sym} 4980 210 2 0 {name=l340 lab=VDD}
C {lab_pin.sym} 4980 270 2 0 {name=l341 lab=write_delay5}
C {lab_pin.sym} 4980 240 2 0 {name=l342 lab=VDD}
T {L 1u: write delay} 5110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 360 0 0 {name=M84 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 360 0 0 {name=l343 lab=write_delay4}
C {lab_pin.sym} 4980 330 2 0 {name=l344 lab=write_delay5}
C {lab_pin.sym} 4980 390 2 0 {name=l345 lab=VSS}
C {lab_pin.sym} 4980 360 2 0 {name=l346 lab=VSS}
T {L 1u: write delay} 5110 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 480 0 0 {name=M85 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 480 0 0 {name=l347 lab=write_delay5}
C {lab_pin.sym} 4980 450 2 0 {name=l348 lab=VDD}
C {lab_pin.sym} 4980 510 2 0 {name=l349 lab=write_delay6}
C {lab_pin.sym} 4980 480 2 0 {name=l350 lab=VDD}
T {L 1u: write delay} 5110 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 600 0 0 {name=M86 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 600 0 0 {name=l351 lab=write_delay5}
C {lab_pin.sym} 4980 570 2 0 {name=l352 lab=write_delay6}
C {lab_pin.sym} 4980 630 2 0 {name=l353 lab=VSS}
C {lab_pin.sym} 4980 600 2 0 {name=l354 lab=VSS}
T {L 1u: write delay} 5110 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 720 0 0 {name=M87 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 720 0 0 {name=l355 lab=read_done}
C {lab_pin.sym} 4980 690 2 0 {name=l356 lab=done_b_p1}
C {lab_pin.sym} 4980 750 2 0 {name=l357 lab=done_b}
C {lab_pin.sym} 4980 720 2 0 {name=l358 lab=VDD}
T {W 0.6u: 2-stack, restart before CLK} 5110 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 840 0 0 {name=M88 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 840 0 0 {name=l359 lab=write_done}
C {lab_pin.sym} 4980 810 2 0 {name=l360 lab=VDD}
C {lab_pin.sym} 4980 870 2 0 {name=l361 lab=done_b_p1}
C {lab_pin.sym} 4980 840 2 0 {name=l362 lab=VDD}
T {W 0.6u: 2-stack, restart before CLK} 5110 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 960 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 960 0 0 {name=l363 lab=read_done}
C {lab_pin.sym} 4980 930 2 0 {name=l364 lab=done_b}
C {lab_pin.sym} 4980 990 2 0 {name=l365 lab=VSS}
C {lab_pin.sym} 4980 960 2 0 {name=l366 lab=VSS}
T {W 0.3u: ends the access} 5110 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 1080 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 1080 0 0 {name=l367 lab=write_done}
C {lab_pin.sym} 4980 1050 2 0 {name=l368 lab=done_b}
C {lab_pin.sym} 4980 1110 2 0 {name=l369 lab=VSS}
C {lab_pin.sym} 4980 1080 2 0 {name=l370 lab=VSS}
T {W 0.3u: ends the access} 5110 1070 0 0 0.2 0.2 {}
T {WRITE ENABLE} 5440 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 0 0 0 {name=M91 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 0 0 0 {name=l371 lab=access}
C {lab_pin.sym} 5500 -30 2 0 {name=l372 lab=VDD}
C {lab_pin.sym} 5500 30 2 0 {name=l373 lab=write_b}
C {lab_pin.sym} 5500 0 2 0 {name=l374 lab=VDD}
T {W 0.6u: ends WEN} 5630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 120 0 0 {name=M92 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 120 0 0 {name=l375 lab=WE}
C {lab_pin.sym} 5500 90 2 0 {name=l376 lab=VDD}
C {lab_pin.sym} 5500 150 2 0 {name=l377 lab=write_b}
C {lab_pin.sym} 5500 120 2 0 {name=l378 lab=VDD}
T {W 0.6u: ends WEN} 5630 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 240 0 0 {name=M93 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 240 0 0 {name=l379 lab=access}
C {lab_pin.sym} 5500 210 2 0 {name=l380 lab=write_b}
C {lab_pin.sym} 5500 270 2 0 {name=l381 lab=write_b_n1}
C {lab_pin.sym} 5500 240 2 0 {name=l382 lab=VSS}
T {W 0.6u: 2-stack} 5630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 360 0 0 {name=M94 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 360 0 0 {name=l383 lab=WE}
C {lab_pin.sym} 5500 330 2 0 {name=l384 lab=write_b_n1}
C {lab_pin.sym} 5500 390 2 0 {name=l385 lab=VSS}
C {lab_pin.sym} 5500 360 2 0 {name=l386 lab=VSS}
T {W 0.6u: 2-stack} 5630 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 480 0 0 {name=M95 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 480 0 0 {name=l387 lab=write_b}
C {lab_pin.sym} 5500 450 2 0 {name=l388 lab=VDD}
C {lab_pin.sym} 5500 510 2 0 {name=l389 lab=WEN}
C {lab_pin.sym} 5500 480 2 0 {name=l390 lab=VDD}
T {W 2u: 4 write drivers, 4 NAND3 and wire} 5630 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 600 0 0 {name=M96 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 600 0 0 {name=l391 lab=write_b}
C {lab_pin.sym} 5500 570 2 0 {name=l392 lab=WEN}
C {lab_pin.sym} 5500 630 2 0 {name=l393 lab=VSS}
C {lab_pin.sym} 5500 600 2 0 {name=l394 lab=VSS}
T {W 1u: ends WEN with the wordline} 5630 590 0 0 0.2 0.2 {}
C {capa.sym} 5480 720 0 0 {name=C6 m=1 value=12f}
C {lab_pin.sym} 5480 690 2 0 {name=l395 lab=WEN}
C {lab_pin.sym} 5480 750 2 0 {name=l396 lab=VSS}
T {wire 60 um to write drivers and column decoder at 0.2 fF/um} 5570 710 0 0 0.2 0.2 {}
T {CAL_CLK GATE} 5960 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 0 0 0 {name=l397 lab=clk_i}
C {lab_pin.sym} 6020 -30 2 0 {name=l398 lab=VDD}
C {lab_pin.sym} 6020 30 2 0 {name=l399 lab=cal_clock_b}
C {lab_pin.sym} 6020 0 2 0 {name=l400 lab=VDD}
T {W 0.3u: light load} 6150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 120 0 0 {name=M98 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 120 0 0 {name=l401 lab=cal_held}
C {lab_pin.sym} 6020 90 2 0 {name=l402 lab=VDD}
C {lab_pin.sym} 6020 150 2 0 {name=l403 lab=cal_clock_b}
C {lab_pin.sym} 6020 120 2 0 {name=l404 lab=VDD}
T {W 0.3u: light load} 6150 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 240 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 240 0 0 {name=l405 lab=clk_i}
C {lab_pin.sym} 6020 210 2 0 {name=l406 lab=cal_clock_b}
C {lab_pin.sym} 6020 270 2 0 {name=l407 lab=cal_clock_b_n1}
C {lab_pin.sym} 6020 240 2 0 {name=l408 lab=VSS}
T {W 0.3u: light load} 6150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 360 0 0 {name=M100 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 360 0 0 {name=l409 lab=cal_held}
C {lab_pin.sym} 6020 330 2 0 {name=l410 lab=cal_clock_b_n1}
C {lab_pin.sym} 6020 390 2 0 {name=l411 lab=VSS}
C {lab_pin.sym} 6020 360 2 0 {name=l412 lab=VSS}
T {W 0.3u: light load} 6150 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 480 0 0 {name=M101 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 480 0 0 {name=l413 lab=cal_clock_b}
C {lab_pin.sym} 6020 450 2 0 {name=l414 lab=VDD}
C {lab_pin.sym} 6020 510 2 0 {name=l415 lab=CAL_CLK}
C {lab_pin.sym} 6020 480 2 0 {name=l416 lab=VDD}
T {W 0.6u: 2x n for mobility} 6150 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 600 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 600 0 0 {name=l417 lab=cal_clock_b}
C {lab_pin.sym} 6020 570 2 0 {name=l418 lab=CAL_CLK}
C {lab_pin.sym} 6020 630 2 0 {name=l419 lab=VSS}
C {lab_pin.sym} 6020 600 2 0 {name=l420 lab=VSS}
T {W 0.3u: one kit buffer input} 6150 590 0 0 0.2 0.2 {}
C {capa.sym} 6000 720 0 0 {name=C7 m=1 value=4f}
C {lab_pin.sym} 6000 690 2 0 {name=l421 lab=CAL_CLK}
C {lab_pin.sym} 6000 750 2 0 {name=l422 lab=VSS}
T {wire 20 um to the calibrator at 0.2 fF/um} 6090 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 1440 0 0 {name=M103 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 1440 0 0 {name=l1374 lab=write_delay6}
C {lab_pin.sym} 4980 1410 2 0 {name=l1375 lab=VDD}
C {lab_pin.sym} 4980 1470 2 0 {name=l1376 lab=write_delay7}
C {lab_pin.sym} 4980 1440 2 0 {name=l1377 lab=VDD}
T {L 1u: write delay, replaces the replica detect} 5110 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 1560 0 0 {name=M104 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 1560 0 0 {name=l1378 lab=write_delay6}
C {lab_pin.sym} 4980 1530 2 0 {name=l1379 lab=write_delay7}
C {lab_pin.sym} 4980 1590 2 0 {name=l1380 lab=VSS}
C {lab_pin.sym} 4980 1560 2 0 {name=l1381 lab=VSS}
T {L 1u: write delay, replaces the replica detect} 5110 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 1680 0 0 {name=M105 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 1680 0 0 {name=l1382 lab=write_delay7}
C {lab_pin.sym} 4980 1650 2 0 {name=l1383 lab=VDD}
C {lab_pin.sym} 4980 1710 2 0 {name=l1384 lab=write_done}
C {lab_pin.sym} 4980 1680 2 0 {name=l1385 lab=VDD}
T {L 1u: write delay, replaces the replica detect} 5110 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 1800 0 0 {name=M106 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 1800 0 0 {name=l1386 lab=write_delay7}
C {lab_pin.sym} 4980 1770 2 0 {name=l1387 lab=write_done}
C {lab_pin.sym} 4980 1830 2 0 {name=l1388 lab=VSS}
C {lab_pin.sym} 4980 1800 2 0 {name=l1389 lab=VSS}
T {L 1u: write delay, replaces the replica detect} 5110 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 0 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 0 0 0 {name=l1390 lab=sense_allow}
C {lab_pin.sym} 3060 -30 2 0 {name=l1391 lab=VDD}
C {lab_pin.sym} 3060 30 2 0 {name=l1392 lab=write_only}
C {lab_pin.sym} 3060 0 2 0 {name=l1393 lab=VDD}
T {W 0.3u: mode, set before CLK} 3190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 120 0 0 {name=M108 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 120 0 0 {name=l1394 lab=sense_allow}
C {lab_pin.sym} 3060 90 2 0 {name=l1395 lab=write_only}
C {lab_pin.sym} 3060 150 2 0 {name=l1396 lab=VSS}
C {lab_pin.sym} 3060 120 2 0 {name=l1397 lab=VSS}
T {W 0.15u: mode, set before CLK} 3190 110 0 0 0.2 0.2 {}
