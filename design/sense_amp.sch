v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=DL}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=DLB}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=SAE}
C {ipin.sym} -400 -525 0 0 {name=p13 lab=CAL}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=TRIM4}
C {opin.sym} -400 -360 0 0 {name=p9 lab=Q}
C {opin.sym} -400 -330 0 0 {name=p10 lab=DOUT}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=VSS}
T {STRONGARM CORE} -300 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 370 2 0 {name=l2 lab=TAIL}
C {lab_pin.sym} 20 430 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 2 0 {name=l4 lab=VSS}
T {tail, sets decision time} 110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M2 l=0.5u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 200 0 0 {name=l5 lab=DL}
C {lab_pin.sym} -180 170 2 0 {name=l6 lab=INT}
C {lab_pin.sym} -180 230 2 0 {name=l7 lab=TAIL}
C {lab_pin.sym} -180 200 2 0 {name=l8 lab=VSS}
T {input pair, 2.4 um2: 3.4 mV of the 6.2 to 6.8 mV offset sigma, the NMOS cross pair most of the rest} -90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=0.5u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=DLB}
C {lab_pin.sym} 220 170 2 0 {name=l10 lab=INTB}
C {lab_pin.sym} 220 230 2 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 200 2 0 {name=l12 lab=VSS}
T {input pair, 2.4 um2} 310 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M4 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l13 lab=LATB}
C {lab_pin.sym} -180 -30 2 0 {name=l14 lab=LAT}
C {lab_pin.sym} -180 30 2 0 {name=l15 lab=INT}
C {lab_pin.sym} -180 0 2 0 {name=l16 lab=VSS}
T {cross pair, area 1.25 um2: its threshold reaches the input almost 1:1} -90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M5 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=LAT}
C {lab_pin.sym} 220 -30 2 0 {name=l18 lab=LATB}
C {lab_pin.sym} 220 30 2 0 {name=l19 lab=INTB}
C {lab_pin.sym} 220 0 2 0 {name=l20 lab=VSS}
T {cross pair, area 1.25 um2} 310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M6 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l21 lab=LATB}
C {lab_pin.sym} -180 -230 2 0 {name=l22 lab=VDD}
C {lab_pin.sym} -180 -170 2 0 {name=l23 lab=LAT}
C {lab_pin.sym} -180 -200 2 0 {name=l24 lab=VDD}
T {cross pair, area 0.5 um2} -90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M7 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l25 lab=LAT}
C {lab_pin.sym} 220 -230 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} 220 -170 2 0 {name=l27 lab=LATB}
C {lab_pin.sym} 220 -200 2 0 {name=l28 lab=VDD}
T {cross pair, area 0.5 um2} 310 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -400 0 0 {name=l29 lab=SAE}
C {lab_pin.sym} -480 -430 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} -480 -370 2 0 {name=l31 lab=LAT}
C {lab_pin.sym} -480 -400 2 0 {name=l32 lab=VDD}
T {reset} -390 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -370 -400 0 0 {name=l33 lab=SAE}
C {lab_pin.sym} -330 -430 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} -330 -370 2 0 {name=l35 lab=INT}
C {lab_pin.sym} -330 -400 2 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 -400 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 370 -430 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} 370 -370 2 0 {name=l39 lab=INTB}
C {lab_pin.sym} 370 -400 2 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l41 lab=SAE}
C {lab_pin.sym} 520 -430 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 520 -370 2 0 {name=l43 lab=LATB}
C {lab_pin.sym} 520 -400 2 0 {name=l44 lab=VDD}
T {TRIM INVERTERS} 600 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=M200 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -460 0 0 {name=l45 lab=TRIM0}
C {lab_pin.sym} 720 -490 2 0 {name=l46 lab=VDD}
C {lab_pin.sym} 720 -430 2 0 {name=l47 lab=TRIMB0}
C {lab_pin.sym} 720 -460 2 0 {name=l48 lab=VDD}
T {W x1: holds its 1 capacitors} 810 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -340 0 0 {name=M201 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -340 0 0 {name=l49 lab=TRIM0}
C {lab_pin.sym} 720 -370 2 0 {name=l50 lab=TRIMB0}
C {lab_pin.sym} 720 -310 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 720 -340 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -460 0 0 {name=M202 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 -460 0 0 {name=l53 lab=TRIMB0}
C {lab_pin.sym} 970 -490 2 0 {name=l54 lab=VDD}
C {lab_pin.sym} 970 -430 2 0 {name=l55 lab=TRIMD0}
C {lab_pin.sym} 970 -460 2 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -340 0 0 {name=M203 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -340 0 0 {name=l57 lab=TRIMB0}
C {lab_pin.sym} 970 -370 2 0 {name=l58 lab=TRIMD0}
C {lab_pin.sym} 970 -310 2 0 {name=l59 lab=VSS}
C {lab_pin.sym} 970 -340 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -260 0 0 {name=M204 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -260 0 0 {name=l61 lab=TRIM1}
C {lab_pin.sym} 720 -290 2 0 {name=l62 lab=VDD}
C {lab_pin.sym} 720 -230 2 0 {name=l63 lab=TRIMB1}
C {lab_pin.sym} 720 -260 2 0 {name=l64 lab=VDD}
T {W x2: holds its 2 capacitors} 810 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -140 0 0 {name=M205 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -140 0 0 {name=l65 lab=TRIM1}
C {lab_pin.sym} 720 -170 2 0 {name=l66 lab=TRIMB1}
C {lab_pin.sym} 720 -110 2 0 {name=l67 lab=VSS}
C {lab_pin.sym} 720 -140 2 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -260 0 0 {name=M206 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 -260 0 0 {name=l69 lab=TRIMB1}
C {lab_pin.sym} 970 -290 2 0 {name=l70 lab=VDD}
C {lab_pin.sym} 970 -230 2 0 {name=l71 lab=TRIMD1}
C {lab_pin.sym} 970 -260 2 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -140 0 0 {name=M207 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -140 0 0 {name=l73 lab=TRIMB1}
C {lab_pin.sym} 970 -170 2 0 {name=l74 lab=TRIMD1}
C {lab_pin.sym} 970 -110 2 0 {name=l75 lab=VSS}
C {lab_pin.sym} 970 -140 2 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M208 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -60 0 0 {name=l77 lab=TRIM2}
C {lab_pin.sym} 720 -90 2 0 {name=l78 lab=VDD}
C {lab_pin.sym} 720 -30 2 0 {name=l79 lab=TRIMB2}
C {lab_pin.sym} 720 -60 2 0 {name=l80 lab=VDD}
T {W x4: holds its 4 capacitors} 810 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M209 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l81 lab=TRIM2}
C {lab_pin.sym} 720 30 2 0 {name=l82 lab=TRIMB2}
C {lab_pin.sym} 720 90 2 0 {name=l83 lab=VSS}
C {lab_pin.sym} 720 60 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -60 0 0 {name=M210 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 -60 0 0 {name=l85 lab=TRIMB2}
C {lab_pin.sym} 970 -90 2 0 {name=l86 lab=VDD}
C {lab_pin.sym} 970 -30 2 0 {name=l87 lab=TRIMD2}
C {lab_pin.sym} 970 -60 2 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 60 0 0 {name=M211 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 60 0 0 {name=l89 lab=TRIMB2}
C {lab_pin.sym} 970 30 2 0 {name=l90 lab=TRIMD2}
C {lab_pin.sym} 970 90 2 0 {name=l91 lab=VSS}
C {lab_pin.sym} 970 60 2 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 140 0 0 {name=M212 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 140 0 0 {name=l93 lab=TRIM3}
C {lab_pin.sym} 720 110 2 0 {name=l94 lab=VDD}
C {lab_pin.sym} 720 170 2 0 {name=l95 lab=TRIMB3}
C {lab_pin.sym} 720 140 2 0 {name=l96 lab=VDD}
T {W x8: holds its 8 capacitors} 810 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M213 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 260 0 0 {name=l97 lab=TRIM3}
C {lab_pin.sym} 720 230 2 0 {name=l98 lab=TRIMB3}
C {lab_pin.sym} 720 290 2 0 {name=l99 lab=VSS}
C {lab_pin.sym} 720 260 2 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 140 0 0 {name=M214 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 140 0 0 {name=l101 lab=TRIMB3}
C {lab_pin.sym} 970 110 2 0 {name=l102 lab=VDD}
C {lab_pin.sym} 970 170 2 0 {name=l103 lab=TRIMD3}
C {lab_pin.sym} 970 140 2 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 260 0 0 {name=M215 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 260 0 0 {name=l105 lab=TRIMB3}
C {lab_pin.sym} 970 230 2 0 {name=l106 lab=TRIMD3}
C {lab_pin.sym} 970 290 2 0 {name=l107 lab=VSS}
C {lab_pin.sym} 970 260 2 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 340 0 0 {name=M216 l=0.13u w=4.80u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 340 0 0 {name=l109 lab=TRIM4}
C {lab_pin.sym} 720 310 2 0 {name=l110 lab=VDD}
C {lab_pin.sym} 720 370 2 0 {name=l111 lab=TRIMB4}
C {lab_pin.sym} 720 340 2 0 {name=l112 lab=VDD}
T {W x16: holds its 16 capacitors} 810 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 460 0 0 {name=M217 l=0.13u w=2.40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 460 0 0 {name=l113 lab=TRIM4}
C {lab_pin.sym} 720 430 2 0 {name=l114 lab=TRIMB4}
C {lab_pin.sym} 720 490 2 0 {name=l115 lab=VSS}
C {lab_pin.sym} 720 460 2 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 340 0 0 {name=M218 l=0.13u w=4.80u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 340 0 0 {name=l117 lab=TRIMB4}
C {lab_pin.sym} 970 310 2 0 {name=l118 lab=VDD}
C {lab_pin.sym} 970 370 2 0 {name=l119 lab=TRIMD4}
C {lab_pin.sym} 970 340 2 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 460 0 0 {name=M219 l=0.13u w=2.40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 460 0 0 {name=l121 lab=TRIMB4}
C {lab_pin.sym} 970 430 2 0 {name=l122 lab=TRIMD4}
C {lab_pin.sym} 970 490 2 0 {name=l123 lab=VSS}
C {lab_pin.sym} 970 460 2 0 {name=l124 lab=VSS}
T {TRIM CAPACITORS} 1200 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=M100 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l125 lab=INT}
C {lab_pin.sym} 1320 -430 2 0 {name=l126 lab=TRIMB0}
C {lab_pin.sym} 1320 -370 2 0 {name=l127 lab=TRIMB0}
C {lab_pin.sym} 1320 -400 2 0 {name=l128 lab=VSS}
T {W 0.6u L 0.2u: trim unit, L raised from 0.13u to reach +/-31 mV at slow_cold on the drawn INT/INTB} 1410 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -290 0 0 {name=M101 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -290 0 0 {name=l129 lab=INTB}
C {lab_pin.sym} 1320 -320 2 0 {name=l130 lab=TRIMD0}
C {lab_pin.sym} 1320 -260 2 0 {name=l131 lab=TRIMD0}
C {lab_pin.sym} 1320 -290 2 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=M102 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -160 0 0 {name=l133 lab=INT}
C {lab_pin.sym} 1320 -190 2 0 {name=l134 lab=TRIMB1}
C {lab_pin.sym} 1320 -130 2 0 {name=l135 lab=TRIMB1}
C {lab_pin.sym} 1320 -160 2 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -160 0 0 {name=M103 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -160 0 0 {name=l137 lab=INT}
C {lab_pin.sym} 1440 -190 2 0 {name=l138 lab=TRIMB1}
C {lab_pin.sym} 1440 -130 2 0 {name=l139 lab=TRIMB1}
C {lab_pin.sym} 1440 -160 2 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -50 0 0 {name=M104 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -50 0 0 {name=l141 lab=INTB}
C {lab_pin.sym} 1320 -80 2 0 {name=l142 lab=TRIMD1}
C {lab_pin.sym} 1320 -20 2 0 {name=l143 lab=TRIMD1}
C {lab_pin.sym} 1320 -50 2 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -50 0 0 {name=M105 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -50 0 0 {name=l145 lab=INTB}
C {lab_pin.sym} 1440 -80 2 0 {name=l146 lab=TRIMD1}
C {lab_pin.sym} 1440 -20 2 0 {name=l147 lab=TRIMD1}
C {lab_pin.sym} 1440 -50 2 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 0 0 {name=M106 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 80 0 0 {name=l149 lab=INT}
C {lab_pin.sym} 1320 50 2 0 {name=l150 lab=TRIMB2}
C {lab_pin.sym} 1320 110 2 0 {name=l151 lab=TRIMB2}
C {lab_pin.sym} 1320 80 2 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 80 0 0 {name=M107 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 80 0 0 {name=l153 lab=INT}
C {lab_pin.sym} 1440 50 2 0 {name=l154 lab=TRIMB2}
C {lab_pin.sym} 1440 110 2 0 {name=l155 lab=TRIMB2}
C {lab_pin.sym} 1440 80 2 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 80 0 0 {name=M108 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 80 0 0 {name=l157 lab=INT}
C {lab_pin.sym} 1560 50 2 0 {name=l158 lab=TRIMB2}
C {lab_pin.sym} 1560 110 2 0 {name=l159 lab=TRIMB2}
C {lab_pin.sym} 1560 80 2 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 80 0 0 {name=M109 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 80 0 0 {name=l161 lab=INT}
C {lab_pin.sym} 1680 50 2 0 {name=l162 lab=TRIMB2}
C {lab_pin.sym} 1680 110 2 0 {name=l163 lab=TRIMB2}
C {lab_pin.sym} 1680 80 2 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 190 0 0 {name=M110 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l165 lab=INTB}
C {lab_pin.sym} 1320 160 2 0 {name=l166 lab=TRIMD2}
C {lab_pin.sym} 1320 220 2 0 {name=l167 lab=TRIMD2}
C {lab_pin.sym} 1320 190 2 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 190 0 0 {name=M111 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 190 0 0 {name=l169 lab=INTB}
C {lab_pin.sym} 1440 160 2 0 {name=l170 lab=TRIMD2}
C {lab_pin.sym} 1440 220 2 0 {name=l171 lab=TRIMD2}
C {lab_pin.sym} 1440 190 2 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 190 0 0 {name=M112 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l173 lab=INTB}
C {lab_pin.sym} 1560 160 2 0 {name=l174 lab=TRIMD2}
C {lab_pin.sym} 1560 220 2 0 {name=l175 lab=TRIMD2}
C {lab_pin.sym} 1560 190 2 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 190 0 0 {name=M113 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 190 0 0 {name=l177 lab=INTB}
C {lab_pin.sym} 1680 160 2 0 {name=l178 lab=TRIMD2}
C {lab_pin.sym} 1680 220 2 0 {name=l179 lab=TRIMD2}
C {lab_pin.sym} 1680 190 2 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=M114 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 320 0 0 {name=l181 lab=INT}
C {lab_pin.sym} 1320 290 2 0 {name=l182 lab=TRIMB3}
C {lab_pin.sym} 1320 350 2 0 {name=l183 lab=TRIMB3}
C {lab_pin.sym} 1320 320 2 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 320 0 0 {name=M115 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 320 0 0 {name=l185 lab=INT}
C {lab_pin.sym} 1440 290 2 0 {name=l186 lab=TRIMB3}
C {lab_pin.sym} 1440 350 2 0 {name=l187 lab=TRIMB3}
C {lab_pin.sym} 1440 320 2 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=M116 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 320 0 0 {name=l189 lab=INT}
C {lab_pin.sym} 1560 290 2 0 {name=l190 lab=TRIMB3}
C {lab_pin.sym} 1560 350 2 0 {name=l191 lab=TRIMB3}
C {lab_pin.sym} 1560 320 2 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 320 0 0 {name=M117 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 320 0 0 {name=l193 lab=INT}
C {lab_pin.sym} 1680 290 2 0 {name=l194 lab=TRIMB3}
C {lab_pin.sym} 1680 350 2 0 {name=l195 lab=TRIMB3}
C {lab_pin.sym} 1680 320 2 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 320 0 0 {name=M118 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 320 0 0 {name=l197 lab=INT}
C {lab_pin.sym} 1800 290 2 0 {name=l198 lab=TRIMB3}
C {lab_pin.sym} 1800 350 2 0 {name=l199 lab=TRIMB3}
C {lab_pin.sym} 1800 320 2 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=M119 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 320 0 0 {name=l201 lab=INT}
C {lab_pin.sym} 1920 290 2 0 {name=l202 lab=TRIMB3}
C {lab_pin.sym} 1920 350 2 0 {name=l203 lab=TRIMB3}
C {lab_pin.sym} 1920 320 2 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 320 0 0 {name=M120 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 320 0 0 {name=l205 lab=INT}
C {lab_pin.sym} 2040 290 2 0 {name=l206 lab=TRIMB3}
C {lab_pin.sym} 2040 350 2 0 {name=l207 lab=TRIMB3}
C {lab_pin.sym} 2040 320 2 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 320 0 0 {name=M121 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 320 0 0 {name=l209 lab=INT}
C {lab_pin.sym} 2160 290 2 0 {name=l210 lab=TRIMB3}
C {lab_pin.sym} 2160 350 2 0 {name=l211 lab=TRIMB3}
C {lab_pin.sym} 2160 320 2 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 430 0 0 {name=M122 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l213 lab=INTB}
C {lab_pin.sym} 1320 400 2 0 {name=l214 lab=TRIMD3}
C {lab_pin.sym} 1320 460 2 0 {name=l215 lab=TRIMD3}
C {lab_pin.sym} 1320 430 2 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 430 0 0 {name=M123 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 430 0 0 {name=l217 lab=INTB}
C {lab_pin.sym} 1440 400 2 0 {name=l218 lab=TRIMD3}
C {lab_pin.sym} 1440 460 2 0 {name=l219 lab=TRIMD3}
C {lab_pin.sym} 1440 430 2 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 430 0 0 {name=M124 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l221 lab=INTB}
C {lab_pin.sym} 1560 400 2 0 {name=l222 lab=TRIMD3}
C {lab_pin.sym} 1560 460 2 0 {name=l223 lab=TRIMD3}
C {lab_pin.sym} 1560 430 2 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 430 0 0 {name=M125 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 430 0 0 {name=l225 lab=INTB}
C {lab_pin.sym} 1680 400 2 0 {name=l226 lab=TRIMD3}
C {lab_pin.sym} 1680 460 2 0 {name=l227 lab=TRIMD3}
C {lab_pin.sym} 1680 430 2 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 430 0 0 {name=M126 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l229 lab=INTB}
C {lab_pin.sym} 1800 400 2 0 {name=l230 lab=TRIMD3}
C {lab_pin.sym} 1800 460 2 0 {name=l231 lab=TRIMD3}
C {lab_pin.sym} 1800 430 2 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 430 0 0 {name=M127 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 430 0 0 {name=l233 lab=INTB}
C {lab_pin.sym} 1920 400 2 0 {name=l234 lab=TRIMD3}
C {lab_pin.sym} 1920 460 2 0 {name=l235 lab=TRIMD3}
C {lab_pin.sym} 1920 430 2 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 430 0 0 {name=M128 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 430 0 0 {name=l237 lab=INTB}
C {lab_pin.sym} 2040 400 2 0 {name=l238 lab=TRIMD3}
C {lab_pin.sym} 2040 460 2 0 {name=l239 lab=TRIMD3}
C {lab_pin.sym} 2040 430 2 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 430 0 0 {name=M129 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l241 lab=INTB}
C {lab_pin.sym} 2160 400 2 0 {name=l242 lab=TRIMD3}
C {lab_pin.sym} 2160 460 2 0 {name=l243 lab=TRIMD3}
C {lab_pin.sym} 2160 430 2 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=M130 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 560 0 0 {name=l245 lab=INT}
C {lab_pin.sym} 1320 530 2 0 {name=l246 lab=TRIMB4}
C {lab_pin.sym} 1320 590 2 0 {name=l247 lab=TRIMB4}
C {lab_pin.sym} 1320 560 2 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 560 0 0 {name=M131 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 560 0 0 {name=l249 lab=INT}
C {lab_pin.sym} 1440 530 2 0 {name=l250 lab=TRIMB4}
C {lab_pin.sym} 1440 590 2 0 {name=l251 lab=TRIMB4}
C {lab_pin.sym} 1440 560 2 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 560 0 0 {name=M132 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 560 0 0 {name=l253 lab=INT}
C {lab_pin.sym} 1560 530 2 0 {name=l254 lab=TRIMB4}
C {lab_pin.sym} 1560 590 2 0 {name=l255 lab=TRIMB4}
C {lab_pin.sym} 1560 560 2 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 560 0 0 {name=M133 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 560 0 0 {name=l257 lab=INT}
C {lab_pin.sym} 1680 530 2 0 {name=l258 lab=TRIMB4}
C {lab_pin.sym} 1680 590 2 0 {name=l259 lab=TRIMB4}
C {lab_pin.sym} 1680 560 2 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 560 0 0 {name=M134 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 560 0 0 {name=l261 lab=INT}
C {lab_pin.sym} 1800 530 2 0 {name=l262 lab=TRIMB4}
C {lab_pin.sym} 1800 590 2 0 {name=l263 lab=TRIMB4}
C {lab_pin.sym} 1800 560 2 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 560 0 0 {name=M135 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 560 0 0 {name=l265 lab=INT}
C {lab_pin.sym} 1920 530 2 0 {name=l266 lab=TRIMB4}
C {lab_pin.sym} 1920 590 2 0 {name=l267 lab=TRIMB4}
C {lab_pin.sym} 1920 560 2 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 560 0 0 {name=M136 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 560 0 0 {name=l269 lab=INT}
C {lab_pin.sym} 2040 530 2 0 {name=l270 lab=TRIMB4}
C {lab_pin.sym} 2040 590 2 0 {name=l271 lab=TRIMB4}
C {lab_pin.sym} 2040 560 2 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 560 0 0 {name=M137 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 560 0 0 {name=l273 lab=INT}
C {lab_pin.sym} 2160 530 2 0 {name=l274 lab=TRIMB4}
C {lab_pin.sym} 2160 590 2 0 {name=l275 lab=TRIMB4}
C {lab_pin.sym} 2160 560 2 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 560 0 0 {name=M138 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 560 0 0 {name=l277 lab=INT}
C {lab_pin.sym} 2280 530 2 0 {name=l278 lab=TRIMB4}
C {lab_pin.sym} 2280 590 2 0 {name=l279 lab=TRIMB4}
C {lab_pin.sym} 2280 560 2 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 560 0 0 {name=M139 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 560 0 0 {name=l281 lab=INT}
C {lab_pin.sym} 2400 530 2 0 {name=l282 lab=TRIMB4}
C {lab_pin.sym} 2400 590 2 0 {name=l283 lab=TRIMB4}
C {lab_pin.sym} 2400 560 2 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 560 0 0 {name=M140 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 560 0 0 {name=l285 lab=INT}
C {lab_pin.sym} 2520 530 2 0 {name=l286 lab=TRIMB4}
C {lab_pin.sym} 2520 590 2 0 {name=l287 lab=TRIMB4}
C {lab_pin.sym} 2520 560 2 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 560 0 0 {name=M141 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 560 0 0 {name=l289 lab=INT}
C {lab_pin.sym} 2640 530 2 0 {name=l290 lab=TRIMB4}
C {lab_pin.sym} 2640 590 2 0 {name=l291 lab=TRIMB4}
C {lab_pin.sym} 2640 560 2 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 560 0 0 {name=M142 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 560 0 0 {name=l293 lab=INT}
C {lab_pin.sym} 2760 530 2 0 {name=l294 lab=TRIMB4}
C {lab_pin.sym} 2760 590 2 0 {name=l295 lab=TRIMB4}
C {lab_pin.sym} 2760 560 2 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 560 0 0 {name=M143 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 560 0 0 {name=l297 lab=INT}
C {lab_pin.sym} 2880 530 2 0 {name=l298 lab=TRIMB4}
C {lab_pin.sym} 2880 590 2 0 {name=l299 lab=TRIMB4}
C {lab_pin.sym} 2880 560 2 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 560 0 0 {name=M144 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 560 0 0 {name=l301 lab=INT}
C {lab_pin.sym} 3000 530 2 0 {name=l302 lab=TRIMB4}
C {lab_pin.sym} 3000 590 2 0 {name=l303 lab=TRIMB4}
C {lab_pin.sym} 3000 560 2 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 560 0 0 {name=M145 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 560 0 0 {name=l305 lab=INT}
C {lab_pin.sym} 3120 530 2 0 {name=l306 lab=TRIMB4}
C {lab_pin.sym} 3120 590 2 0 {name=l307 lab=TRIMB4}
C {lab_pin.sym} 3120 560 2 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 670 0 0 {name=M146 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l309 lab=INTB}
C {lab_pin.sym} 1320 640 2 0 {name=l310 lab=TRIMD4}
C {lab_pin.sym} 1320 700 2 0 {name=l311 lab=TRIMD4}
C {lab_pin.sym} 1320 670 2 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 670 0 0 {name=M147 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l313 lab=INTB}
C {lab_pin.sym} 1440 640 2 0 {name=l314 lab=TRIMD4}
C {lab_pin.sym} 1440 700 2 0 {name=l315 lab=TRIMD4}
C {lab_pin.sym} 1440 670 2 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 670 0 0 {name=M148 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l317 lab=INTB}
C {lab_pin.sym} 1560 640 2 0 {name=l318 lab=TRIMD4}
C {lab_pin.sym} 1560 700 2 0 {name=l319 lab=TRIMD4}
C {lab_pin.sym} 1560 670 2 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 670 0 0 {name=M149 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 670 0 0 {name=l321 lab=INTB}
C {lab_pin.sym} 1680 640 2 0 {name=l322 lab=TRIMD4}
C {lab_pin.sym} 1680 700 2 0 {name=l323 lab=TRIMD4}
C {lab_pin.sym} 1680 670 2 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 670 0 0 {name=M150 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 670 0 0 {name=l325 lab=INTB}
C {lab_pin.sym} 1800 640 2 0 {name=l326 lab=TRIMD4}
C {lab_pin.sym} 1800 700 2 0 {name=l327 lab=TRIMD4}
C {lab_pin.sym} 1800 670 2 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 670 0 0 {name=M151 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 670 0 0 {name=l329 lab=INTB}
C {lab_pin.sym} 1920 640 2 0 {name=l330 lab=TRIMD4}
C {lab_pin.sym} 1920 700 2 0 {name=l331 lab=TRIMD4}
C {lab_pin.sym} 1920 670 2 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 670 0 0 {name=M152 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l333 lab=INTB}
C {lab_pin.sym} 2040 640 2 0 {name=l334 lab=TRIMD4}
C {lab_pin.sym} 2040 700 2 0 {name=l335 lab=TRIMD4}
C {lab_pin.sym} 2040 670 2 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 670 0 0 {name=M153 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l337 lab=INTB}
C {lab_pin.sym} 2160 640 2 0 {name=l338 lab=TRIMD4}
C {lab_pin.sym} 2160 700 2 0 {name=l339 lab=TRIMD4}
C {lab_pin.sym} 2160 670 2 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 670 0 0 {name=M154 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 670 0 0 {name=l341 lab=INTB}
C {lab_pin.sym} 2280 640 2 0 {name=l342 lab=TRIMD4}
C {lab_pin.sym} 2280 700 2 0 {name=l343 lab=TRIMD4}
C {lab_pin.sym} 2280 670 2 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 670 0 0 {name=M155 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 670 0 0 {name=l345 lab=INTB}
C {lab_pin.sym} 2400 640 2 0 {name=l346 lab=TRIMD4}
C {lab_pin.sym} 2400 700 2 0 {name=l347 lab=TRIMD4}
C {lab_pin.sym} 2400 670 2 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 670 0 0 {name=M156 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 670 0 0 {name=l349 lab=INTB}
C {lab_pin.sym} 2520 640 2 0 {name=l350 lab=TRIMD4}
C {lab_pin.sym} 2520 700 2 0 {name=l351 lab=TRIMD4}
C {lab_pin.sym} 2520 670 2 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 670 0 0 {name=M157 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 670 0 0 {name=l353 lab=INTB}
C {lab_pin.sym} 2640 640 2 0 {name=l354 lab=TRIMD4}
C {lab_pin.sym} 2640 700 2 0 {name=l355 lab=TRIMD4}
C {lab_pin.sym} 2640 670 2 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 670 0 0 {name=M158 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 670 0 0 {name=l357 lab=INTB}
C {lab_pin.sym} 2760 640 2 0 {name=l358 lab=TRIMD4}
C {lab_pin.sym} 2760 700 2 0 {name=l359 lab=TRIMD4}
C {lab_pin.sym} 2760 670 2 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 670 0 0 {name=M159 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 670 0 0 {name=l361 lab=INTB}
C {lab_pin.sym} 2880 640 2 0 {name=l362 lab=TRIMD4}
C {lab_pin.sym} 2880 700 2 0 {name=l363 lab=TRIMD4}
C {lab_pin.sym} 2880 670 2 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 670 0 0 {name=M160 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 670 0 0 {name=l365 lab=INTB}
C {lab_pin.sym} 3000 640 2 0 {name=l366 lab=TRIMD4}
C {lab_pin.sym} 3000 700 2 0 {name=l367 lab=TRIMD4}
C {lab_pin.sym} 3000 670 2 0 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 670 0 0 {name=M161 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 670 0 0 {name=l369 lab=INTB}
C {lab_pin.sym} 3120 640 2 0 {name=l370 lab=TRIMD4}
C {lab_pin.sym} 3120 700 2 0 {name=l371 lab=TRIMD4}
C {lab_pin.sym} 3120 670 2 0 {name=l372 lab=VSS}
T {LATCH INPUT INVERTERS} -2000 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -300 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1820 -300 0 0 {name=l421 lab=LAT}
C {lab_pin.sym} -1780 -330 2 0 {name=l422 lab=VDD}
C {lab_pin.sym} -1780 -270 2 0 {name=l423 lab=SET}
C {lab_pin.sym} -1780 -300 2 0 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 -150 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1820 -150 0 0 {name=l425 lab=LAT}
C {lab_pin.sym} -1780 -180 2 0 {name=l426 lab=SET}
C {lab_pin.sym} -1780 -120 2 0 {name=l427 lab=VSS}
C {lab_pin.sym} -1780 -150 2 0 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 100 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1820 100 0 0 {name=l429 lab=LATB}
C {lab_pin.sym} -1780 70 2 0 {name=l430 lab=VDD}
C {lab_pin.sym} -1780 130 2 0 {name=l431 lab=RESET}
C {lab_pin.sym} -1780 100 2 0 {name=l432 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 250 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1820 250 0 0 {name=l433 lab=LATB}
C {lab_pin.sym} -1780 220 2 0 {name=l434 lab=RESET}
C {lab_pin.sym} -1780 280 2 0 {name=l435 lab=VSS}
C {lab_pin.sym} -1780 250 2 0 {name=l436 lab=VSS}
T {The inverters keep the latch off LAT and LATB, because the gate load
of a latch that sits on them depends on its state and repeats the last decision.} -2000 380 0 0 0.2 0.2 {}
T {SR LATCH} -1500 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -300 0 0 {name=M40 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -300 0 0 {name=l373 lab=RESET}
C {lab_pin.sym} -1280 -330 2 0 {name=l374 lab=QSTACK}
C {lab_pin.sym} -1280 -270 2 0 {name=l375 lab=Q}
C {lab_pin.sym} -1280 -300 2 0 {name=l376 lab=VDD}
T {NOR, Q side, W 1.2u: two in series} -1190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -300 0 0 {name=M41 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -300 0 0 {name=l377 lab=QB}
C {lab_pin.sym} -1080 -330 2 0 {name=l378 lab=VDD}
C {lab_pin.sym} -1080 -270 2 0 {name=l379 lab=QSTACK}
C {lab_pin.sym} -1080 -300 2 0 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -150 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 -150 0 0 {name=l381 lab=RESET}
C {lab_pin.sym} -1180 -180 2 0 {name=l382 lab=Q}
C {lab_pin.sym} -1180 -120 2 0 {name=l383 lab=VSS}
C {lab_pin.sym} -1180 -150 2 0 {name=l384 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -50 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 -50 0 0 {name=l385 lab=QB}
C {lab_pin.sym} -1180 -80 2 0 {name=l386 lab=Q}
C {lab_pin.sym} -1180 -20 2 0 {name=l387 lab=VSS}
C {lab_pin.sym} -1180 -50 2 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 100 0 0 {name=M44 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 100 0 0 {name=l389 lab=SET}
C {lab_pin.sym} -1280 70 2 0 {name=l390 lab=QBSTACK}
C {lab_pin.sym} -1280 130 2 0 {name=l391 lab=QB}
C {lab_pin.sym} -1280 100 2 0 {name=l392 lab=VDD}
T {NOR, QB side, as the Q side} -1190 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 100 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 100 0 0 {name=l393 lab=Q}
C {lab_pin.sym} -1080 70 2 0 {name=l394 lab=VDD}
C {lab_pin.sym} -1080 130 2 0 {name=l395 lab=QBSTACK}
C {lab_pin.sym} -1080 100 2 0 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 250 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 250 0 0 {name=l397 lab=SET}
C {lab_pin.sym} -1180 220 2 0 {name=l398 lab=QB}
C {lab_pin.sym} -1180 280 2 0 {name=l399 lab=VSS}
C {lab_pin.sym} -1180 250 2 0 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 350 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 350 0 0 {name=l401 lab=Q}
C {lab_pin.sym} -1180 320 2 0 {name=l402 lab=QB}
C {lab_pin.sym} -1180 380 2 0 {name=l403 lab=VSS}
C {lab_pin.sym} -1180 350 2 0 {name=l404 lab=VSS}
T {DOUT DRIVER} -1500 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 650 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 650 0 0 {name=l405 lab=Q}
C {lab_pin.sym} -1280 620 2 0 {name=l406 lab=VDD}
C {lab_pin.sym} -1280 680 2 0 {name=l407 lab=DRIVE}
C {lab_pin.sym} -1280 650 2 0 {name=l408 lab=VDD}
T {fan-out 3 from Q} -1190 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 800 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 800 0 0 {name=l409 lab=Q}
C {lab_pin.sym} -1280 770 2 0 {name=l410 lab=DRIVE}
C {lab_pin.sym} -1280 830 2 0 {name=l411 lab=VSS}
C {lab_pin.sym} -1280 800 2 0 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 650 0 0 {name=M52 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 650 0 0 {name=l413 lab=DRIVE}
C {lab_pin.sym} -980 620 2 0 {name=l414 lab=VDD}
C {lab_pin.sym} -980 680 2 0 {name=l415 lab=DOUT}
C {lab_pin.sym} -980 650 2 0 {name=l416 lab=VDD}
T {buf_1 plus 10 fF} -890 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 800 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 800 0 0 {name=l417 lab=DRIVE}
C {lab_pin.sym} -980 770 2 0 {name=l418 lab=DOUT}
C {lab_pin.sym} -980 830 2 0 {name=l419 lab=VSS}
C {lab_pin.sym} -980 800 2 0 {name=l420 lab=VSS}
T {ROUNDING LOAD} 1200 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=M220 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 960 0 0 {name=l437 lab=CAL}
C {lab_pin.sym} 720 930 2 0 {name=l438 lab=VDD}
C {lab_pin.sym} 720 990 2 0 {name=l439 lab=CALB}
C {lab_pin.sym} 720 960 2 0 {name=l440 lab=VDD}
T {as the bit 0 inverter} 810 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1080 0 0 {name=M221 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1080 0 0 {name=l441 lab=CAL}
C {lab_pin.sym} 720 1050 2 0 {name=l442 lab=CALB}
C {lab_pin.sym} 720 1110 2 0 {name=l443 lab=VSS}
C {lab_pin.sym} 720 1080 2 0 {name=l444 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=M162 l=0.2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l445 lab=INTB}
C {lab_pin.sym} 1320 970 2 0 {name=l446 lab=CALB}
C {lab_pin.sym} 1320 1030 2 0 {name=l447 lab=CALB}
C {lab_pin.sym} 1320 1000 2 0 {name=l448 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1140 0 0 {name=M163 l=0.2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1140 0 0 {name=l449 lab=INT}
C {lab_pin.sym} 1320 1110 2 0 {name=l450 lab=VDD}
C {lab_pin.sym} 1320 1170 2 0 {name=l451 lab=VDD}
C {lab_pin.sym} 1320 1140 2 0 {name=l452 lab=VSS}
T {held off, matches M162's off state on INT} 1410 1120 0 0 0.2 0.2 {}
T {W 0.75u: 1.25 units on INTB while CAL is high. One unit is half a code step, and one unit alone left the residual of a read up to a quarter of a step low at the hot corners} 1410 980 0 0 0.2 0.2 {}
