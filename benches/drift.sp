Secalis sense amplifier residual offset after a supply move, one column slice
.include ../design/calibrator.spice

* The amplifier is calibrated at {vdd} and its residual offset searched at {vdd_read}. The
* timing is that of the offset bench with a first search of nine decisions, and three more cycles
* between calibration and the second search, in which the supply moves.
.param tclk=7n tsae=0.6n tedge=100p
.param search_lsb=0.15m
.param tmove={15.2*tclk} tsettle={16.2*tclk}
.param tstop={24.7*tclk}

* A current tolerance of 0.1 pA, as in the offset bench. At 1 pA sample 1 calibrated at 1.08 V
* stopped on a time step too small at 50.9 ns, and at 0.1 pA it gives the same code and residual
* as at 0.01 pA.
.option abstol=1e-13

* SUPPLY
vdd vdd 0 pwl(0 0 2n {vdd} {tmove} {vdd} {tsettle} {vdd_read})

* CLOCK AND PHASES
* Clock, SAE and reset follow the supply through unit pulses scaled by it.
vclk clk_unit 0 pulse(0 1 {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
bclk clk_source 0 v = v(vdd)*v(clk_unit)
rclk clk_source clk 200
cclk clk 0 4f
vsae sae_unit 0 pulse(0 1 {tclk+tsae} {tedge} {tedge} {tclk/2-tsae-tedge} {tclk})
bsae sae_source 0 v = v(vdd)*v(sae_unit)
rsae sae_source sae 300
csae sae 0 4f
rpre clk_source pre_n 300

* WRITE PATH
* The write driver's precharge holds WD and WDB at the supply.
rwd vdd wd 2k
rwdb vdd wdb 2k
rwl wl 0 200

* CONTROLLER
* The controller's bridges keep their levels at the calibration supply after the move, which
* the kit buffers behind them absorb.
vrst rst_unit 0 pwl(0 0 {7.7*tclk} 0 {7.7*tclk+tedge} 1)
brst rst_source 0 v = v(vdd)*v(rst_unit)
rrst rst_source rst_n 500
xcalibrator clk rst_n q0 0 0 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 cal cal_done vdd 0 calibrator

* SLICE
xmux bl0 blb0 vdd vdd vdd vdd vdd vdd rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 pre_n
+ dl dlb wd wdb vdd 0 column_mux
xamp dl dlb sae cal trim0 trim1 trim2 trim3 trim4 q0 dout vdd 0 sense_amp

* BITLINE LOAD
* As in the offset bench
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
* As in the offset bench, with the search input held low three cycles longer while the supply
* moves. The decision threshold sits at 0.6 V, half of either supply in the middle of the range.
vsearch search 0 pwl(0 1 {9.7*tclk} 1 {9.7*tclk+tedge} 0 {17.7*tclk} 0 {17.7*tclk+tedge} 1)
.model search_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)
.model decision_in adc_bridge(in_low={(vdd+vdd_read)/4} in_high={(vdd+vdd_read)/4} rise_delay=40p fall_delay=40p)
asearch_in [search] [search_d] search_in
adecision_in [clk q0] [clk_d decision_d] decision_in
.model search_rtl d_cosim simulation="$ROOT/build/rtl/drift_search.so" delay=100p irreversible=2
asearch [decision_d search_d clk_d] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] search_rtl
.model code_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge} input_load=1f)
acode [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9]
+ [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9] code_out

* INPUT DAC
* The common mode follows the supply, as the equalized bitlines do.
bdiff diff 0 v = {search_lsb}*(v(bit0) + 2*v(bit1) + 4*v(bit2) + 8*v(bit3) + 16*v(bit4) + 32*v(bit5)
+ + 64*v(bit6) + 128*v(bit7) + 256*v(bit8) + 512*v(bit9) - 512)
bbl bl_source 0 v = v(vdd) + v(diff)/2
bblb blb_source 0 v = v(vdd) - v(diff)/2
rbl bl_source bl_drive 1.5k
rblb blb_source blb_drive 1.5k

* INPUT SWITCHES
* As in the offset bench, off while the search input is low, through calibration and the move
vfloat float_unit 0 pwl(0 0 {9.7*tclk} 0 {9.7*tclk+tedge} 1 {17.7*tclk} 1 {17.7*tclk+tedge} 0)
bfloat float_source 0 v = v(vdd)*v(float_unit)
rfloat float_source float 500
xswitch_bl bl_drive float bl0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xswitch_blb blb_drive float blb0 vdd sg13_lv_pmos w=2u l=0.13u ng=1

.save v(diff) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.tran 1n {tstop}
.csparam tclk={tclk} lsb={search_lsb} vdd_cal={vdd} vdd_read={vdd_read} tmove={tmove}

.control
set xtrtol=7
run

* READINGS
let t_before = 9.65*tclk
let t_after = 24.65*tclk
meas tran before find v(diff) at=$&t_before
meas tran after find v(diff) at=$&t_after
meas tran done_at_move find v(cal_done) at=$&tmove
meas tran level0 find v(trim0) at=$&t_after
meas tran level1 find v(trim1) at=$&t_after
meas tran level2 find v(trim2) at=$&t_after
meas tran level3 find v(trim3) at=$&t_after
meas tran level4 find v(trim4) at=$&t_after
let half = vdd_read/2
let trim_code = (level0 gt half) + 2*(level1 gt half) + 4*(level2 gt half) + 8*(level3 gt half) + 16*(level4 gt half)

* Calibration must have ended before the supply moves, and a search pinned at either end of its
* range has no reading, so no figure is printed then.
let limit = 255*lsb
let limit_after = 63*lsb
if abs(before + lsb/2) lt limit and abs(after + lsb/2) lt limit_after and done_at_move gt vdd_cal/2
  let offset_before_mv = 1000*(before + lsb/2)
  let residual_mv = 1000*(after + lsb/2)
  let residual_abs_mv = abs(residual_mv)
  print offset_before_mv
  print residual_mv
  print residual_abs_mv
  print trim_code
else
  echo offset search out of range or calibration unfinished at the supply move
end
.endc
.end
