Secalis model bench, mismatch draws of the read cell, the replica cells and the detect inverter

* secalis/model_bench.py places the corner's header, with the kit's mismatch section of the
* corner's process, the cells and the detect inverter of timing_control above these lines.
* Each instance draws its own mismatch, so every copy is an instance of its own.

* SUPPLY
vdd vdd 0 {vdd}

* READ CELLS
* Q at 0, so BL carries the read current, both bitlines at VDD and the wordline swept
vwl wl 0 0
vcell0 cell_bl0 0 {vdd}
xcell0 cell_bl0 vdd wl vdd 0 bitcell
vcell1 cell_bl1 0 {vdd}
xcell1 cell_bl1 vdd wl vdd 0 bitcell
vcell2 cell_bl2 0 {vdd}
xcell2 cell_bl2 vdd wl vdd 0 bitcell
vcell3 cell_bl3 0 {vdd}
xcell3 cell_bl3 vdd wl vdd 0 bitcell
vcell4 cell_bl4 0 {vdd}
xcell4 cell_bl4 vdd wl vdd 0 bitcell
vcell5 cell_bl5 0 {vdd}
xcell5 cell_bl5 vdd wl vdd 0 bitcell
vcell6 cell_bl6 0 {vdd}
xcell6 cell_bl6 vdd wl vdd 0 bitcell
vcell7 cell_bl7 0 {vdd}
xcell7 cell_bl7 vdd wl vdd 0 bitcell
vcell8 cell_bl8 0 {vdd}
xcell8 cell_bl8 vdd wl vdd 0 bitcell
vcell9 cell_bl9 0 {vdd}
xcell9 cell_bl9 vdd wl vdd 0 bitcell
vcell10 cell_bl10 0 {vdd}
xcell10 cell_bl10 vdd wl vdd 0 bitcell
vcell11 cell_bl11 0 {vdd}
xcell11 cell_bl11 vdd wl vdd 0 bitcell
vcell12 cell_bl12 0 {vdd}
xcell12 cell_bl12 vdd wl vdd 0 bitcell
vcell13 cell_bl13 0 {vdd}
xcell13 cell_bl13 vdd wl vdd 0 bitcell
vcell14 cell_bl14 0 {vdd}
xcell14 cell_bl14 vdd wl vdd 0 bitcell
vcell15 cell_bl15 0 {vdd}
xcell15 cell_bl15 vdd wl vdd 0 bitcell
vcell16 cell_bl16 0 {vdd}
xcell16 cell_bl16 vdd wl vdd 0 bitcell
vcell17 cell_bl17 0 {vdd}
xcell17 cell_bl17 vdd wl vdd 0 bitcell
vcell18 cell_bl18 0 {vdd}
xcell18 cell_bl18 vdd wl vdd 0 bitcell
vcell19 cell_bl19 0 {vdd}
xcell19 cell_bl19 vdd wl vdd 0 bitcell
vcell20 cell_bl20 0 {vdd}
xcell20 cell_bl20 vdd wl vdd 0 bitcell
vcell21 cell_bl21 0 {vdd}
xcell21 cell_bl21 vdd wl vdd 0 bitcell
vcell22 cell_bl22 0 {vdd}
xcell22 cell_bl22 vdd wl vdd 0 bitcell
vcell23 cell_bl23 0 {vdd}
xcell23 cell_bl23 vdd wl vdd 0 bitcell
vcell24 cell_bl24 0 {vdd}
xcell24 cell_bl24 vdd wl vdd 0 bitcell
vcell25 cell_bl25 0 {vdd}
xcell25 cell_bl25 vdd wl vdd 0 bitcell
vcell26 cell_bl26 0 {vdd}
xcell26 cell_bl26 vdd wl vdd 0 bitcell
vcell27 cell_bl27 0 {vdd}
xcell27 cell_bl27 vdd wl vdd 0 bitcell
vcell28 cell_bl28 0 {vdd}
xcell28 cell_bl28 vdd wl vdd 0 bitcell
vcell29 cell_bl29 0 {vdd}
xcell29 cell_bl29 vdd wl vdd 0 bitcell
vcell30 cell_bl30 0 {vdd}
xcell30 cell_bl30 vdd wl vdd 0 bitcell
vcell31 cell_bl31 0 {vdd}
xcell31 cell_bl31 vdd wl vdd 0 bitcell
vcell32 cell_bl32 0 {vdd}
xcell32 cell_bl32 vdd wl vdd 0 bitcell
vcell33 cell_bl33 0 {vdd}
xcell33 cell_bl33 vdd wl vdd 0 bitcell
vcell34 cell_bl34 0 {vdd}
xcell34 cell_bl34 vdd wl vdd 0 bitcell
vcell35 cell_bl35 0 {vdd}
xcell35 cell_bl35 vdd wl vdd 0 bitcell
vcell36 cell_bl36 0 {vdd}
xcell36 cell_bl36 vdd wl vdd 0 bitcell
vcell37 cell_bl37 0 {vdd}
xcell37 cell_bl37 vdd wl vdd 0 bitcell
vcell38 cell_bl38 0 {vdd}
xcell38 cell_bl38 vdd wl vdd 0 bitcell
vcell39 cell_bl39 0 {vdd}
xcell39 cell_bl39 vdd wl vdd 0 bitcell

* REPLICA CELLS
* Three cells on each replica bitline, held at VDD, on the same swept wordline
vreplica0 replica_bl0 0 {vdd}
xreplica0_0 replica_bl0 replica_blb0 wl vdd 0 replica_cell
xreplica0_1 replica_bl0 replica_blb0 wl vdd 0 replica_cell
xreplica0_2 replica_bl0 replica_blb0 wl vdd 0 replica_cell
vreplica1 replica_bl1 0 {vdd}
xreplica1_0 replica_bl1 replica_blb1 wl vdd 0 replica_cell
xreplica1_1 replica_bl1 replica_blb1 wl vdd 0 replica_cell
xreplica1_2 replica_bl1 replica_blb1 wl vdd 0 replica_cell
vreplica2 replica_bl2 0 {vdd}
xreplica2_0 replica_bl2 replica_blb2 wl vdd 0 replica_cell
xreplica2_1 replica_bl2 replica_blb2 wl vdd 0 replica_cell
xreplica2_2 replica_bl2 replica_blb2 wl vdd 0 replica_cell
vreplica3 replica_bl3 0 {vdd}
xreplica3_0 replica_bl3 replica_blb3 wl vdd 0 replica_cell
xreplica3_1 replica_bl3 replica_blb3 wl vdd 0 replica_cell
xreplica3_2 replica_bl3 replica_blb3 wl vdd 0 replica_cell
vreplica4 replica_bl4 0 {vdd}
xreplica4_0 replica_bl4 replica_blb4 wl vdd 0 replica_cell
xreplica4_1 replica_bl4 replica_blb4 wl vdd 0 replica_cell
xreplica4_2 replica_bl4 replica_blb4 wl vdd 0 replica_cell
vreplica5 replica_bl5 0 {vdd}
xreplica5_0 replica_bl5 replica_blb5 wl vdd 0 replica_cell
xreplica5_1 replica_bl5 replica_blb5 wl vdd 0 replica_cell
xreplica5_2 replica_bl5 replica_blb5 wl vdd 0 replica_cell
vreplica6 replica_bl6 0 {vdd}
xreplica6_0 replica_bl6 replica_blb6 wl vdd 0 replica_cell
xreplica6_1 replica_bl6 replica_blb6 wl vdd 0 replica_cell
xreplica6_2 replica_bl6 replica_blb6 wl vdd 0 replica_cell
vreplica7 replica_bl7 0 {vdd}
xreplica7_0 replica_bl7 replica_blb7 wl vdd 0 replica_cell
xreplica7_1 replica_bl7 replica_blb7 wl vdd 0 replica_cell
xreplica7_2 replica_bl7 replica_blb7 wl vdd 0 replica_cell
vreplica8 replica_bl8 0 {vdd}
xreplica8_0 replica_bl8 replica_blb8 wl vdd 0 replica_cell
xreplica8_1 replica_bl8 replica_blb8 wl vdd 0 replica_cell
xreplica8_2 replica_bl8 replica_blb8 wl vdd 0 replica_cell
vreplica9 replica_bl9 0 {vdd}
xreplica9_0 replica_bl9 replica_blb9 wl vdd 0 replica_cell
xreplica9_1 replica_bl9 replica_blb9 wl vdd 0 replica_cell
xreplica9_2 replica_bl9 replica_blb9 wl vdd 0 replica_cell
vreplica10 replica_bl10 0 {vdd}
xreplica10_0 replica_bl10 replica_blb10 wl vdd 0 replica_cell
xreplica10_1 replica_bl10 replica_blb10 wl vdd 0 replica_cell
xreplica10_2 replica_bl10 replica_blb10 wl vdd 0 replica_cell
vreplica11 replica_bl11 0 {vdd}
xreplica11_0 replica_bl11 replica_blb11 wl vdd 0 replica_cell
xreplica11_1 replica_bl11 replica_blb11 wl vdd 0 replica_cell
xreplica11_2 replica_bl11 replica_blb11 wl vdd 0 replica_cell
vreplica12 replica_bl12 0 {vdd}
xreplica12_0 replica_bl12 replica_blb12 wl vdd 0 replica_cell
xreplica12_1 replica_bl12 replica_blb12 wl vdd 0 replica_cell
xreplica12_2 replica_bl12 replica_blb12 wl vdd 0 replica_cell
vreplica13 replica_bl13 0 {vdd}
xreplica13_0 replica_bl13 replica_blb13 wl vdd 0 replica_cell
xreplica13_1 replica_bl13 replica_blb13 wl vdd 0 replica_cell
xreplica13_2 replica_bl13 replica_blb13 wl vdd 0 replica_cell
vreplica14 replica_bl14 0 {vdd}
xreplica14_0 replica_bl14 replica_blb14 wl vdd 0 replica_cell
xreplica14_1 replica_bl14 replica_blb14 wl vdd 0 replica_cell
xreplica14_2 replica_bl14 replica_blb14 wl vdd 0 replica_cell
vreplica15 replica_bl15 0 {vdd}
xreplica15_0 replica_bl15 replica_blb15 wl vdd 0 replica_cell
xreplica15_1 replica_bl15 replica_blb15 wl vdd 0 replica_cell
xreplica15_2 replica_bl15 replica_blb15 wl vdd 0 replica_cell
vreplica16 replica_bl16 0 {vdd}
xreplica16_0 replica_bl16 replica_blb16 wl vdd 0 replica_cell
xreplica16_1 replica_bl16 replica_blb16 wl vdd 0 replica_cell
xreplica16_2 replica_bl16 replica_blb16 wl vdd 0 replica_cell
vreplica17 replica_bl17 0 {vdd}
xreplica17_0 replica_bl17 replica_blb17 wl vdd 0 replica_cell
xreplica17_1 replica_bl17 replica_blb17 wl vdd 0 replica_cell
xreplica17_2 replica_bl17 replica_blb17 wl vdd 0 replica_cell
vreplica18 replica_bl18 0 {vdd}
xreplica18_0 replica_bl18 replica_blb18 wl vdd 0 replica_cell
xreplica18_1 replica_bl18 replica_blb18 wl vdd 0 replica_cell
xreplica18_2 replica_bl18 replica_blb18 wl vdd 0 replica_cell
vreplica19 replica_bl19 0 {vdd}
xreplica19_0 replica_bl19 replica_blb19 wl vdd 0 replica_cell
xreplica19_1 replica_bl19 replica_blb19 wl vdd 0 replica_cell
xreplica19_2 replica_bl19 replica_blb19 wl vdd 0 replica_cell
vreplica20 replica_bl20 0 {vdd}
xreplica20_0 replica_bl20 replica_blb20 wl vdd 0 replica_cell
xreplica20_1 replica_bl20 replica_blb20 wl vdd 0 replica_cell
xreplica20_2 replica_bl20 replica_blb20 wl vdd 0 replica_cell
vreplica21 replica_bl21 0 {vdd}
xreplica21_0 replica_bl21 replica_blb21 wl vdd 0 replica_cell
xreplica21_1 replica_bl21 replica_blb21 wl vdd 0 replica_cell
xreplica21_2 replica_bl21 replica_blb21 wl vdd 0 replica_cell
vreplica22 replica_bl22 0 {vdd}
xreplica22_0 replica_bl22 replica_blb22 wl vdd 0 replica_cell
xreplica22_1 replica_bl22 replica_blb22 wl vdd 0 replica_cell
xreplica22_2 replica_bl22 replica_blb22 wl vdd 0 replica_cell
vreplica23 replica_bl23 0 {vdd}
xreplica23_0 replica_bl23 replica_blb23 wl vdd 0 replica_cell
xreplica23_1 replica_bl23 replica_blb23 wl vdd 0 replica_cell
xreplica23_2 replica_bl23 replica_blb23 wl vdd 0 replica_cell
vreplica24 replica_bl24 0 {vdd}
xreplica24_0 replica_bl24 replica_blb24 wl vdd 0 replica_cell
xreplica24_1 replica_bl24 replica_blb24 wl vdd 0 replica_cell
xreplica24_2 replica_bl24 replica_blb24 wl vdd 0 replica_cell
vreplica25 replica_bl25 0 {vdd}
xreplica25_0 replica_bl25 replica_blb25 wl vdd 0 replica_cell
xreplica25_1 replica_bl25 replica_blb25 wl vdd 0 replica_cell
xreplica25_2 replica_bl25 replica_blb25 wl vdd 0 replica_cell
vreplica26 replica_bl26 0 {vdd}
xreplica26_0 replica_bl26 replica_blb26 wl vdd 0 replica_cell
xreplica26_1 replica_bl26 replica_blb26 wl vdd 0 replica_cell
xreplica26_2 replica_bl26 replica_blb26 wl vdd 0 replica_cell
vreplica27 replica_bl27 0 {vdd}
xreplica27_0 replica_bl27 replica_blb27 wl vdd 0 replica_cell
xreplica27_1 replica_bl27 replica_blb27 wl vdd 0 replica_cell
xreplica27_2 replica_bl27 replica_blb27 wl vdd 0 replica_cell
vreplica28 replica_bl28 0 {vdd}
xreplica28_0 replica_bl28 replica_blb28 wl vdd 0 replica_cell
xreplica28_1 replica_bl28 replica_blb28 wl vdd 0 replica_cell
xreplica28_2 replica_bl28 replica_blb28 wl vdd 0 replica_cell
vreplica29 replica_bl29 0 {vdd}
xreplica29_0 replica_bl29 replica_blb29 wl vdd 0 replica_cell
xreplica29_1 replica_bl29 replica_blb29 wl vdd 0 replica_cell
xreplica29_2 replica_bl29 replica_blb29 wl vdd 0 replica_cell
vreplica30 replica_bl30 0 {vdd}
xreplica30_0 replica_bl30 replica_blb30 wl vdd 0 replica_cell
xreplica30_1 replica_bl30 replica_blb30 wl vdd 0 replica_cell
xreplica30_2 replica_bl30 replica_blb30 wl vdd 0 replica_cell
vreplica31 replica_bl31 0 {vdd}
xreplica31_0 replica_bl31 replica_blb31 wl vdd 0 replica_cell
xreplica31_1 replica_bl31 replica_blb31 wl vdd 0 replica_cell
xreplica31_2 replica_bl31 replica_blb31 wl vdd 0 replica_cell
vreplica32 replica_bl32 0 {vdd}
xreplica32_0 replica_bl32 replica_blb32 wl vdd 0 replica_cell
xreplica32_1 replica_bl32 replica_blb32 wl vdd 0 replica_cell
xreplica32_2 replica_bl32 replica_blb32 wl vdd 0 replica_cell
vreplica33 replica_bl33 0 {vdd}
xreplica33_0 replica_bl33 replica_blb33 wl vdd 0 replica_cell
xreplica33_1 replica_bl33 replica_blb33 wl vdd 0 replica_cell
xreplica33_2 replica_bl33 replica_blb33 wl vdd 0 replica_cell
vreplica34 replica_bl34 0 {vdd}
xreplica34_0 replica_bl34 replica_blb34 wl vdd 0 replica_cell
xreplica34_1 replica_bl34 replica_blb34 wl vdd 0 replica_cell
xreplica34_2 replica_bl34 replica_blb34 wl vdd 0 replica_cell
vreplica35 replica_bl35 0 {vdd}
xreplica35_0 replica_bl35 replica_blb35 wl vdd 0 replica_cell
xreplica35_1 replica_bl35 replica_blb35 wl vdd 0 replica_cell
xreplica35_2 replica_bl35 replica_blb35 wl vdd 0 replica_cell
vreplica36 replica_bl36 0 {vdd}
xreplica36_0 replica_bl36 replica_blb36 wl vdd 0 replica_cell
xreplica36_1 replica_bl36 replica_blb36 wl vdd 0 replica_cell
xreplica36_2 replica_bl36 replica_blb36 wl vdd 0 replica_cell
vreplica37 replica_bl37 0 {vdd}
xreplica37_0 replica_bl37 replica_blb37 wl vdd 0 replica_cell
xreplica37_1 replica_bl37 replica_blb37 wl vdd 0 replica_cell
xreplica37_2 replica_bl37 replica_blb37 wl vdd 0 replica_cell
vreplica38 replica_bl38 0 {vdd}
xreplica38_0 replica_bl38 replica_blb38 wl vdd 0 replica_cell
xreplica38_1 replica_bl38 replica_blb38 wl vdd 0 replica_cell
xreplica38_2 replica_bl38 replica_blb38 wl vdd 0 replica_cell
vreplica39 replica_bl39 0 {vdd}
xreplica39_0 replica_bl39 replica_blb39 wl vdd 0 replica_cell
xreplica39_1 replica_bl39 replica_blb39 wl vdd 0 replica_cell
xreplica39_2 replica_bl39 replica_blb39 wl vdd 0 replica_cell

* DETECT INVERTER
vrbl rbl 0 {vdd}
xdetect0 rbl sae0 vdd 0 detect_inverter
xdetect1 rbl sae1 vdd 0 detect_inverter
xdetect2 rbl sae2 vdd 0 detect_inverter
xdetect3 rbl sae3 vdd 0 detect_inverter
xdetect4 rbl sae4 vdd 0 detect_inverter
xdetect5 rbl sae5 vdd 0 detect_inverter
xdetect6 rbl sae6 vdd 0 detect_inverter
xdetect7 rbl sae7 vdd 0 detect_inverter
xdetect8 rbl sae8 vdd 0 detect_inverter
xdetect9 rbl sae9 vdd 0 detect_inverter
xdetect10 rbl sae10 vdd 0 detect_inverter
xdetect11 rbl sae11 vdd 0 detect_inverter
xdetect12 rbl sae12 vdd 0 detect_inverter
xdetect13 rbl sae13 vdd 0 detect_inverter
xdetect14 rbl sae14 vdd 0 detect_inverter
xdetect15 rbl sae15 vdd 0 detect_inverter
xdetect16 rbl sae16 vdd 0 detect_inverter
xdetect17 rbl sae17 vdd 0 detect_inverter
xdetect18 rbl sae18 vdd 0 detect_inverter
xdetect19 rbl sae19 vdd 0 detect_inverter
xdetect20 rbl sae20 vdd 0 detect_inverter
xdetect21 rbl sae21 vdd 0 detect_inverter
xdetect22 rbl sae22 vdd 0 detect_inverter
xdetect23 rbl sae23 vdd 0 detect_inverter
xdetect24 rbl sae24 vdd 0 detect_inverter
xdetect25 rbl sae25 vdd 0 detect_inverter
xdetect26 rbl sae26 vdd 0 detect_inverter
xdetect27 rbl sae27 vdd 0 detect_inverter
xdetect28 rbl sae28 vdd 0 detect_inverter
xdetect29 rbl sae29 vdd 0 detect_inverter
xdetect30 rbl sae30 vdd 0 detect_inverter
xdetect31 rbl sae31 vdd 0 detect_inverter
xdetect32 rbl sae32 vdd 0 detect_inverter
xdetect33 rbl sae33 vdd 0 detect_inverter
xdetect34 rbl sae34 vdd 0 detect_inverter
xdetect35 rbl sae35 vdd 0 detect_inverter
xdetect36 rbl sae36 vdd 0 detect_inverter
xdetect37 rbl sae37 vdd 0 detect_inverter
xdetect38 rbl sae38 vdd 0 detect_inverter
xdetect39 rbl sae39 vdd 0 detect_inverter

* CELL STATES
.nodeset v(xcell0.q)=0 v(xcell0.qb)={vdd}
.nodeset v(xcell1.q)=0 v(xcell1.qb)={vdd}
.nodeset v(xcell2.q)=0 v(xcell2.qb)={vdd}
.nodeset v(xcell3.q)=0 v(xcell3.qb)={vdd}
.nodeset v(xcell4.q)=0 v(xcell4.qb)={vdd}
.nodeset v(xcell5.q)=0 v(xcell5.qb)={vdd}
.nodeset v(xcell6.q)=0 v(xcell6.qb)={vdd}
.nodeset v(xcell7.q)=0 v(xcell7.qb)={vdd}
.nodeset v(xcell8.q)=0 v(xcell8.qb)={vdd}
.nodeset v(xcell9.q)=0 v(xcell9.qb)={vdd}
.nodeset v(xcell10.q)=0 v(xcell10.qb)={vdd}
.nodeset v(xcell11.q)=0 v(xcell11.qb)={vdd}
.nodeset v(xcell12.q)=0 v(xcell12.qb)={vdd}
.nodeset v(xcell13.q)=0 v(xcell13.qb)={vdd}
.nodeset v(xcell14.q)=0 v(xcell14.qb)={vdd}
.nodeset v(xcell15.q)=0 v(xcell15.qb)={vdd}
.nodeset v(xcell16.q)=0 v(xcell16.qb)={vdd}
.nodeset v(xcell17.q)=0 v(xcell17.qb)={vdd}
.nodeset v(xcell18.q)=0 v(xcell18.qb)={vdd}
.nodeset v(xcell19.q)=0 v(xcell19.qb)={vdd}
.nodeset v(xcell20.q)=0 v(xcell20.qb)={vdd}
.nodeset v(xcell21.q)=0 v(xcell21.qb)={vdd}
.nodeset v(xcell22.q)=0 v(xcell22.qb)={vdd}
.nodeset v(xcell23.q)=0 v(xcell23.qb)={vdd}
.nodeset v(xcell24.q)=0 v(xcell24.qb)={vdd}
.nodeset v(xcell25.q)=0 v(xcell25.qb)={vdd}
.nodeset v(xcell26.q)=0 v(xcell26.qb)={vdd}
.nodeset v(xcell27.q)=0 v(xcell27.qb)={vdd}
.nodeset v(xcell28.q)=0 v(xcell28.qb)={vdd}
.nodeset v(xcell29.q)=0 v(xcell29.qb)={vdd}
.nodeset v(xcell30.q)=0 v(xcell30.qb)={vdd}
.nodeset v(xcell31.q)=0 v(xcell31.qb)={vdd}
.nodeset v(xcell32.q)=0 v(xcell32.qb)={vdd}
.nodeset v(xcell33.q)=0 v(xcell33.qb)={vdd}
.nodeset v(xcell34.q)=0 v(xcell34.qb)={vdd}
.nodeset v(xcell35.q)=0 v(xcell35.qb)={vdd}
.nodeset v(xcell36.q)=0 v(xcell36.qb)={vdd}
.nodeset v(xcell37.q)=0 v(xcell37.qb)={vdd}
.nodeset v(xcell38.q)=0 v(xcell38.qb)={vdd}
.nodeset v(xcell39.q)=0 v(xcell39.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames

* CURRENTS AGAINST THE WORDLINE
* Past both rails, so that every level of the read's wordlines lies inside the sweep
dc vwl -0.1 1.4 0.02
wrdata cells.dat i(vcell0) i(vcell1) i(vcell2) i(vcell3) i(vcell4) i(vcell5) i(vcell6) i(vcell7) i(vcell8) i(vcell9) i(vcell10) i(vcell11) i(vcell12) i(vcell13) i(vcell14) i(vcell15) i(vcell16) i(vcell17) i(vcell18) i(vcell19) i(vcell20) i(vcell21) i(vcell22) i(vcell23) i(vcell24) i(vcell25) i(vcell26) i(vcell27) i(vcell28) i(vcell29) i(vcell30) i(vcell31) i(vcell32) i(vcell33) i(vcell34) i(vcell35) i(vcell36) i(vcell37) i(vcell38) i(vcell39) i(vreplica0) i(vreplica1) i(vreplica2) i(vreplica3) i(vreplica4) i(vreplica5) i(vreplica6) i(vreplica7) i(vreplica8) i(vreplica9) i(vreplica10) i(vreplica11) i(vreplica12) i(vreplica13) i(vreplica14) i(vreplica15) i(vreplica16) i(vreplica17) i(vreplica18) i(vreplica19) i(vreplica20) i(vreplica21) i(vreplica22) i(vreplica23) i(vreplica24) i(vreplica25) i(vreplica26) i(vreplica27) i(vreplica28) i(vreplica29) i(vreplica30) i(vreplica31) i(vreplica32) i(vreplica33) i(vreplica34) i(vreplica35) i(vreplica36) i(vreplica37) i(vreplica38) i(vreplica39)

* THRESHOLDS
dc vrbl 0.2 1.1 0.01
wrdata detect.dat v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) v(sae8) v(sae9) v(sae10) v(sae11) v(sae12) v(sae13) v(sae14) v(sae15) v(sae16) v(sae17) v(sae18) v(sae19) v(sae20) v(sae21) v(sae22) v(sae23) v(sae24) v(sae25) v(sae26) v(sae27) v(sae28) v(sae29) v(sae30) v(sae31) v(sae32) v(sae33) v(sae34) v(sae35) v(sae36) v(sae37) v(sae38) v(sae39)
.endc
.end
