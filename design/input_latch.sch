v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=CLK}
C {opin.sym} -200 80 0 0 {name=p3 lab=Q}
C {opin.sym} -200 120 0 0 {name=p4 lab=QB}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
T {LOCAL CLOCK} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=clk_b}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {W 0.3u: 2x n for mobility} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 90 2 0 {name=l6 lab=clk_b}
C {lab_pin.sym} 20 150 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 2 0 {name=l8 lab=VSS}
T {W 0.15u: one small gate on the CLK line} 150 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} 20 210 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 270 2 0 {name=l11 lab=clk_i}
C {lab_pin.sym} 20 240 2 0 {name=l12 lab=VDD}
T {W 0.3u: 2x n for mobility} 150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} 20 330 2 0 {name=l14 lab=clk_i}
C {lab_pin.sym} 20 390 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 2 0 {name=l16 lab=VSS}
T {W 0.15u: drives four clocked gates} 150 350 0 0 0.2 0.2 {}
T {INPUT STAGE} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=D}
C {lab_pin.sym} 540 -30 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 540 30 2 0 {name=l19 lab=input_p}
C {lab_pin.sym} 540 0 2 0 {name=l20 lab=VDD}
T {W 0.6u: 2x n, stacked} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l21 lab=clk_i}
C {lab_pin.sym} 540 90 2 0 {name=l22 lab=input_p}
C {lab_pin.sym} 540 150 2 0 {name=l23 lab=store}
C {lab_pin.sym} 540 120 2 0 {name=l24 lab=VDD}
T {W 0.6u: 2x n, stacked} 670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 240 0 0 {name=l25 lab=clk_b}
C {lab_pin.sym} 540 210 2 0 {name=l26 lab=store}
C {lab_pin.sym} 540 270 2 0 {name=l27 lab=input_n}
C {lab_pin.sym} 540 240 2 0 {name=l28 lab=VSS}
T {W 0.3u: overrides keeper in 60 ps} 670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=l29 lab=D}
C {lab_pin.sym} 540 330 2 0 {name=l30 lab=input_n}
C {lab_pin.sym} 540 390 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 540 360 2 0 {name=l32 lab=VSS}
T {W 0.3u: overrides keeper in 60 ps} 670 350 0 0 0.2 0.2 {}
T {KEEPER} 1000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l33 lab=store}
C {lab_pin.sym} 1060 -30 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1060 30 2 0 {name=l35 lab=store_b}
C {lab_pin.sym} 1060 0 2 0 {name=l36 lab=VDD}
T {W 0.3u: 2x n for mobility} 1190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l37 lab=store}
C {lab_pin.sym} 1060 90 2 0 {name=l38 lab=store_b}
C {lab_pin.sym} 1060 150 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1060 120 2 0 {name=l40 lab=VSS}
T {W 0.15u: light internal node} 1190 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 240 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 240 0 0 {name=l41 lab=store_b}
C {lab_pin.sym} 1060 210 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1060 270 2 0 {name=l43 lab=keep_p}
C {lab_pin.sym} 1060 240 2 0 {name=l44 lab=VDD}
T {W 0.15u min: weak hold} 1190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 360 0 0 {name=l45 lab=clk_b}
C {lab_pin.sym} 1060 330 2 0 {name=l46 lab=keep_p}
C {lab_pin.sym} 1060 390 2 0 {name=l47 lab=store}
C {lab_pin.sym} 1060 360 2 0 {name=l48 lab=VDD}
T {W 0.15u min: weak hold} 1190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 480 0 0 {name=l49 lab=clk_i}
C {lab_pin.sym} 1060 450 2 0 {name=l50 lab=store}
C {lab_pin.sym} 1060 510 2 0 {name=l51 lab=keep_n}
C {lab_pin.sym} 1060 480 2 0 {name=l52 lab=VSS}
T {W 0.15u min: weak hold, input stage wins} 1190 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l53 lab=store_b}
C {lab_pin.sym} 1060 570 2 0 {name=l54 lab=keep_n}
C {lab_pin.sym} 1060 630 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1060 600 2 0 {name=l56 lab=VSS}
T {W 0.15u min: weak hold, input stage wins} 1190 590 0 0 0.2 0.2 {}
T {OUTPUTS} 1520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l57 lab=store}
C {lab_pin.sym} 1580 -30 2 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1580 30 2 0 {name=l59 lab=Q}
C {lab_pin.sym} 1580 0 2 0 {name=l60 lab=VDD}
T {W 0.8u: 2x n, equal edges} 1710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 120 0 0 {name=l61 lab=store}
C {lab_pin.sym} 1580 90 2 0 {name=l62 lab=Q}
C {lab_pin.sym} 1580 150 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 120 2 0 {name=l64 lab=VSS}
T {W 0.4u: 2 NAND2 inputs and 20 um wire} 1710 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 240 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 240 0 0 {name=l65 lab=store_b}
C {lab_pin.sym} 1580 210 2 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1580 270 2 0 {name=l67 lab=QB}
C {lab_pin.sym} 1580 240 2 0 {name=l68 lab=VDD}
T {W 0.8u: 2x n, equal edges} 1710 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 360 0 0 {name=l69 lab=store_b}
C {lab_pin.sym} 1580 330 2 0 {name=l70 lab=QB}
C {lab_pin.sym} 1580 390 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1580 360 2 0 {name=l72 lab=VSS}
T {W 0.4u: 2 NAND2 inputs and 20 um wire} 1710 350 0 0 0.2 0.2 {}
C {capa.sym} -400 600 0 0 {name=C1 value=1f m=1}
C {lab_pin.sym} -400 570 0 0 {name=lc1 lab=D}
C {lab_pin.sym} -400 630 0 0 {name=lv1 lab=VSS}
C {capa.sym} -300 600 0 0 {name=C2 value=0.5f m=1}
C {lab_pin.sym} -300 570 0 0 {name=lc2 lab=store}
C {lab_pin.sym} -300 630 0 0 {name=lv2 lab=VSS}
C {capa.sym} -200 600 0 0 {name=C3 value=3f m=1}
C {lab_pin.sym} -200 570 0 0 {name=lc3 lab=Q}
C {lab_pin.sym} -200 630 0 0 {name=lv3 lab=VSS}
C {capa.sym} -100 600 0 0 {name=C4 value=3f m=1}
C {lab_pin.sym} -100 570 0 0 {name=lc4 lab=QB}
C {lab_pin.sym} -100 630 0 0 {name=lv4 lab=VSS}
T {C1 1f: 5 um from the pin
C2 0.5f: short Metal1 inside the latch
C3, C4 3f: 15 um of Metal2 to the decoders at 0.2 fF/um} -440 660 0 0 0.2 0.2 {}
