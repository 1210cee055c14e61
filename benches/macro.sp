Secalis macro: calibration, then checkerboard and inverse at 50 MHz
.include ../design/array.spice
.include ../design/sense_core.spice
.include ../design/calibrator.spice
.include ../design/secalis.spice
.include macro_stimulus.spice

* SUPPLY
* The ramp ends before the first clock edge, with RST_N still low
vdd vdd_source 0 pwl(0 0 2n 0 6n {vdd})
rvdd vdd_source vdd 0.5
cvdd vdd 0 2p

* MACRO
xmacro clk rst_n we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 cal_done vdd 0 secalis

* PIN LOADS
* Each output drives a kit buffer through about 10 fF of wire
cwire0 dout0 0 10f
cwire1 dout1 0 10f
cwire2 dout2 0 10f
cwire3 dout3 0 10f
cwire_done cal_done 0 5f
xload0 next0 dout0 vdd 0 sg13g2_buf_1
xload1 next1 dout1 vdd 0 sg13g2_buf_1
xload2 next2 dout2 vdd 0 sg13g2_buf_1
xload3 next3 dout3 vdd 0 sg13g2_buf_1
xload_done next_done cal_done vdd 0 sg13g2_buf_1

.save v(clk) v(rst_n) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3) v(xmacro.sae)
+ v(xmacro.xcore.dl0) v(xmacro.xcore.dlb0) v(xmacro.xcore.dl1) v(xmacro.xcore.dlb1)
+ v(xmacro.xcore.dl2) v(xmacro.xcore.dlb2) v(xmacro.xcore.dl3) v(xmacro.xcore.dlb3)
+ v(xmacro.trim0) v(xmacro.trim1) v(xmacro.trim2) v(xmacro.trim3) v(xmacro.trim4)
+ v(xmacro.trim5) v(xmacro.trim6) v(xmacro.trim7) v(xmacro.trim8) v(xmacro.trim9)
+ v(xmacro.trim10) v(xmacro.trim11) v(xmacro.trim12) v(xmacro.trim13) v(xmacro.trim14)
+ v(xmacro.trim15) v(xmacro.trim16) v(xmacro.trim17) v(xmacro.trim18) v(xmacro.trim19) i(vdd)
+ v(xmacro.bl0) v(xmacro.blb0) v(xmacro.bl1) v(xmacro.blb1) v(xmacro.bl2) v(xmacro.blb2) v(xmacro.bl3) v(xmacro.blb3)
+ v(xmacro.bl4) v(xmacro.blb4) v(xmacro.bl5) v(xmacro.blb5) v(xmacro.bl6) v(xmacro.blb6) v(xmacro.bl7) v(xmacro.blb7)
+ v(xmacro.bl8) v(xmacro.blb8) v(xmacro.bl9) v(xmacro.blb9) v(xmacro.bl10) v(xmacro.blb10) v(xmacro.bl11) v(xmacro.blb11)
+ v(xmacro.bl12) v(xmacro.blb12) v(xmacro.bl13) v(xmacro.blb13) v(xmacro.bl14) v(xmacro.blb14) v(xmacro.bl15) v(xmacro.blb15)
.tran 200p {tstop}

.control
* XSPICE lowers trtol to 1, which doubles the time points. Set back to 7, it moved no decision
* of the offset bench.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(clk) v(rst_n) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3)
+ xmacro.sae xmacro.xcore.dl0 xmacro.xcore.dlb0 xmacro.xcore.dl1 xmacro.xcore.dlb1
+ xmacro.xcore.dl2 xmacro.xcore.dlb2 xmacro.xcore.dl3 xmacro.xcore.dlb3
+ xmacro.trim0 xmacro.trim1 xmacro.trim2 xmacro.trim3 xmacro.trim4 xmacro.trim5 xmacro.trim6
+ xmacro.trim7 xmacro.trim8 xmacro.trim9 xmacro.trim10 xmacro.trim11 xmacro.trim12 xmacro.trim13
+ xmacro.trim14 xmacro.trim15 xmacro.trim16 xmacro.trim17 xmacro.trim18 xmacro.trim19 i(vdd)
+ xmacro.bl0 xmacro.blb0 xmacro.bl1 xmacro.blb1 xmacro.bl2 xmacro.blb2 xmacro.bl3 xmacro.blb3
+ xmacro.bl4 xmacro.blb4 xmacro.bl5 xmacro.blb5 xmacro.bl6 xmacro.blb6 xmacro.bl7 xmacro.blb7
+ xmacro.bl8 xmacro.blb8 xmacro.bl9 xmacro.blb9 xmacro.bl10 xmacro.blb10 xmacro.bl11 xmacro.blb11
+ xmacro.bl12 xmacro.blb12 xmacro.bl13 xmacro.blb13 xmacro.bl14 xmacro.blb14 xmacro.bl15 xmacro.blb15
.endc
.end
