Secalis write edges at the column slice, from timing_control, column_decoder and row_driver
.include write_edges.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* The macro bench's clock source. The input latches are left out, and they hold WE, ADDR and
* DIN from before the edge.
vclk clk_source 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 9.9n 20n)
rclk clk_source clk 500

* TIMING AND DECODE
* A write to column 0 of row 0, with CAL low and the replica bitline precharged
xtiming clk 0 vdd vdd pre_n rpre_n wlen_n rwl sae wen cal_clk vdd 0 timing_control
xcolumn 0 vdd 0 vdd vdd 0 wen 0 rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 vdd 0 column_decoder
xrow 0 0 wlen_n wl vdd 0 row_driver

* WRITE PATHS
* All four bits are written, with data 1, 0, 1, 0. Bit 0 has its whole column, the others a
* precharge and 30 fF a bitline on column 0.
xwrite0 vdd wen pre_n wd0 wdb0 vdd 0 write_driver
xwrite1 0 wen pre_n wd1 wdb1 vdd 0 write_driver
xwrite2 vdd wen pre_n wd2 wdb2 vdd 0 write_driver
xwrite3 0 wen pre_n wd3 wdb3 vdd 0 write_driver
xmux0 bl0 blb0 vdd vdd vdd vdd vdd vdd rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 pre_n
+ dl0 dlb0 wd0 wdb0 vdd 0 column_mux
xmux1 bl4 blb4 vdd vdd vdd vdd vdd vdd rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 pre_n
+ dl1 dlb1 wd1 wdb1 vdd 0 column_mux
xmux2 bl8 blb8 vdd vdd vdd vdd vdd vdd rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 pre_n
+ dl2 dlb2 wd2 wdb2 vdd 0 column_mux
xmux3 bl12 blb12 vdd vdd vdd vdd vdd vdd rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 pre_n
+ dl3 dlb3 wd3 wdb3 vdd 0 column_mux
xprecharge0 bl0 blb0 pre_n vdd precharge
xprecharge4 bl4 blb4 pre_n vdd precharge
xprecharge8 bl8 blb8 pre_n vdd precharge
xprecharge12 bl12 blb12 pre_n vdd precharge
cbl4 bl4 0 30f
cblb4 blb4 0 30f
cbl8 bl8 0 30f
cblb8 blb8 0 30f
cbl12 bl12 0 30f
cblb12 blb12 0 30f

* COLUMN 0
xcell_0_0 bl0 blb0 wl vdd 0 bitcell
xcell_1_0 bl0 blb0 0 vdd 0 bitcell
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
.ic v(xcell_0_0.q)=0 v(xcell_0_0.qb)={vdd}
.ic v(xcell_1_0.q)={vdd} v(xcell_1_0.qb)=0
.ic v(xcell_2_0.q)=0 v(xcell_2_0.qb)={vdd}
.ic v(xcell_3_0.q)={vdd} v(xcell_3_0.qb)=0
.ic v(xcell_4_0.q)=0 v(xcell_4_0.qb)={vdd}
.ic v(xcell_5_0.q)={vdd} v(xcell_5_0.qb)=0
.ic v(xcell_6_0.q)=0 v(xcell_6_0.qb)={vdd}
.ic v(xcell_7_0.q)={vdd} v(xcell_7_0.qb)=0
.ic v(xcell_8_0.q)=0 v(xcell_8_0.qb)={vdd}
.ic v(xcell_9_0.q)={vdd} v(xcell_9_0.qb)=0
.ic v(xcell_10_0.q)=0 v(xcell_10_0.qb)={vdd}
.ic v(xcell_11_0.q)={vdd} v(xcell_11_0.qb)=0
.ic v(xcell_12_0.q)=0 v(xcell_12_0.qb)={vdd}
.ic v(xcell_13_0.q)={vdd} v(xcell_13_0.qb)=0
.ic v(xcell_14_0.q)=0 v(xcell_14_0.qb)={vdd}
.ic v(xcell_15_0.q)={vdd} v(xcell_15_0.qb)=0

* LOADS OF THE REST OF THE MACRO
* Gate loads stand for the blocks that only load a net here, one kit device for each kind of gate
* connection. PRE_N also drives the precharge of the twelve columns not selected, WLEN_N the other
* fifteen row drivers, and the wordline the other fifteen cells of its row.
xpre_load vdd pre_n vdd vdd sg13_lv_pmos w=13.2u l=0.13u ng=1 m=1
cpre_wire pre_n 0 4.8f
xwlen_load_p vdd wlen_n vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 m=1
xwlen_load_n 0 wlen_n 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1 m=1
xwl_load_high vdd wl vdd 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xwl_load_low 0 wl 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
cwl_wire wl 0 6f

* Crossings are read to about a picosecond, which reltol 1e-3 and 20 ps steps keep
.option reltol=1e-3 noopiter
.save v(pre_n) v(wl) v(wen) v(wsel0)
.tran 20p 7n
.csparam vdd={vdd} pre_gap={pre_gap} pulse_wl={pulse_wl} wen_lead={wen_lead}
+ wen_fall_lead={wen_fall_lead} wsel_lag={wsel_lag} wsel_fall_lag={wsel_fall_lag}

.control
run

* EDGES
let half = vdd/2
let low_point = 0.1*vdd
let high_point = 0.9*vdd
meas tran pre_at when v(pre_n)=half rise=1
meas tran wl_at when v(wl)=half rise=1
meas tran close_at when v(wl)=half fall=1
meas tran wen_at when v(wen)=half rise=1
meas tran wen_fall_at when v(wen)=half fall=1
meas tran wsel_at when v(wsel0)=half rise=1
meas tran wsel_fall_at when v(wsel0)=half fall=1
meas tran pre_edge trig v(pre_n) val=low_point rise=1 targ v(pre_n) val=high_point rise=1
meas tran wl_edge trig v(wl) val=low_point rise=1 targ v(wl) val=high_point rise=1
meas tran wl_fall_edge trig v(wl) val=high_point fall=1 targ v(wl) val=low_point fall=1
meas tran wen_edge trig v(wen) val=low_point rise=1 targ v(wen) val=high_point rise=1
meas tran wsel_edge trig v(wsel0) val=low_point rise=1 targ v(wsel0) val=high_point rise=1

* SLACKS
* Each is positive where the fixed edge of write_edges.spice is no kinder to the write than the
* macro's edge at this corner.
let pulse_slack_ps = 1e12*((close_at - wl_at) - pulse_wl)
let pre_gap_slack_ps = 1e12*(pre_gap - (wl_at - pre_at))
let wen_slack_ps = 1e12*((wl_at - wen_at) - wen_lead)
let wen_fall_slack_ps = 1e12*(wen_fall_lead - (close_at - wen_fall_at))
let wsel_slack_ps = 1e12*(wsel_lag - (wsel_at - wl_at))
let wsel_fall_slack_ps = 1e12*((wsel_fall_at - close_at) - wsel_fall_lag)
* Least of the six, taken two at a time
let worst_slack_ps = pulse_slack_ps
let worst_slack_ps = (worst_slack_ps + pre_gap_slack_ps - abs(worst_slack_ps - pre_gap_slack_ps))/2
let worst_slack_ps = (worst_slack_ps + wen_slack_ps - abs(worst_slack_ps - wen_slack_ps))/2
let worst_slack_ps = (worst_slack_ps + wen_fall_slack_ps - abs(worst_slack_ps - wen_fall_slack_ps))/2
let worst_slack_ps = (worst_slack_ps + wsel_slack_ps - abs(worst_slack_ps - wsel_slack_ps))/2
let worst_slack_ps = (worst_slack_ps + wsel_fall_slack_ps - abs(worst_slack_ps - wsel_fall_slack_ps))/2
let pulse_ns = 1e9*(close_at - wl_at)
let pre_edge_ps = 1e12*pre_edge
let wl_edge_ps = 1e12*wl_edge
let wl_fall_edge_ps = 1e12*wl_fall_edge
let wen_edge_ps = 1e12*wen_edge
let wsel_edge_ps = 1e12*wsel_edge
print pulse_ns pulse_slack_ps pre_gap_slack_ps wen_slack_ps wen_fall_slack_ps wsel_slack_ps
print wsel_fall_slack_ps worst_slack_ps
print pre_edge_ps wl_edge_ps wl_fall_edge_ps wen_edge_ps wsel_edge_ps
.endc
.end
