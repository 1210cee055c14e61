.subckt secalis CLK RST_N WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 CAL_DONE VDD VSS

* SUPPLY BRANCHES
* A zero-volt source heads each group's supply, so that a bench can read each group's current
vsupply_array VDD vdd_array 0
vsupply_column VDD vdd_column 0
vsupply_amp VDD vdd_amp 0
vsupply_periphery VDD vdd_periphery 0
vsupply_controller VDD vdd_controller 0

* INPUT LATCHES
* ngspice folds case, so a latched net must not share its pin's name (we and WE are one net).
xlatch_addr0 ADDR0 CLK a0 a0b vdd_periphery VSS input_latch
xlatch_addr1 ADDR1 CLK a1 a1b vdd_periphery VSS input_latch
xlatch_addr2 ADDR2 CLK a2 a2b vdd_periphery VSS input_latch
xlatch_addr3 ADDR3 CLK a3 a3b vdd_periphery VSS input_latch
xlatch_addr4 ADDR4 CLK a4 a4b vdd_periphery VSS input_latch
xlatch_addr5 ADDR5 CLK a5 a5b vdd_periphery VSS input_latch
xlatch_we WE CLK write write_b vdd_periphery VSS input_latch
xlatch_din0 DIN0 CLK data0 data0_b vdd_periphery VSS input_latch
xlatch_din1 DIN1 CLK data1 data1_b vdd_periphery VSS input_latch
xlatch_din2 DIN2 CLK data2 data2_b vdd_periphery VSS input_latch
xlatch_din3 DIN3 CLK data3 data3_b vdd_periphery VSS input_latch

* ROW DECODE
xpredecode_low a2 a2b a3 a3b pl_n0 pl_n1 pl_n2 pl_n3 vdd_periphery VSS predecoder
xpredecode_high a4 a4b a5 a5b ph_n0 ph_n1 ph_n2 ph_n3 vdd_periphery VSS predecoder
xrow0 pl_n0 ph_n0 wlen_n wl0 vdd_periphery VSS row_driver
xrow1 pl_n1 ph_n0 wlen_n wl1 vdd_periphery VSS row_driver
xrow2 pl_n2 ph_n0 wlen_n wl2 vdd_periphery VSS row_driver
xrow3 pl_n3 ph_n0 wlen_n wl3 vdd_periphery VSS row_driver
xrow4 pl_n0 ph_n1 wlen_n wl4 vdd_periphery VSS row_driver
xrow5 pl_n1 ph_n1 wlen_n wl5 vdd_periphery VSS row_driver
xrow6 pl_n2 ph_n1 wlen_n wl6 vdd_periphery VSS row_driver
xrow7 pl_n3 ph_n1 wlen_n wl7 vdd_periphery VSS row_driver
xrow8 pl_n0 ph_n2 wlen_n wl8 vdd_periphery VSS row_driver
xrow9 pl_n1 ph_n2 wlen_n wl9 vdd_periphery VSS row_driver
xrow10 pl_n2 ph_n2 wlen_n wl10 vdd_periphery VSS row_driver
xrow11 pl_n3 ph_n2 wlen_n wl11 vdd_periphery VSS row_driver
xrow12 pl_n0 ph_n3 wlen_n wl12 vdd_periphery VSS row_driver
xrow13 pl_n1 ph_n3 wlen_n wl13 vdd_periphery VSS row_driver
xrow14 pl_n2 ph_n3 wlen_n wl14 vdd_periphery VSS row_driver
xrow15 pl_n3 ph_n3 wlen_n wl15 vdd_periphery VSS row_driver

* COLUMN DECODE AND TIMING
xcolumn a0 a0b a1 a1b write cal wen sae rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 vdd_column VSS column_decoder
xtiming CLK cal write rbl pre_n rpre_n wlen_n rwl sae wen cal_clk vdd_periphery VSS timing_control

* ARRAY
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl pre_n rpre_n bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl vdd_array VSS array

* WRITE DRIVERS
xwrite0 data0 wen pre_n wd0 wdb0 vdd_column VSS write_driver
xwrite1 data1 wen pre_n wd1 wdb1 vdd_column VSS write_driver
xwrite2 data2 wen pre_n wd2 wdb2 vdd_column VSS write_driver
xwrite3 data3 wen pre_n wd3 wdb3 vdd_column VSS write_driver

* SENSE CORE
xcore bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 pre_n sae trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 wd0 wdb0 wd1 wdb1 wd2 wdb2 wd3 wdb3 q0 q1 q2 q3 DOUT0 DOUT1 DOUT2 DOUT3 cal vdd_column vdd_amp VSS sense_core

* CALIBRATION
xcalibrator cal_clk RST_N q0 q1 q2 q3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 cal CAL_DONE vdd_controller VSS calibrator
.ends secalis
