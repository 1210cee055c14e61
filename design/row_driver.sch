v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PA_N}
C {ipin.sym} -200 40 0 0 {name=p2 lab=PB_N}
C {ipin.sym} -200 80 0 0 {name=p3 lab=WLEN_N}
C {opin.sym} -200 120 0 0 {name=p4 lab=WL}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
T {NOR3 SELECT} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=WLEN_N}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=select_p1}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=select}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {W 1.2u: 3-stack rise, WLEN_N at output} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=PB_N}
C {lab_pin.sym} 20 90 2 0 {name=l6 lab=select_p2}
C {lab_pin.sym} 20 150 2 0 {name=l7 lab=select_p1}
C {lab_pin.sym} 20 120 2 0 {name=l8 lab=VDD}
T {W 1.2u: 3-stack rise, WLEN_N at output} 150 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=PA_N}
C {lab_pin.sym} 20 210 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 270 2 0 {name=l11 lab=select_p2}
C {lab_pin.sym} 20 240 2 0 {name=l12 lab=VDD}
T {W 1.2u: 3-stack rise, WLEN_N at output} 150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=WLEN_N}
C {lab_pin.sym} 20 330 2 0 {name=l14 lab=select}
C {lab_pin.sym} 20 390 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 2 0 {name=l16 lab=VSS}
T {W 0.3u: one NMOS ends the pulse} 150 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l17 lab=PB_N}
C {lab_pin.sym} 20 450 2 0 {name=l18 lab=select}
C {lab_pin.sym} 20 510 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 480 2 0 {name=l20 lab=VSS}
T {W 0.3u: one NMOS ends the pulse} 150 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=PA_N}
C {lab_pin.sym} 20 570 2 0 {name=l22 lab=select}
C {lab_pin.sym} 20 630 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 600 2 0 {name=l24 lab=VSS}
T {W 0.3u: one NMOS ends the pulse} 150 590 0 0 0.2 0.2 {}
T {WORDLINE DRIVER} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l25 lab=select}
C {lab_pin.sym} 540 -30 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} 540 30 2 0 {name=l27 lab=select_b}
C {lab_pin.sym} 540 0 2 0 {name=l28 lab=VDD}
T {W 0.8u: 2x n for mobility} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l29 lab=select}
C {lab_pin.sym} 540 90 2 0 {name=l30 lab=select_b}
C {lab_pin.sym} 540 150 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 540 120 2 0 {name=l32 lab=VSS}
T {W 0.4u: fanout 4 to the final stage} 670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 240 0 0 {name=l33 lab=select_b}
C {lab_pin.sym} 540 210 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 540 270 2 0 {name=l35 lab=WL}
C {lab_pin.sym} 540 240 2 0 {name=l36 lab=VDD}
T {W 2u: 32 access gates and 30 um wire} 670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=l37 lab=select_b}
C {lab_pin.sym} 540 330 2 0 {name=l38 lab=WL}
C {lab_pin.sym} 540 390 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 360 2 0 {name=l40 lab=VSS}
T {W 1u: pulls WL below 10% quickly} 670 350 0 0 0.2 0.2 {}
C {capa.sym} -400 600 0 0 {name=C1 value=0.5f m=1}
C {lab_pin.sym} -400 570 0 0 {name=lc1 lab=select}
C {lab_pin.sym} -400 630 0 0 {name=lv1 lab=VSS}
C {capa.sym} -300 600 0 0 {name=C2 value=0.5f m=1}
C {lab_pin.sym} -300 570 0 0 {name=lc2 lab=select_b}
C {lab_pin.sym} -300 630 0 0 {name=lv2 lab=VSS}
C {capa.sym} -200 600 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} -200 570 0 0 {name=lc3 lab=WL}
C {lab_pin.sym} -200 630 0 0 {name=lv3 lab=VSS}
T {C1, C2 0.5f: short Metal1 inside the driver
C3 1f: 5 um of Metal2 from the driver to the first cell, the rest of WL is in each bitcell} -440 660 0 0 0.2 0.2 {}
