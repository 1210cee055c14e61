Secalis model bench, block runs: cell read current against wordline, read pass gate resistance, bitline and data-line capacitance

* secalis/model_bench.py places the corner's header and cells above these lines.

* SUPPLY
vdd vdd 0 {vdd}

* READ CURRENT
* The cell holds 0 on Q, so BL carries its read current. Both bitlines sit at the precharge level.
* The wordline ramps over 7 ns, slowly enough that the current is the static one at each level.
vwl wl 0 pwl(0 0 0.5n 0 7.5n {vdd})
vbl_cell bl_cell 0 {vdd}
vblb_cell blb_cell 0 {vdd}
xcell bl_cell blb_cell wl vdd 0 bitcell

* READ PASS GATE
* Selected, with 10 mV across it, near the precharge level where a read starts
vbl_pass bl_pass 0 {vdd}
vdl_pass dl_pass 0 {vdd-0.01}
xpass bl_pass vdd vdd vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 0 0 0 vdd dl_pass vdd vdd vdd vdd 0 column_mux

* PHASES
* Precharge for the first 0.5 ns, so that every line starts at the supply, then all off
vpre pre_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
rpre pre_source pre_n 300
rwl_off wl_off 0 200
rsae sae 0 300
rcal cal 0 500
rsel_off vdd rsel_off 500
rwsel wsel 0 500
rwd vdd wd 2k
rwdb vdd wdb 2k
rtrim_high vdd trim_high 1k
rtrim_low trim_low 0 1k

* BITLINE CAPACITANCE
* One column with its mux off, and iload drawn from BL0 after 1 ns
iload_a bl0_a 0 pwl(0 0 1n 0 1.05n {iload})
xcell_a_0 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_1 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_2 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_3 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_4 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_5 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_6 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_7 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_8 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_9 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_10 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_11 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_12 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_13 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_14 bl0_a blb0_a wl_off vdd 0 bitcell
xcell_a_15 bl0_a blb0_a wl_off vdd 0 bitcell
xprecharge_a_0 bl0_a blb0_a pre_n vdd precharge
xprecharge_a_1 bl1_a blb1_a pre_n vdd precharge
xprecharge_a_2 bl2_a blb2_a pre_n vdd precharge
xprecharge_a_3 bl3_a blb3_a pre_n vdd precharge
xmux_a bl0_a blb0_a bl1_a blb1_a bl2_a blb2_a bl3_a blb3_a
+ rsel_off rsel_off rsel_off rsel_off wsel wsel wsel wsel pre_n dl_a dlb_a wd wdb vdd 0 column_mux
xamp_a dl_a dlb_a sae cal trim_high trim_high trim_high trim_high trim_low q_a dout_a vdd 0 sense_amp
cwire_a dout_a 0 10f
xload_a next_a dout_a vdd 0 sg13g2_buf_1

* DATA-LINE CAPACITANCE
* One column with its mux off, and iload drawn from DL after 1 ns
iload_b dl_b 0 pwl(0 0 1n 0 1.05n {iload})
xcell_b_0 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_1 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_2 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_3 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_4 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_5 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_6 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_7 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_8 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_9 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_10 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_11 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_12 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_13 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_14 bl0_b blb0_b wl_off vdd 0 bitcell
xcell_b_15 bl0_b blb0_b wl_off vdd 0 bitcell
xprecharge_b_0 bl0_b blb0_b pre_n vdd precharge
xprecharge_b_1 bl1_b blb1_b pre_n vdd precharge
xprecharge_b_2 bl2_b blb2_b pre_n vdd precharge
xprecharge_b_3 bl3_b blb3_b pre_n vdd precharge
xmux_b bl0_b blb0_b bl1_b blb1_b bl2_b blb2_b bl3_b blb3_b
+ rsel_off rsel_off rsel_off rsel_off wsel wsel wsel wsel pre_n dl_b dlb_b wd wdb vdd 0 column_mux
xamp_b dl_b dlb_b sae cal trim_high trim_high trim_high trim_high trim_low q_b dout_b vdd 0 sense_amp
cwire_b dout_b 0 10f
xload_b next_b dout_b vdd 0 sg13g2_buf_1

* CELL STATES
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.ic v(xcell_a_0.qb)={vdd} v(xcell_a_0.q)=0
.ic v(xcell_a_1.q)={vdd} v(xcell_a_1.qb)=0
.ic v(xcell_a_2.qb)={vdd} v(xcell_a_2.q)=0
.ic v(xcell_a_3.q)={vdd} v(xcell_a_3.qb)=0
.ic v(xcell_a_4.qb)={vdd} v(xcell_a_4.q)=0
.ic v(xcell_a_5.q)={vdd} v(xcell_a_5.qb)=0
.ic v(xcell_a_6.qb)={vdd} v(xcell_a_6.q)=0
.ic v(xcell_a_7.q)={vdd} v(xcell_a_7.qb)=0
.ic v(xcell_a_8.qb)={vdd} v(xcell_a_8.q)=0
.ic v(xcell_a_9.q)={vdd} v(xcell_a_9.qb)=0
.ic v(xcell_a_10.qb)={vdd} v(xcell_a_10.q)=0
.ic v(xcell_a_11.q)={vdd} v(xcell_a_11.qb)=0
.ic v(xcell_a_12.qb)={vdd} v(xcell_a_12.q)=0
.ic v(xcell_a_13.q)={vdd} v(xcell_a_13.qb)=0
.ic v(xcell_a_14.qb)={vdd} v(xcell_a_14.q)=0
.ic v(xcell_a_15.q)={vdd} v(xcell_a_15.qb)=0
.ic v(xcell_b_0.qb)={vdd} v(xcell_b_0.q)=0
.ic v(xcell_b_1.q)={vdd} v(xcell_b_1.qb)=0
.ic v(xcell_b_2.qb)={vdd} v(xcell_b_2.q)=0
.ic v(xcell_b_3.q)={vdd} v(xcell_b_3.qb)=0
.ic v(xcell_b_4.qb)={vdd} v(xcell_b_4.q)=0
.ic v(xcell_b_5.q)={vdd} v(xcell_b_5.qb)=0
.ic v(xcell_b_6.qb)={vdd} v(xcell_b_6.q)=0
.ic v(xcell_b_7.q)={vdd} v(xcell_b_7.qb)=0
.ic v(xcell_b_8.qb)={vdd} v(xcell_b_8.q)=0
.ic v(xcell_b_9.q)={vdd} v(xcell_b_9.qb)=0
.ic v(xcell_b_10.qb)={vdd} v(xcell_b_10.q)=0
.ic v(xcell_b_11.q)={vdd} v(xcell_b_11.qb)=0
.ic v(xcell_b_12.qb)={vdd} v(xcell_b_12.q)=0
.ic v(xcell_b_13.q)={vdd} v(xcell_b_13.qb)=0
.ic v(xcell_b_14.qb)={vdd} v(xcell_b_14.q)=0
.ic v(xcell_b_15.q)={vdd} v(xcell_b_15.qb)=0

.save v(wl) i(vbl_cell) v(bl0_a) v(dl_b) v(blb0_a) i(vdl_pass)
.option klu
* A 20 ps step gave the 10 ps step's read current and capacitances to six digits at typical.
.tran 20p 8n

.control
* PASS GATE
op
let pass_current = i(vdl_pass)
print pass_current

* CURRENT AND CAPACITANCE
run
rusage all
set wr_singlescale
set wr_vecnames
let cell_current = -i(vbl_cell)
wrdata blocks.dat v(wl) cell_current v(bl0_a) v(dl_b) v(blb0_a)
.endc
.end
