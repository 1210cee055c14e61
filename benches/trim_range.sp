Secalis sense amplifier calibration with an offset injected at DL, nominal slice
.include ../design/calibrator.spice

* A cycle of 7 ns leaves SAE 2.9 ns before the falling edge at which the search takes Q. At 5 ns
* the drawn amplifier at slow_cold had not flipped Q for an 8 mV input by then, so the search
* took the previous decision.
.param tclk=7n tsae=0.6n tedge=100p
.param search_lsb=0.0625m
.param tstop={17.7*tclk}

* SUPPLY
* Ramped before the first clock, as in the offset bench
vdd vdd 0 pwl(0 0 2n {vdd})

* CLOCK AND PHASES
vclk clk_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 200
cclk clk 0 4f
vsae sae_source 0 pulse(0 {vdd} {tclk+tsae} {tedge} {tedge} {tclk/2-tsae-tedge} {tclk})
rsae sae_source sae 300
csae sae 0 4f
rpre clk_source pre_n 300

* WRITE PATH
* The write driver's precharge holds WD and WDB at the supply.
rwd vdd wd 2k
rwdb vdd wdb 2k
rwl wl 0 200

* CONTROLLER
* Calibration runs from the release of RST_N at once.
vrst rst_source 0 pwl(0 0 {1.7*tclk} 0 {1.7*tclk+tedge} {vdd})
rrst rst_source rst_n 500
xcalibrator clk rst_n q0 0 0 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 cal cal_done vdd 0 calibrator

* SLICE
* The injected offset (parameter inject, in V) sits in series with the amplifier's DL input.
xmux bl0 blb0 vdd vdd vdd vdd vdd vdd rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 pre_n
+ dl dlb wd wdb vdd 0 column_mux
vinject dl_amp dl {inject}
xamp dl_amp dlb sae cal trim0 trim1 trim2 trim3 trim4 q0 dout vdd 0 sense_amp

* BITLINE LOAD
* As in the offset bench: column 0's cells as their access devices with the drawn array's wiring,
* and columns 1 to 3 tied to the supply behind their read pass gates, which stay off.
xload_bl0 bl0 wl 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
xload_bl1 bl0 wl vdd 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
xload_blb0 blb0 wl 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
xload_blb1 blb0 wl vdd 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
cwire_bl bl0 0 14.3f
cwire_blb blb0 0 14.3f
xprecharge0 bl0 blb0 pre_n vdd precharge

* COLUMN SELECT
* As in the offset bench
ra0 a0 0 500
ra0b vdd a0b 500
ra1 a1 0 500
ra1b vdd a1b 500
rwe we 0 500
rwen wen 0 500
xcolumn a0 a0b a1 a1b we cal wen sae rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 vdd 0
+ column_decoder
cselect_others rsel_n0 0 12f

* SEARCH
* One search of nine decisions once calibration has ended, from bit 8 of the 12-bit code
* (offset_search's LATER_TOP), which covers 16 mV each side, more than a residual that meets its
* row can be. The search input stays low during calibration, which holds the code at mid-scale.
vsearch search 0 pwl(0 0 {8.7*tclk} 0 {8.7*tclk+tedge} 1)
.model search_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)
.model decision_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=40p fall_delay=40p)
asearch_in [search] [search_d] search_in
adecision_in [clk q0] [clk_d decision_d] decision_in
* Place 2 in the call order, as in the offset bench
.model search_rtl d_cosim simulation="$ROOT/build/rtl/range_search.so" delay=100p irreversible=2
asearch [decision_d search_d clk_d] [code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] search_rtl
.model code_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge} input_load=1f)
acode [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11]
+ [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11] code_out

* INPUT DAC
bdiff diff 0 v = {search_lsb}*(v(bit0) + 2*v(bit1) + 4*v(bit2) + 8*v(bit3) + 16*v(bit4) + 32*v(bit5)
+ + 64*v(bit6) + 128*v(bit7) + 256*v(bit8) + 512*v(bit9) + 1024*v(bit10) + 2048*v(bit11) - 2048)
bbl bl_source 0 v = {vdd} + v(diff)/2
bblb blb_source 0 v = {vdd} - v(diff)/2
rbl bl_source bl_drive 1.5k
rblb blb_source blb_drive 1.5k

* INPUT SWITCHES
* As in the offset bench, off from the release of RST_N to the end of calibration
vfloat float_source 0 pwl(0 0 {1.7*tclk} 0 {1.7*tclk+tedge} {vdd} {8.7*tclk} {vdd} {8.7*tclk+tedge} 0)
rfloat float_source float 500
xswitch_bl bl_drive float bl0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xswitch_blb blb_drive float blb0 vdd sg13_lv_pmos w=2u l=0.13u ng=1

.save v(diff) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.tran 1n {tstop}
.csparam tclk={tclk} lsb={search_lsb} vdd={vdd}

.control
set xtrtol=7
run

* READINGS
let t_read = 17.65*tclk
meas tran after find v(diff) at=$&t_read
meas tran done find v(cal_done) at=$&t_read
meas tran level0 find v(trim0) at=$&t_read
meas tran level1 find v(trim1) at=$&t_read
meas tran level2 find v(trim2) at=$&t_read
meas tran level3 find v(trim3) at=$&t_read
meas tran level4 find v(trim4) at=$&t_read
let half = vdd/2
let trim_code = (level0 gt half) + 2*(level1 gt half) + 4*(level2 gt half) + 8*(level3 gt half) + 16*(level4 gt half)

* A search pinned at either end of its range has no reading. Its pinned codes lie 256 steps below
* mid-scale and 255 above.
let limit = 255*lsb
if abs(after + lsb/2) lt limit and done gt half
  let residual_mv = 1000*(after + lsb/2)
  let residual_abs_mv = abs(residual_mv)
  print residual_mv
  print residual_abs_mv
  print trim_code
else
  echo residual search out of range or calibration unfinished
end
.endc
.end
