Secalis model bench, transistor read of one column with the replica column, four reads at 50 MHz

* secalis/model_bench.py places the corner's header and cells above these lines.
* Column 0 holds 0 in row 0 and 1 in row 1, and the reads go to rows 0, 1, 0, 1. Only column 0
* has its 16 cells. The other columns carry the cells of rows 0 and 1 with their precharge, so
* that each wordline drives 16 cells as in the array.

* SUPPLY
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
cvdd vdd 0 2p

* CLOCK AND INPUTS
vclk clk_source 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
rclk clk_source clk 500
rcal cal 0 500
rwe we 0 500
rdin din 0 500
* Row address bit a2 changes while CLK is low, so each wordline starts from a settled predecode.
va2 a2_source 0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 62n 0 62.1n {vdd})
ra2 a2_source a2 500
va2b a2b_source 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0)
ra2b a2b_source a2b 500
ra3 a3 0 500
ra3b vdd a3b 500
rph ph_n 0 500
* Column 0 of the group
ra0 a0 0 500
ra0b vdd a0b 500
ra1 a1 0 500
ra1b vdd a1b 500
* Trim at mid code 15
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 vdd trim3 1k
rtrim4 trim4 0 1k

* CONTROL AND DECODE
xtiming clk cal we rbl pre_n rpre_n wlen_n rwl sae wen cal_clk vdd 0 timing_control
xpredecode a2 a2b a3 a3b pl_n0 pl_n1 pl_n2 pl_n3 vdd 0 predecoder
xrow0 pl_n0 ph_n wlen_n wl0 vdd 0 row_driver
xrow1 pl_n1 ph_n wlen_n wl1 vdd 0 row_driver
xcolumn a0 a0b a1 a1b we cal wen sae rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 vdd 0 column_decoder

* SENSE SLICE
xwrite din wen pre_n wd wdb vdd 0 write_driver
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 pre_n
+ dl dlb wd wdb vdd 0 column_mux
xamp dl dlb sae cal trim0 trim1 trim2 trim3 trim4 q dout vdd 0 sense_amp
cwire dout 0 10f
xload next dout vdd 0 sg13g2_buf_1

* COLUMN 0
xcell_0_0 bl0 blb0 wl0 vdd 0 bitcell
xcell_1_0 bl0 blb0 wl1 vdd 0 bitcell
xcell_2_0 bl0 blb0 0 vdd 0 bitcell
xcell_3_0 bl0 blb0 0 vdd 0 bitcell
xcell_4_0 bl0 blb0 0 vdd 0 bitcell
xcell_5_0 bl0 blb0 0 vdd 0 bitcell
xcell_6_0 bl0 blb0 0 vdd 0 bitcell
xcell_7_0 bl0 blb0 0 vdd 0 bitcell
xcell_8_0 bl0 blb0 0 vdd 0 bitcell
xcell_9_0 bl0 blb0 0 vdd 0 bitcell
xcell_10_0 bl0 blb0 0 vdd 0 bitcell
xcell_11_0 bl0 blb0 0 vdd 0 bitcell
xcell_12_0 bl0 blb0 0 vdd 0 bitcell
xcell_13_0 bl0 blb0 0 vdd 0 bitcell
xcell_14_0 bl0 blb0 0 vdd 0 bitcell
xcell_15_0 bl0 blb0 0 vdd 0 bitcell
xprecharge_0 bl0 blb0 pre_n vdd precharge

* ROWS 0 AND 1, OTHER COLUMNS
xcell_0_1 bl1 blb1 wl0 vdd 0 bitcell
xcell_1_1 bl1 blb1 wl1 vdd 0 bitcell
xprecharge_1 bl1 blb1 pre_n vdd precharge
xcell_0_2 bl2 blb2 wl0 vdd 0 bitcell
xcell_1_2 bl2 blb2 wl1 vdd 0 bitcell
xprecharge_2 bl2 blb2 pre_n vdd precharge
xcell_0_3 bl3 blb3 wl0 vdd 0 bitcell
xcell_1_3 bl3 blb3 wl1 vdd 0 bitcell
xprecharge_3 bl3 blb3 pre_n vdd precharge
xcell_0_4 bl4 blb4 wl0 vdd 0 bitcell
xcell_1_4 bl4 blb4 wl1 vdd 0 bitcell
xprecharge_4 bl4 blb4 pre_n vdd precharge
xcell_0_5 bl5 blb5 wl0 vdd 0 bitcell
xcell_1_5 bl5 blb5 wl1 vdd 0 bitcell
xprecharge_5 bl5 blb5 pre_n vdd precharge
xcell_0_6 bl6 blb6 wl0 vdd 0 bitcell
xcell_1_6 bl6 blb6 wl1 vdd 0 bitcell
xprecharge_6 bl6 blb6 pre_n vdd precharge
xcell_0_7 bl7 blb7 wl0 vdd 0 bitcell
xcell_1_7 bl7 blb7 wl1 vdd 0 bitcell
xprecharge_7 bl7 blb7 pre_n vdd precharge
xcell_0_8 bl8 blb8 wl0 vdd 0 bitcell
xcell_1_8 bl8 blb8 wl1 vdd 0 bitcell
xprecharge_8 bl8 blb8 pre_n vdd precharge
xcell_0_9 bl9 blb9 wl0 vdd 0 bitcell
xcell_1_9 bl9 blb9 wl1 vdd 0 bitcell
xprecharge_9 bl9 blb9 pre_n vdd precharge
xcell_0_10 bl10 blb10 wl0 vdd 0 bitcell
xcell_1_10 bl10 blb10 wl1 vdd 0 bitcell
xprecharge_10 bl10 blb10 pre_n vdd precharge
xcell_0_11 bl11 blb11 wl0 vdd 0 bitcell
xcell_1_11 bl11 blb11 wl1 vdd 0 bitcell
xprecharge_11 bl11 blb11 pre_n vdd precharge
xcell_0_12 bl12 blb12 wl0 vdd 0 bitcell
xcell_1_12 bl12 blb12 wl1 vdd 0 bitcell
xprecharge_12 bl12 blb12 pre_n vdd precharge
xcell_0_13 bl13 blb13 wl0 vdd 0 bitcell
xcell_1_13 bl13 blb13 wl1 vdd 0 bitcell
xprecharge_13 bl13 blb13 pre_n vdd precharge
xcell_0_14 bl14 blb14 wl0 vdd 0 bitcell
xcell_1_14 bl14 blb14 wl1 vdd 0 bitcell
xprecharge_14 bl14 blb14 pre_n vdd precharge
xcell_0_15 bl15 blb15 wl0 vdd 0 bitcell
xcell_1_15 bl15 blb15 wl1 vdd 0 bitcell
xprecharge_15 bl15 blb15 pre_n vdd precharge

* REPLICA COLUMN
xreplica_0 rbl rblb rwl vdd 0 replica_cell
xreplica_1 rbl rblb rwl vdd 0 replica_cell
xreplica_2 rbl rblb rwl vdd 0 replica_cell
xreplica_3 rbl rblb 0 vdd 0 replica_cell
xreplica_4 rbl rblb 0 vdd 0 replica_cell
xreplica_5 rbl rblb 0 vdd 0 replica_cell
xreplica_6 rbl rblb 0 vdd 0 replica_cell
xreplica_7 rbl rblb 0 vdd 0 replica_cell
xreplica_8 rbl rblb 0 vdd 0 replica_cell
xreplica_9 rbl rblb 0 vdd 0 replica_cell
xreplica_10 rbl rblb 0 vdd 0 replica_cell
xreplica_11 rbl rblb 0 vdd 0 replica_cell
xreplica_12 rbl rblb 0 vdd 0 replica_cell
xreplica_13 rbl rblb 0 vdd 0 replica_cell
xreplica_14 rbl rblb 0 vdd 0 replica_cell
xreplica_15 rbl rblb 0 vdd 0 replica_cell
xprecharge_replica rbl rblb rpre_n vdd precharge

* CELL STATES
* Checkerboard down column 0 and along rows 0 and 1
.ic v(xcell_0_0.qb)={vdd} v(xcell_0_0.q)=0
.ic v(xcell_1_0.q)={vdd} v(xcell_1_0.qb)=0
.ic v(xcell_2_0.qb)={vdd} v(xcell_2_0.q)=0
.ic v(xcell_3_0.q)={vdd} v(xcell_3_0.qb)=0
.ic v(xcell_4_0.qb)={vdd} v(xcell_4_0.q)=0
.ic v(xcell_5_0.q)={vdd} v(xcell_5_0.qb)=0
.ic v(xcell_6_0.qb)={vdd} v(xcell_6_0.q)=0
.ic v(xcell_7_0.q)={vdd} v(xcell_7_0.qb)=0
.ic v(xcell_8_0.qb)={vdd} v(xcell_8_0.q)=0
.ic v(xcell_9_0.q)={vdd} v(xcell_9_0.qb)=0
.ic v(xcell_10_0.qb)={vdd} v(xcell_10_0.q)=0
.ic v(xcell_11_0.q)={vdd} v(xcell_11_0.qb)=0
.ic v(xcell_12_0.qb)={vdd} v(xcell_12_0.q)=0
.ic v(xcell_13_0.q)={vdd} v(xcell_13_0.qb)=0
.ic v(xcell_14_0.qb)={vdd} v(xcell_14_0.q)=0
.ic v(xcell_15_0.q)={vdd} v(xcell_15_0.qb)=0
.ic v(xcell_0_1.q)={vdd} v(xcell_0_1.qb)=0
.ic v(xcell_1_1.qb)={vdd} v(xcell_1_1.q)=0
.ic v(xcell_0_2.qb)={vdd} v(xcell_0_2.q)=0
.ic v(xcell_1_2.q)={vdd} v(xcell_1_2.qb)=0
.ic v(xcell_0_3.q)={vdd} v(xcell_0_3.qb)=0
.ic v(xcell_1_3.qb)={vdd} v(xcell_1_3.q)=0
.ic v(xcell_0_4.qb)={vdd} v(xcell_0_4.q)=0
.ic v(xcell_1_4.q)={vdd} v(xcell_1_4.qb)=0
.ic v(xcell_0_5.q)={vdd} v(xcell_0_5.qb)=0
.ic v(xcell_1_5.qb)={vdd} v(xcell_1_5.q)=0
.ic v(xcell_0_6.qb)={vdd} v(xcell_0_6.q)=0
.ic v(xcell_1_6.q)={vdd} v(xcell_1_6.qb)=0
.ic v(xcell_0_7.q)={vdd} v(xcell_0_7.qb)=0
.ic v(xcell_1_7.qb)={vdd} v(xcell_1_7.q)=0
.ic v(xcell_0_8.qb)={vdd} v(xcell_0_8.q)=0
.ic v(xcell_1_8.q)={vdd} v(xcell_1_8.qb)=0
.ic v(xcell_0_9.q)={vdd} v(xcell_0_9.qb)=0
.ic v(xcell_1_9.qb)={vdd} v(xcell_1_9.q)=0
.ic v(xcell_0_10.qb)={vdd} v(xcell_0_10.q)=0
.ic v(xcell_1_10.q)={vdd} v(xcell_1_10.qb)=0
.ic v(xcell_0_11.q)={vdd} v(xcell_0_11.qb)=0
.ic v(xcell_1_11.qb)={vdd} v(xcell_1_11.q)=0
.ic v(xcell_0_12.qb)={vdd} v(xcell_0_12.q)=0
.ic v(xcell_1_12.q)={vdd} v(xcell_1_12.qb)=0
.ic v(xcell_0_13.q)={vdd} v(xcell_0_13.qb)=0
.ic v(xcell_1_13.qb)={vdd} v(xcell_1_13.q)=0
.ic v(xcell_0_14.qb)={vdd} v(xcell_0_14.q)=0
.ic v(xcell_1_14.q)={vdd} v(xcell_1_14.qb)=0
.ic v(xcell_0_15.q)={vdd} v(xcell_0_15.qb)=0
.ic v(xcell_1_15.qb)={vdd} v(xcell_1_15.q)=0

.save v(clk) v(wl0) v(wl1) v(sae) v(bl0) v(blb0) v(dl) v(dlb) v(q) v(rbl) v(rwl) v(xtiming.access_b)
.option klu
.tran 1n 76n

.control
set xtrtol=7
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata read.dat v(clk) v(wl0) v(wl1) v(sae) v(bl0) v(blb0) v(dl) v(dlb) v(q) v(rbl) v(rwl) v(xtiming.access_b)
.endc
.end
