v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -280 0 0 0.3 0.3 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -400 -150 0 0 {name=p4 lab=VDD}
T {PRECHARGE} -140 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -40 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -70 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -40 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} -80 -10 2 0 {name=l3 lab=BL}
C {lab_pin.sym} -80 -40 2 0 {name=l4 lab=VDD}
T {W 0.4u: restores a bitline from 0 V
within 1 ns at slow_cold} -120 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} 80 -40 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 120 -10 2 0 {name=l7 lab=BLB}
C {lab_pin.sym} 120 -40 2 0 {name=l8 lab=VDD}
T {as M1} 80 10 0 0 0.2 0.2 {}
T {EQUALIZER} -140 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 2 0 {name=l9 lab=BL}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 20 190 2 0 {name=l11 lab=BLB}
C {lab_pin.sym} 20 160 2 0 {name=l12 lab=VDD}
T {W 0.3u: shares charge between the pair,
the precharge devices set the level} -20 210 0 0 0.2 0.2 {}
