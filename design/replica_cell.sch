v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -640 -280 0 0 0.3 0.3 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=WL}
C {iopin.sym} -600 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p5 lab=VSS}
T {ACCESS} -360 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 2 0 {name=l1 lab=BL}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -280 30 2 0 {name=l3 lab=Q}
C {lab_pin.sym} -280 0 2 0 {name=l4 lab=VSS}
T {W 0.2u: 33 uA read at slow_cold,
 half the pull-down (beta 2)
L 0.13u: least leakage of any L} -380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l5 lab=BLB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=WL}
C {lab_pin.sym} 420 30 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 2 0 {name=l8 lab=VSS}
T {as M5} 380 50 0 0 0.2 0.2 {}
T {QB tied to VDD: M1 holds Q low,
so a read of the replica runs through
M5 and M1 in series as in a bitcell} 480 -60 0 0 0.2 0.2 {}
T {LATCH} -140 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=M3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -90 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} -120 -60 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -80 -30 2 0 {name=l11 lab=Q}
C {lab_pin.sym} -80 -60 2 0 {name=l12 lab=VDD}
T {W 0.15u L 0.3u: weak for writes,
 a third of the min-L leakage} -100 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 30 2 0 {name=l13 lab=Q}
C {lab_pin.sym} -120 60 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -80 90 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} -80 60 2 0 {name=l16 lab=VSS}
T {W 0.4u: beta 2 for read SNM
L 0.13u: least leakage of any L} -100 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 220 -30 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -60 2 0 {name=l20 lab=VDD}
T {as M3} 200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 180 60 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 220 90 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 60 2 0 {name=l24 lab=VSS}
T {as M1} 200 110 0 0 0.2 0.2 {}
