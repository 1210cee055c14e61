Secalis write margin, one column slice written as the macro writes it

.include write_edges.spice
.param settle=0.25n
.param tstop={t_close+settle}

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
* Smooth edges set no breakpoints. Straight-line edges doubled each step's time points (111 in
* place of 54 in an sf_cold sample). Each source sits behind the on-resistance of the stage that
* drives its net in the macro (6 um PMOS on PRE_N, 2 um PMOS on the others).
.func rise(at, edge) {0.5 + 0.5*tanh(2.197*(time - at)/edge)}
bpre pre_source 0 v = {vdd}*rise(t_pre, edge_pre)
rpre pre_source pre_n 400
bwl wl_source 0 v = {vdd}*rise(t_wl, edge_wl)*(1 - rise(t_close, edge_wl_fall))
rwl wl_source wl 1.2k
bwen wen_source 0 v = {vdd}*rise(t_wl - wen_lead, edge_wen)*(1 - rise(t_close - wen_fall_lead, edge_wen))
rwen wen_source wen 1.2k
bwsel wsel_source 0 v = {vdd}*rise(t_wl + wsel_lag, edge_wsel)*(1 - rise(t_close + wsel_fall_lag, edge_wsel))
rwsel wsel_source wsel0 1.2k

* WRITE PATH
* A 1 is written, so WDB is pulled down and WD floats from its precharge. The driver's ground is
* the swept level, which holds WDB and, through the pass gate, the low bitline there. A 0 written
* over a 1 gave the same margin within 5 mV at typical, sf_cold and fs_hot, nominal.
vlevel low 0 0
xwrite vdd wen pre_n wd wdb vdd low write_driver
* Columns 1 to 3 of the group are not written, and their bitlines are held at the precharge level
xmux bl0 blb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wsel0 0 0 0 pre_n dl dlb wd wdb vdd 0 column_mux
xprecharge bl0 blb0 pre_n vdd precharge

* COLUMN
* The cell of row 0 holds a 0 and takes the 1. The other rows hold a checkerboard column.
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

* reltol 1e-3 in place of the header's 1e-4 takes a third less time. With steps of at most 0.1 ns
* it gave the margin within 1 mV of a run at 1e-5 and 20 ps steps, at typical and in a slow_cold
* sample. Steps of up to 0.5 ns stopped four slow_cold samples of 40 on a time step too small.
.option reltol=1e-3
.save v(xcell_0_0.q) v(xcell_0_0.qb)
.csparam vdd={vdd} tstop={tstop}

.control
* SEARCH
* Bisection over the low side's level from 0 to VDD/2 in seven writes, to 4.2 mV. The cell counts
* as written when it holds the new data once the wordline has closed. alter keeps the sample's
* mismatch and needs no reset, which would expand the netlist again at every step. The search's
* own vectors live in the constants plot, because each tran opens a plot of its own.
let low = 0
let high = vdd/2
let written_any = 0
let stopped = 0
let step = 0
while step < 7
  let level = (low + high)/2
  alter vlevel dc = $&level
  tran 0.2n $&tstop 0 0.1n
  let last = length(time) - 1
  let split = v(xcell_0_0.q)[last] - v(xcell_0_0.qb)[last]
  let end_time = time[last]
  set split_value = "$&split"
  set end_value = "$&end_time"
  setplot const
  destroy all
  if $end_value < tstop*0.999
    let stopped = 1
  end
  if $split_value > vdd/2
    let low = level
    let written_any = 1
  else
    let high = level
  end
  let step = step + 1
end

* A draw that no step wrote is tried at ground once more
if written_any = 0
  let low = 0
  alter vlevel dc = 0
  tran 0.2n $&tstop 0 0.1n
  let last = length(time) - 1
  let split = v(xcell_0_0.q)[last] - v(xcell_0_0.qb)[last]
  let end_time = time[last]
  set split_value = "$&split"
  set end_value = "$&end_time"
  setplot const
  if $end_value < tstop*0.999
    let stopped = 1
  end
  if $split_value > vdd/2
    let written_any = 1
  end
end

* A draw that is never written, or a write that stopped early, prints no figure
if stopped = 1
  echo a write stopped before its end
else
  if written_any = 0
    echo cell not written with its low side at ground
  else
    let margin_mv = 1000*low
    print margin_mv
  end
end
.endc
.end
