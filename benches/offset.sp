Secalis sense amplifier offset before and after calibration, one column slice
.include ../design/calibrator.spice

* A cycle of 7 ns leaves SAE 2.9 ns before the falling edge at which the search takes Q. At 5 ns
* the drawn amplifier at slow_cold had not flipped Q for an 8 mV input by then, so the search
* took the previous decision.
.param tclk=7n tsae=0.6n tedge=100p
.param search_lsb=0.15m
.param tstop={16.7*tclk}

* A current tolerance of 0.1 pA in place of 1 pA: with the drawn precharge in the column, sample 30
* at slow_cold stopped on a time step too small at 128 ns. Six other samples read the same either way.
.option abstol=1e-13

* SUPPLY
* The supply ramps up before the first clock. Started from an operating point at full supply,
* the output latch can sit metastable, and two fast_hot samples then stopped on a time step too
* small as it resolved across the decision bridge's threshold.
vdd vdd 0 pwl(0 0 2n {vdd})

* CLOCK AND PHASES
* SAE fires once a cycle after a replica-like delay and ends with CLK. PRE_N follows CLK, as
* timing_control gives it in reads and in calibration alike.
vclk clk_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 200
cclk clk 0 4f
vsae sae_source 0 pulse(0 {vdd} {tclk+tsae} {tedge} {tedge} {tclk/2-tsae-tedge} {tclk})
rsae sae_source sae 300
* Without the wire load of SAE one sf_cold sample stopped on a time step too small in the ramp.
csae sae 0 4f
rpre clk_source pre_n 300

* WRITE PATH
* The write driver's precharge holds WD and WDB at the supply.
rwd vdd wd 2k
rwdb vdd wdb 2k
rwl wl 0 200

* CONTROLLER
* RST_N is released two cycles before the first search ends, so that the two cycles of the
* controller's reset synchroniser, in which it reads no decision, overlap that search.
vrst rst_source 0 pwl(0 0 {2.7*tclk} 0 {2.7*tclk+tedge} {vdd})
rrst rst_source rst_n 500
* The controller's logic with the kit buffers of the slice's own outputs: its five trim bits and
* CAL. CAL_DONE is read before its buffer. The fifteen trim outputs of the other slices drive
* nothing here, and their buffers took a tenth of the run time.
xcalibrator clk rst_n q0 0 0 0 trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a trim6_a trim7_a trim8_a
+ trim9_a trim10_a trim11_a trim12_a trim13_a trim14_a trim15_a trim16_a trim17_a trim18_a trim19_a
+ cal_a cal_done_a calibrator_logic
xtrim0 trim0 trim0_a vdd 0 sg13g2_buf_1
xtrim1 trim1 trim1_a vdd 0 sg13g2_buf_1
xtrim2 trim2 trim2_a vdd 0 sg13g2_buf_1
xtrim3 trim3 trim3_a vdd 0 sg13g2_buf_1
xtrim4 trim4 trim4_a vdd 0 sg13g2_buf_1
xcal cal cal_a vdd 0 sg13g2_buf_2

* SLICE
xmux bl0 blb0 vdd vdd vdd vdd vdd vdd rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 pre_n
+ dl dlb wd wdb vdd 0 column_mux
xamp dl dlb sae cal trim0 trim1 trim2 trim3 trim4 q0 dout vdd 0 sense_amp

* BITLINE LOAD
* The 16 cells of column 0 (wordline low) stand as their access devices, eight cells a device
* with a stored 0 and eight with a stored 1 on each bitline, with the cells' drain junctions and
* drawn array's wiring. The cells were 96 of the deck's 308 transistors and a third of its run time.
* One device a bitline for all 16 cells stopped fs_hot sample 36 on a time step too small in the
* last decision. The load, the column decoder and the input switches come after the amplifier, so
* the slice's mismatch draw is that of the bench without them.
* Columns 1 to 3 sit behind read pass gates that stay off, and their bitlines are tied to the
* supply, where their precharge held them.
xload_bl0 bl0 wl 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
xload_bl1 bl0 wl vdd 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
xload_blb0 blb0 wl 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
xload_blb1 blb0 wl vdd 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p pd=8.64u as=0.544p ps=8.64u
cwire_bl bl0 0 14.3f
cwire_blb blb0 0 14.3f
xprecharge0 bl0 blb0 pre_n vdd precharge

* COLUMN SELECT
* Address 0 and WE low, so the decoder selects column 0 as in a read, and as CAL forces it during
* calibration. The other three slices' select gates and wiring sit on RSEL_N0.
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
* Four decisions before calibration and seven after. The search input drops between them, which
* sets the code back to mid-scale while the input switches are off. The searches start at bit 8
* and bit 6 of the 10-bit code (offset_search's FIRST_TOP and LATER_TOP), which cover 38.4 mV and
* 9.6 mV each side. The one after calibration ends on the code that a full search gives there.
* The one before it stops after bit 5 (FIRST_BOTTOM), at the centre of a bin of 32 steps
* (4.8 mV): the offset before trim is read only for its spread of 5 to 7 mV, which that bin
* widens by about 4%, so the row reads high.
vsearch search 0 pwl(0 1 {4.7*tclk} 1 {4.7*tclk+tedge} 0 {9.7*tclk} 0 {9.7*tclk+tedge} 1)
.model search_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)
.model decision_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=40p fall_delay=40p)
asearch_in [search] [search_d] search_in
adecision_in [clk q0] [clk_d decision_d] decision_in
* The controller already holds place 1 in the call order, and a second instance there crashes
* ngspice, so the search takes place 2.
.model search_rtl d_cosim simulation="$ROOT/build/rtl/offset_search.so" delay=100p irreversible=2
asearch [decision_d search_d clk_d] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] search_rtl
.model code_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge} input_load=1f)
acode [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9]
+ [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9] code_out

* INPUT DAC
* The bitlines of column 0 are driven around the supply. A read whose split is as small as the
* offset leaves its high bitline at the precharge level and its low one a few millivolts below,
* so that is the common level at which the offset matters.
bdiff diff 0 v = {search_lsb}*(v(bit0) + 2*v(bit1) + 4*v(bit2) + 8*v(bit3) + 16*v(bit4) + 32*v(bit5)
+ + 64*v(bit6) + 128*v(bit7) + 256*v(bit8) + 512*v(bit9) - 512)
bbl bl_source 0 v = {vdd} + v(diff)/2
bblb blb_source 0 v = {vdd} - v(diff)/2
rbl bl_source bl_drive 1.5k
rblb blb_source blb_drive 1.5k

* INPUT SWITCHES
* A kit PMOS on each side is off from the end of the first search to the end of calibration, so
* that the controller calibrates the amplifier on floating bitlines after the precharge, as in
* the macro. The search after calibration is a run of reads.
vfloat float_source 0 pwl(0 0 {4.7*tclk} 0 {4.7*tclk+tedge} {vdd} {9.7*tclk} {vdd} {9.7*tclk+tedge} 0)
rfloat float_source float 500
xswitch_bl bl_drive float bl0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xswitch_blb blb_drive float blb0 vdd sg13_lv_pmos w=2u l=0.13u ng=1

.save v(diff) v(cal_done_a) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.tran 1n {tstop}
.csparam tclk={tclk} lsb={search_lsb} vdd={vdd}

.control
* XSPICE lowers trtol to 1, which doubles the time points here. Set back to 7, it moved no decision.
set xtrtol=7
run

* READINGS
let t_before = 4.65*tclk
let t_after = 16.65*tclk
meas tran before find v(diff) at=$&t_before
meas tran after find v(diff) at=$&t_after
meas tran done find v(cal_done_a) at=$&t_after
meas tran level0 find v(trim0) at=$&t_after
meas tran level1 find v(trim1) at=$&t_after
meas tran level2 find v(trim2) at=$&t_after
meas tran level3 find v(trim3) at=$&t_after
meas tran level4 find v(trim4) at=$&t_after
let half = vdd/2
let trim_code = (level0 gt half) + 2*(level1 gt half) + 4*(level2 gt half) + 8*(level3 gt half) + 16*(level4 gt half)

* A search pinned at either end of its range has no reading, so no figure is printed then. The
* first search's codes lie 16, 48, ... 240 steps from mid-scale, the pinned ones at 240, and the
* second one's pinned codes 64 steps below and 63 above.
let limit = 239*lsb
let limit_after = 63*lsb
if abs(before) lt limit and abs(after + lsb/2) lt limit_after and done gt half
  let offset_before_mv = 1000*before
  let residual_mv = 1000*(after + lsb/2)
  let residual_abs_mv = abs(residual_mv)
  print offset_before_mv
  print residual_mv
  print residual_abs_mv
  print trim_code
else
  echo offset search out of range or calibration unfinished
end
.endc
.end
