Secalis sense amplifier trim step and DNL at forced codes, one column slice

* A cycle of 7 ns leaves SAE 2.9 ns before the falling edge at which the search takes Q. At 5 ns
* the drawn amplifier at slow_cold had not flipped Q for an 8 mV input by then, so the search
* took the previous decision.
.param tclk=7n tsae=0.6n tedge=100p
.param search_lsb=0.0625m
.param tstop={96.7*tclk}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND PHASES
vclk clk_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 200
cclk clk 0 4f
vsae sae_source 0 pulse(0 {vdd} {tclk+tsae} {tedge} {tedge} {tclk/2-tsae-tedge} {tclk})
rsae sae_source sae 300
* SAE wire, as in the offset bench
csae sae 0 4f
rpre clk_source pre_n 300

* COLUMN SELECT AND WRITE PATH
* Column 0 stays selected through SAE. Through the column decoder, which releases it at SAE as
* in a read, the step read 3% lower at typical and the run took twice as long (doc/runs.md).
vselect select_on 0 0
rselect0 select_on rsel_n0 500
rselect1 vdd rsel_n1 500
rselect2 vdd rsel_n2 500
rselect3 vdd rsel_n3 500
rwsel wsel 0 500
rwd vdd wd 2k
rwdb vdd wdb 2k
rwl wl 0 200

* FORCED TRIM CODES
* CAL stays low, as in a read, so the rounding load is off.
rcal cal 0 500
* Codes 0, 1, 2, 4, 8, 15, 16 and 31, one search each, changed between searches
vtrim0 trim0_source 0 pwl(0 0 {12.7*tclk} 0 {12.7*tclk+tedge} {vdd} {24.7*tclk} {vdd}
+ {24.7*tclk+tedge} 0 {36.7*tclk} 0 {36.7*tclk+tedge} 0 {48.7*tclk} 0 {48.7*tclk+tedge} 0
+ {60.7*tclk} 0 {60.7*tclk+tedge} {vdd} {72.7*tclk} {vdd} {72.7*tclk+tedge} 0 {84.7*tclk} 0
+ {84.7*tclk+tedge} {vdd})
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 pwl(0 0 {12.7*tclk} 0 {12.7*tclk+tedge} 0 {24.7*tclk} 0
+ {24.7*tclk+tedge} {vdd} {36.7*tclk} {vdd} {36.7*tclk+tedge} 0 {48.7*tclk} 0 {48.7*tclk+tedge} 0
+ {60.7*tclk} 0 {60.7*tclk+tedge} {vdd} {72.7*tclk} {vdd} {72.7*tclk+tedge} 0 {84.7*tclk} 0
+ {84.7*tclk+tedge} {vdd})
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 pwl(0 0 {12.7*tclk} 0 {12.7*tclk+tedge} 0 {24.7*tclk} 0 {24.7*tclk+tedge} 0
+ {36.7*tclk} 0 {36.7*tclk+tedge} {vdd} {48.7*tclk} {vdd} {48.7*tclk+tedge} 0 {60.7*tclk} 0
+ {60.7*tclk+tedge} {vdd} {72.7*tclk} {vdd} {72.7*tclk+tedge} 0 {84.7*tclk} 0
+ {84.7*tclk+tedge} {vdd})
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 pwl(0 0 {12.7*tclk} 0 {12.7*tclk+tedge} 0 {24.7*tclk} 0 {24.7*tclk+tedge} 0
+ {36.7*tclk} 0 {36.7*tclk+tedge} 0 {48.7*tclk} 0 {48.7*tclk+tedge} {vdd} {60.7*tclk} {vdd}
+ {60.7*tclk+tedge} {vdd} {72.7*tclk} {vdd} {72.7*tclk+tedge} 0 {84.7*tclk} 0
+ {84.7*tclk+tedge} {vdd})
rtrim3 trim3_source trim3 1k
vtrim4 trim4_source 0 pwl(0 0 {12.7*tclk} 0 {12.7*tclk+tedge} 0 {24.7*tclk} 0 {24.7*tclk+tedge} 0
+ {36.7*tclk} 0 {36.7*tclk+tedge} 0 {48.7*tclk} 0 {48.7*tclk+tedge} 0 {60.7*tclk} 0
+ {60.7*tclk+tedge} 0 {72.7*tclk} 0 {72.7*tclk+tedge} {vdd} {84.7*tclk} {vdd}
+ {84.7*tclk+tedge} {vdd})
rtrim4 trim4_source trim4 1k

* SLICE
xmux bl0 blb0 vdd vdd vdd vdd vdd vdd rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel wsel wsel wsel pre_n
+ dl dlb wd wdb vdd 0 column_mux
xamp dl dlb sae cal trim0 trim1 trim2 trim3 trim4 q0 dout vdd 0 sense_amp
cwire dout 0 10f
xload next dout vdd 0 sg13g2_buf_1

* BITLINE LOAD
* As in the offset bench: column 0's cells as their access devices with the drawn array's wiring,
* and columns 1 to 3 tied to the supply behind their read pass gates, which stay off. The 64
* cells were three quarters of the deck's transistors and two thirds of its run time.
xload_bl0 bl0 wl 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
xload_bl1 bl0 wl vdd 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
xload_blb0 blb0 wl 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
xload_blb1 blb0 wl vdd 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
cwire_bl bl0 0 14.3f
cwire_blb blb0 0 14.3f
xprecharge0 bl0 blb0 pre_n vdd precharge

* SEARCH
vsearch search 0 pwl(0 1 {12.7*tclk} 1 {12.7*tclk+tedge} 0 {12.9*tclk} 0 {12.9*tclk+tedge} 1
+ {24.7*tclk} 1 {24.7*tclk+tedge} 0 {24.9*tclk} 0 {24.9*tclk+tedge} 1 {36.7*tclk} 1
+ {36.7*tclk+tedge} 0 {36.9*tclk} 0 {36.9*tclk+tedge} 1 {48.7*tclk} 1 {48.7*tclk+tedge} 0
+ {48.9*tclk} 0 {48.9*tclk+tedge} 1 {60.7*tclk} 1 {60.7*tclk+tedge} 0 {60.9*tclk} 0
+ {60.9*tclk+tedge} 1 {72.7*tclk} 1 {72.7*tclk+tedge} 0 {72.9*tclk} 0 {72.9*tclk+tedge} 1
+ {84.7*tclk} 1 {84.7*tclk+tedge} 0 {84.9*tclk} 0 {84.9*tclk+tedge} 1)
.model search_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)
.model decision_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=40p fall_delay=40p)
asearch_in [search] [search_d] search_in
adecision_in [clk q0] [clk_d decision_d] decision_in
.model search_rtl d_cosim simulation="$ROOT/build/rtl/trim_search.so" delay=100p
asearch [decision_d search_d clk_d] [code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] search_rtl
.model code_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge} input_load=1f)
acode [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11]
+ [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11] code_out

* INPUT DAC
* Common mode at the supply, where the bitlines sit when the trim is set
bdiff diff 0 v = {search_lsb}*(v(bit0) + 2*v(bit1) + 4*v(bit2) + 8*v(bit3) + 16*v(bit4) + 32*v(bit5)
+ + 64*v(bit6) + 128*v(bit7) + 256*v(bit8) + 512*v(bit9) + 1024*v(bit10) + 2048*v(bit11) - 2048)
bbl bl_source 0 v = {vdd} + v(diff)/2
bblb blb_source 0 v = {vdd} - v(diff)/2
rbl bl_source bl0 1k
rblb blb_source blb0 1k

.save v(diff) v(q0)
.tran 1n {tstop}
.csparam tclk={tclk} lsb={search_lsb}

.control
* XSPICE lowers trtol to 1, which doubles the time points here. Set back to 7, it moved no decision.
set xtrtol=7
run

* READINGS
* Code order 0, 1, 2, 4, 8, 15, 16, 31, one search every 12 cycles
let t_read = 12.65*tclk
let t_search = 12*tclk
let t = t_read
meas tran offset0 find v(diff) at=$&t
let t = t + t_search
meas tran offset1 find v(diff) at=$&t
let t = t + t_search
meas tran offset2 find v(diff) at=$&t
let t = t + t_search
meas tran offset4 find v(diff) at=$&t
let t = t + t_search
meas tran offset8 find v(diff) at=$&t
let t = t + t_search
meas tran offset15 find v(diff) at=$&t
let t = t + t_search
meas tran offset16 find v(diff) at=$&t
let t = t + t_search
meas tran offset31 find v(diff) at=$&t

* A search pinned at either end of its range has no reading.
let limit = 2047*lsb
let pinned = 0
foreach reading offset0 offset1 offset2 offset4 offset8 offset15 offset16 offset31
  if abs($reading + lsb/2) ge limit
    let pinned = pinned + 1
  end
end

* STEP AND DNL
* Steps 0-1, 1-2 and 15-16 are read directly. The other major carries, 3-4 and 7-8, are the new
* bit's weight less the weights of the bits that it clears, each weight taken against code 0.
let mean = (offset31 - offset0)/31
let step_a = offset1 - offset0
let step_b = offset2 - offset1
let step_c = offset4 - offset2 - offset1 + offset0
let step_d = offset8 - offset4 - offset2 - offset1 + 2*offset0
let step_e = offset16 - offset15
let worst = 0
foreach step step_a step_b step_c step_d step_e
  if abs($step - mean) gt worst
    let worst = abs($step - mean)
  end
end

if pinned eq 0
  let trim_step_mv = 1000*mean
  let trim_dnl = worst/abs(mean)
  print trim_step_mv
  print trim_dnl
else
  echo trim search out of range
end
.endc
.end
