v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=BL0}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=BL1}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=BLB1}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=BL2}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=BLB2}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=BL3}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=BLB3}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=RSEL_N0}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=RSEL_N1}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=RSEL_N2}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=RSEL_N3}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=WSEL0}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=WSEL1}
C {ipin.sym} -400 -180 0 0 {name=p15 lab=WSEL2}
C {ipin.sym} -400 -150 0 0 {name=p16 lab=WSEL3}
C {ipin.sym} -400 -120 0 0 {name=p17 lab=PRE_N}
C {opin.sym} -400 -90 0 0 {name=p18 lab=DL}
C {opin.sym} -400 -60 0 0 {name=p19 lab=DLB}
C {iopin.sym} -400 -30 0 0 {name=p20 lab=WD}
C {iopin.sym} -400 0 0 0 {name=p21 lab=WDB}
C {iopin.sym} -400 30 0 0 {name=p22 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p23 lab=VSS}
T {READ PASS GATES} -40 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l1 lab=RSEL_N0}
C {lab_pin.sym} 20 -530 2 0 {name=l2 lab=DL}
C {lab_pin.sym} 20 -590 2 0 {name=l3 lab=BL0}
C {lab_pin.sym} 20 -560 2 0 {name=l4 lab=VDD}
T {W 0.6u, about 3.1 kohm: the data lines trail the bitlines,
and carry 42 to 52% of their split at SAE over the corners} 60 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l5 lab=RSEL_N0}
C {lab_pin.sym} 20 -410 2 0 {name=l6 lab=DLB}
C {lab_pin.sym} 20 -470 2 0 {name=l7 lab=BLB0}
C {lab_pin.sym} 20 -440 2 0 {name=l8 lab=VDD}
T {as M1} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l9 lab=RSEL_N1}
C {lab_pin.sym} 20 -290 2 0 {name=l10 lab=DL}
C {lab_pin.sym} 20 -350 2 0 {name=l11 lab=BL1}
C {lab_pin.sym} 20 -320 2 0 {name=l12 lab=VDD}
T {as M1} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=RSEL_N1}
C {lab_pin.sym} 20 -170 2 0 {name=l14 lab=DLB}
C {lab_pin.sym} 20 -230 2 0 {name=l15 lab=BLB1}
C {lab_pin.sym} 20 -200 2 0 {name=l16 lab=VDD}
T {as M1} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l17 lab=RSEL_N2}
C {lab_pin.sym} 20 -50 2 0 {name=l18 lab=DL}
C {lab_pin.sym} 20 -110 2 0 {name=l19 lab=BL2}
C {lab_pin.sym} 20 -80 2 0 {name=l20 lab=VDD}
T {as M1} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l21 lab=RSEL_N2}
C {lab_pin.sym} 20 70 2 0 {name=l22 lab=DLB}
C {lab_pin.sym} 20 10 2 0 {name=l23 lab=BLB2}
C {lab_pin.sym} 20 40 2 0 {name=l24 lab=VDD}
T {as M1} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l25 lab=RSEL_N3}
C {lab_pin.sym} 20 190 2 0 {name=l26 lab=DL}
C {lab_pin.sym} 20 130 2 0 {name=l27 lab=BL3}
C {lab_pin.sym} 20 160 2 0 {name=l28 lab=VDD}
T {as M1} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l29 lab=RSEL_N3}
C {lab_pin.sym} 20 310 2 0 {name=l30 lab=DLB}
C {lab_pin.sym} 20 250 2 0 {name=l31 lab=BLB3}
C {lab_pin.sym} 20 280 2 0 {name=l32 lab=VDD}
T {as M1} 60 260 0 0 0.2 0.2 {}
T {WRITE PASS GATES} 480 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -560 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -560 0 0 {name=l33 lab=WSEL0}
C {lab_pin.sym} 540 -590 2 0 {name=l34 lab=BL0}
C {lab_pin.sym} 540 -530 2 0 {name=l35 lab=WD}
C {lab_pin.sym} 540 -560 2 0 {name=l36 lab=VSS}
T {W 1u: with the driver, beats the 0.15u cell pull-up 8 to 1} 580 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -440 0 0 {name=l37 lab=WSEL0}
C {lab_pin.sym} 540 -470 2 0 {name=l38 lab=BLB0}
C {lab_pin.sym} 540 -410 2 0 {name=l39 lab=WDB}
C {lab_pin.sym} 540 -440 2 0 {name=l40 lab=VSS}
T {as M9} 580 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -320 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -320 0 0 {name=l41 lab=WSEL1}
C {lab_pin.sym} 540 -350 2 0 {name=l42 lab=BL1}
C {lab_pin.sym} 540 -290 2 0 {name=l43 lab=WD}
C {lab_pin.sym} 540 -320 2 0 {name=l44 lab=VSS}
T {as M9} 580 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -200 0 0 {name=l45 lab=WSEL1}
C {lab_pin.sym} 540 -230 2 0 {name=l46 lab=BLB1}
C {lab_pin.sym} 540 -170 2 0 {name=l47 lab=WDB}
C {lab_pin.sym} 540 -200 2 0 {name=l48 lab=VSS}
T {as M9} 580 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -80 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -80 0 0 {name=l49 lab=WSEL2}
C {lab_pin.sym} 540 -110 2 0 {name=l50 lab=BL2}
C {lab_pin.sym} 540 -50 2 0 {name=l51 lab=WD}
C {lab_pin.sym} 540 -80 2 0 {name=l52 lab=VSS}
T {as M9} 580 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 40 0 0 {name=l53 lab=WSEL2}
C {lab_pin.sym} 540 10 2 0 {name=l54 lab=BLB2}
C {lab_pin.sym} 540 70 2 0 {name=l55 lab=WDB}
C {lab_pin.sym} 540 40 2 0 {name=l56 lab=VSS}
T {as M9} 580 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 160 0 0 {name=l57 lab=WSEL3}
C {lab_pin.sym} 540 130 2 0 {name=l58 lab=BL3}
C {lab_pin.sym} 540 190 2 0 {name=l59 lab=WD}
C {lab_pin.sym} 540 160 2 0 {name=l60 lab=VSS}
T {as M9} 580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 280 0 0 {name=l61 lab=WSEL3}
C {lab_pin.sym} 540 250 2 0 {name=l62 lab=BLB3}
C {lab_pin.sym} 540 310 2 0 {name=l63 lab=WDB}
C {lab_pin.sym} 540 280 2 0 {name=l64 lab=VSS}
T {as M9} 580 260 0 0 0.2 0.2 {}
T {DATA LINE PRECHARGE} 1000 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -560 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -560 0 0 {name=l65 lab=PRE_N}
C {lab_pin.sym} 1060 -530 2 0 {name=l66 lab=DL}
C {lab_pin.sym} 1060 -590 2 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1060 -560 2 0 {name=l68 lab=VDD}
T {W 0.5u: restores DL within the low phase} 1100 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -440 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -440 0 0 {name=l69 lab=PRE_N}
C {lab_pin.sym} 1060 -410 2 0 {name=l70 lab=DLB}
C {lab_pin.sym} 1060 -470 2 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1060 -440 2 0 {name=l72 lab=VDD}
T {as M17} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -320 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -320 0 0 {name=l73 lab=PRE_N}
C {lab_pin.sym} 1060 -290 2 0 {name=l74 lab=DLB}
C {lab_pin.sym} 1060 -350 2 0 {name=l75 lab=DL}
C {lab_pin.sym} 1060 -320 2 0 {name=l76 lab=VDD}
T {W 0.4u: equalizes the amplifier inputs} 1100 -340 0 0 0.2 0.2 {}
