Secalis model bench, trim step of the nominal amplifier from two short searches at codes 0 and 31

* secalis/model_bench.py places the corner's header and cells above these lines.
* The input source alone drives BL0 and BLB0, so the cells and precharge of every column are left
* out, and the step is the amplifier's own. A fault in a column cannot pin the searches.
.param tclk=7n tsae=0.6n tedge=100p
.param search_lsb=0.5m
.param tstop={18.7*tclk}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND PHASES
vclk clk_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 200
cclk clk 0 4f
vsae sae_source 0 pulse(0 {vdd} {tclk+tsae} {tedge} {tedge} {tclk/2-tsae-tedge} {tclk})
rsae sae_source sae 300
csae sae 0 4f
rpre clk_source pre_n 300

* COLUMN SELECT AND WRITE PATH
vselect select_on 0 0
rselect0 select_on rsel_n0 500
rselect1 vdd rsel_n1 500
rselect2 vdd rsel_n2 500
rselect3 vdd rsel_n3 500
rwsel wsel 0 500
rwd vdd wd 2k
rwdb vdd wdb 2k
rbl1 vdd bl1 1k
rblb1 vdd blb1 1k
rbl2 vdd bl2 1k
rblb2 vdd blb2 1k
rbl3 vdd bl3 1k
rblb3 vdd blb3 1k

* TRIM
* Code 0 for the first search and 31 for the second, changed while the search is reset
rcal cal 0 500
vtrim trim_source 0 pwl(0 0 {9.7*tclk} 0 {9.7*tclk+tedge} {vdd})
rtrim0 trim_source trim0 1k
rtrim1 trim_source trim1 1k
rtrim2 trim_source trim2 1k
rtrim3 trim_source trim3 1k
rtrim4 trim_source trim4 1k

* SLICE
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel wsel wsel wsel pre_n
+ dl dlb wd wdb vdd 0 column_mux
xamp dl dlb sae cal trim0 trim1 trim2 trim3 trim4 q0 dout vdd 0 sense_amp
cwire dout 0 10f
xload next dout vdd 0 sg13g2_buf_1

* SEARCH
* Nine decisions a search, from mid-scale, over +/-128 mV
vsearch search 0 pwl(0 1 {9.7*tclk} 1 {9.7*tclk+tedge} 0 {9.9*tclk} 0 {9.9*tclk+tedge} 1)
.model search_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)
.model decision_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=40p fall_delay=40p)
asearch_in [search] [search_d] search_in
adecision_in [clk q0] [clk_d decision_d] decision_in
.model search_rtl d_cosim simulation="$ROOT/build/rtl/step_search.so" delay=100p
asearch [decision_d search_d clk_d] [code8 code7 code6 code5 code4 code3 code2 code1 code0] search_rtl
.model code_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge} input_load=1f)
acode [code0 code1 code2 code3 code4 code5 code6 code7 code8] [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8] code_out

* INPUT DAC
bdiff diff 0 v = {search_lsb}*(v(bit0) + 2*v(bit1) + 4*v(bit2) + 8*v(bit3) + 16*v(bit4) + 32*v(bit5)
+ + 64*v(bit6) + 128*v(bit7) + 256*v(bit8) - 256)
bbl bl_source 0 v = {vdd} + v(diff)/2
bblb blb_source 0 v = {vdd} - v(diff)/2
rbl bl_source bl0 1k
rblb blb_source blb0 1k

.save v(diff) v(q0)
.tran 1n {tstop}
.csparam tclk={tclk} lsb={search_lsb}

.control
set xtrtol=7
run
rusage all

* READINGS
let t = 9.65*tclk
meas tran offset0 find v(diff) at=$&t
let t = 18.65*tclk
meas tran offset31 find v(diff) at=$&t

* A search pinned at either end of its range has no reading.
let limit = 255*lsb
if abs(offset0 + lsb/2) ge limit or abs(offset31 + lsb/2) ge limit
  echo trim search out of range
else
  let trim_step_mv = 1000*(offset31 - offset0)/31
  print trim_step_mv
end
.endc
.end
