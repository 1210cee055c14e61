v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -640 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=DIN}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=WEN}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=WD}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=WDB}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=VSS}
T {DATA INVERTER} -40 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l1 lab=DIN}
C {lab_pin.sym} 20 -530 2 0 {name=l2 lab=din_b}
C {lab_pin.sym} 20 -590 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -560 2 0 {name=l4 lab=VDD}
T {W 0.6u: 2x n for mobility} 60 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l5 lab=DIN}
C {lab_pin.sym} 20 -470 2 0 {name=l6 lab=din_b}
C {lab_pin.sym} 20 -410 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -440 2 0 {name=l8 lab=VSS}
T {W 0.3u: one 2u gate} 60 -460 0 0 0.2 0.2 {}
T {PULL-DOWNS} 480 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -560 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -560 0 0 {name=l9 lab=DIN}
C {lab_pin.sym} 540 -590 2 0 {name=l10 lab=WDB}
C {lab_pin.sym} 540 -530 2 0 {name=l11 lab=wdb_n1}
C {lab_pin.sym} 540 -560 2 0 {name=l12 lab=VSS}
T {W 2u: stacked, pulls a bitline and 40 fF to 0 in 0.5 ns} 580 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -440 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -440 0 0 {name=l13 lab=WEN}
C {lab_pin.sym} 540 -470 2 0 {name=l14 lab=wdb_n1}
C {lab_pin.sym} 540 -410 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 540 -440 2 0 {name=l16 lab=VSS}
T {as M3} 580 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -320 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -320 0 0 {name=l17 lab=din_b}
C {lab_pin.sym} 540 -350 2 0 {name=l18 lab=WD}
C {lab_pin.sym} 540 -290 2 0 {name=l19 lab=wd_n1}
C {lab_pin.sym} 540 -320 2 0 {name=l20 lab=VSS}
T {as M3} 580 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -200 0 0 {name=l21 lab=WEN}
C {lab_pin.sym} 540 -230 2 0 {name=l22 lab=wd_n1}
C {lab_pin.sym} 540 -170 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 540 -200 2 0 {name=l24 lab=VSS}
T {as M3} 580 -220 0 0 0.2 0.2 {}
T {WRITE LINE PRECHARGE} 1000 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -560 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -560 0 0 {name=l25 lab=PRE_N}
C {lab_pin.sym} 1060 -530 2 0 {name=l26 lab=WD}
C {lab_pin.sym} 1060 -590 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1060 -560 2 0 {name=l28 lab=VDD}
T {W 0.5u: WD back to VDD in the low phase} 1100 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -440 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -440 0 0 {name=l29 lab=PRE_N}
C {lab_pin.sym} 1060 -410 2 0 {name=l30 lab=WDB}
C {lab_pin.sym} 1060 -470 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1060 -440 2 0 {name=l32 lab=VDD}
T {as M7} 1100 -460 0 0 0.2 0.2 {}
