# Design failures

Each entry is a failure met while building Secalis, with its cause and the fix that went in. Every
figure below comes from a simulation of the schematic netlists, unless the entry says that it ran
on the extracted column_mux and sense_amp, by `signoff sim` on the bench that the entry names, or
by a hand rerun of that bench's deck. The corner is typical and the amplifier nominal unless the
entry names a corner or a sample.

## Macro bench

- **A sf_cold mismatch sample stopped at the end of a write (F6).** Sample 290001 (seed 29) stopped
  on a time step too small at 223.7 ns, Gear at 2e-4, checkerboard part. A rerun with every node
  saved from 200 ns (run f6trace, 260 CPU s) showed the cells written at 220 ns flipped within 1.5 ns,
  with the floating bitline at 0.42 to 0.58 V, so the write itself was done. The nodes that moved in
  the last points were the end of the write delay chain in timing_control: write_delay7 falling
  slowly through the last long-channel inverter (XM105 and XM106, L 1 um), whose output write_done
  was kicked 0.14 V below ground by that inverter's own gate-drain capacitance, against the small
  gate load of the NOR that makes done_b, and then rose into it. Two mends were tried. A
  minimum-length last stage (0.6/0.3 um) moved the kick one stage up (write_delay7 to 1.40 V at
  fast_hot). A 1 x 1 um PMOS capacitor on write_done cut its kick to 0.04 V and let sample 290001
  run past 300 ns, but both seed-29 samples then stopped in the inverse part (184.6 and 284.6 ns,
  run mm29), so it was withdrawn. Every stop met since falls 2.9 to 4.6 ns after a write's rising
  edge and moves with any change of circuit or setting (`doc/runs.md`). Not mended; the
  macro bench at the five nominal corners runs through, and the stop stays on the pending list.
- **The bench's solver setting read the split 4.7% high.** Against the reference at reltol 1e-5,
  Gear at 2e-4 gave 81.77 mV of least data-line split against 78.11 mV, past the 3% that a setting
  may move a figure, and Gear at 1e-4 still 3.3%. Trapezoidal steps at 2e-4 gave 1.2%, and the
  bench now takes them (`doc/runs.md`).

- **Every checked read came back inverted.** In the macro netlist the latched write enable and data
  were named `we` and `din0` to `din3`, beside the pins `WE` and `DIN0` to `DIN3`. ngspice folds
  case, so each latch's output was shorted to its own pin, and the write driver saw each pin change
  0.5 ns after the rising edge. Every write stored the next word, which in the checkerboard order is
  the inverse, and the last write of a pass turned into a read. The latched nets are now `write`
  and `data0` to `data3`, and a 330 ns rerun of the macro deck at typical shows the data held through the write. The
  whole macro bench in CI then read all 128 bits at every corner.

- **The first macro run did not finish in 40 minutes.** ngspice lowers trtol to 1 whenever XSPICE
  devices are present (the controller's bridges and d_cosim), and with reltol 1e-4 the whole macro
  took over 35 CPU minutes before signoff's time-out stopped it. A 60 ns slice of the deck showed
  about five Newton iterations per time point and 17 ms per matrix load. The bench now sets trtol
  back to 7, which the offset bench showed moves no decision there. It was not compared on the
  macro bench itself, and the bench still takes about 58 CPU minutes (doc/runs.md).
- **A longer largest time step broke the corner runs.** With the largest step raised from 50 ps to
  0.5 ns, slow_cold and fast_hot stopped during the supply ramp on a time step too small, at about
  5 ns, while the same decks with 50 ps ran on. That was the power-up below; since the supply is on
  from the operating point, the bench runs with a largest step of 1 ns.
- **A copied run folder ran without the controller.** d_cosim reads the compiled controller through
  a link that signoff places in each run folder. A hand copy without the link ran with every trim
  line undefined at VDD/2, which drew crowbar current in the kit buffers and doubled the Newton
  iterations. Hand reruns now link the controller in first.

- **The macro bench stopped at sf_cold during power-up.** With the supply ramped from zero, every
  one of the 256 cells sat at its metastable point until about 6.8 ns and then all resolved
  together, and the run stopped at 6.88 ns on a time step too small (a dump of every node up to
  6.87 ns showed the storage nodes of rows 8, 9 and 13 falling fastest). The supply is now on
  from the operating point, with the array set to a checkerboard by
  `benches/macro_states.spice`, and RST_N still holds the controller in reset for the first
  cycle.
- **reltol 1e-3 was not robust in the macro bench.** With the supply on from the start, the
  operating point at reltol 1e-3 had not finished dynamic gmin stepping after 12 minutes.
  Source stepping (gminsteps=0) got past it in about 150 s, but the whole deck then stopped at
  sf_cold 303.6 ns into the run on a time step too small, and the same deck with fewer saved
  nodes stopped at 2.0 ns; with KLU as well its operating point failed. A looser chgtol (1e-13)
  stopped at 183.5 ns, and a looser abstol and vntol (1e-10, 1e-5) at 203.7 ns. The bench kept
  ngspice's default tolerances, and its reltol went only to 2e-4 (below).
- **A looser trtol moved the split at SAE.** In 300 ns runs at sf_cold with KLU, trtol 15, 40, 100
  and 250 in place of 7 gave 49.0, 50.9, 51.3 and 52.0 mV of split at the first read against 45.4 mV,
  and trtol 250 ended calibration on code 14 in place of 15. The split grows by about 1.5 mV a
  picosecond once SAE rises, so a few picoseconds of error in the SAE edge move it by more than
  2%. The bench keeps trtol 7.
- **The first split of the macro bench hid the checkerboard's smallest split.** Each part first
  started from the inverse of its pattern in every cell. The pattern writes only 64 of the 256
  cells, so at each read the columns beside the selected one held the same data as it, where the
  whole-array checkerboard gives them the opposite. The data-line split then came out at 103 to
  117 mV at every corner, against 80 to 88 mV for the checkerboard pass of the one-part bench at
  typical (run trap of doc/runs.md), with the same SAE time and 7% less bitline split there. Each part now starts with the
  array holding its pattern, except the 64 cells that it writes, which start inverted, so every
  write still flips its cell and every read sees the whole pattern around it.
- **Trapezoidal steps at reltol 5e-4 stopped the macro bench.** A 200 ns cut of the macro deck at
  slow_cold on the extracted core stopped on a time step too small at 122.5 ns, with 1313 Newton
  iterations spent on the last time point. At reltol 2e-4 the same cut ran through, and so did the
  whole one-part sequence at all five corners.
- **Looser settings stopped the two-part macro bench where a write flips its cell.** With every
  write flipping its cell, trapezoidal steps at reltol 2e-4 stopped the fast_hot inverse part at
  323.5 ns, and with the coefficient xmu at 0.495 the slow_cold and fast_hot checkerboard parts at
  163.0 and 383.5 ns. Gear at 5e-4 stopped three of five checkerboard parts at 263.6 to 284.9 ns,
  and Gear at 3e-4 a 420 ns cut at typical at 383.6 ns. A rerun of a stopped part with every node
  saved showed the end of the write timing chain (write_done, done_b in timing_control) moving
  most in its last 0.3 ns. The bench runs Gear at 2e-4, under which every part ran at all five
  corners, in direct runs and in CI.
- **Trapezoidal and looser Gear steps stopped offset samples.** At reltol 1e-4, trapezoidal steps
  stopped fast_hot sample 1 of the offset bench at 134 ns; at 2e-4, typical samples 4, 10 and 15 of
  the first 21 at 106.5 ns, 1.8 ns (in the supply ramp) and 43.5 ns. Gear at 2e-4 stopped typical
  sample 3 at 148.5 ns. The offset bench keeps Gear at 1e-4, under which all 200 samples ran in
  CI.
- **Eight replica cells left the data-line split under 60 mV.** The whole macro bench on the
  schematic gave 50.0 mV at typical and 44.0 mV at sf_cold with eight cells (runs q_typical and
  q_sf_cold, amplifier before its rework). The reworked amplifier has twice the input pair's gate
  capacitance, so the data lines trail the bitlines further, and 262 ns cuts of the macro deck on
  the schematic gave 42 to 62 mV with five cells and 57 mV with four at typical. With the drawn core and three cells the same cuts gave 76 to 119 mV, and the CI
  run of commit c90d3d9 gave 72 to 128 mV over every checked read (extracted sense core). The
  array now has three replica cells.
- **Separate make calls raced on a netlist.** Three `make crossing/macro/...` calls started together
  each rebuilt `build/sense_amp.spice`, and the rule that deletes a netlist without its .subckt
  line removed one that another call was writing, so two runs found no netlist. Crossing runs now
  start from one make call with -j.

## Sense amplifier and calibration

- **The amplifier repeated its last decision.** The NAND SR latch sat directly on LAT and LATB, and
  its gate load there depended on its stored state. The offset bench saw more than 8 mV of
  hysteresis at typical, which corrupted every search. LAT and LATB now drive two inverters, which set a NOR
  SR latch.
- **Calibration and reads saw different offsets.** CAL held PRE_N low for the whole cycle, so the
  amplifier decided with the precharge and equalizers on during calibration and with them off in a
  read. In the offset bench at typical the offset differed by up to about 4.5 mV between the two
  conditions, and mismatch sample 2 ended with a residual of 6.1 mV. `timing_control` now releases the precharge
  in the high phase of CLK in calibration too, while the wordlines stay off, and the same sample
  ends at 1.6 mV.
- **Calibration and reads saw different data-line loads.** While CAL was high, the column decoder
  held RSEL_N0 low through SAE, so each amplifier regenerated with its data lines on the floating
  bitline pair, where a read releases them at SAE. The offset bench tied RSEL_N0 low and drove
  the bitlines in calibration and in its search alike, so it read the residual in the
  calibration's own condition (1.88 mV at typical, 2.63 mV at worst, CI run of commit 356756c).
  Calibrated on floating bitlines and read through the decoder, on the extracted column_mux and
  sense_amp, 40 samples a corner, the residual reached 6.98 mV at fast_hot, and its mean
  sat 2.2 to 3.1 mV low at every corner (run read_a). The decoder now releases column 0 at SAE in
  calibration too, within 35 ps of a read's release. That left the mean up to 1.01 mV low at the
  hot corners (run read_b), so the rounding load went from one unit to 1.25 units, and run read_c
  reads a mean of -0.39 to +0.13 mV and 4.875 mV at worst. The offset bench now calibrates and
  reads as the macro does, and the row residual_centre holds the mean within 1 mV.
- **A fast_hot offset sample stopped during calibration.** With the read condition in the offset
  bench, fast_hot sample 29 stopped on a time step too small at 50.3 ns, 0.7 ns after the SAE of
  the first calibration decision, as the latch resolved an input near zero (run stop_fh29,
  extracted, with the rounding load of 1.25 units and the first search of six decisions). At a
  current tolerance of 0.01 pA it ran through, and two other fast_hot samples read the same codes
  and residuals at 0.1 and 0.01 pA. The committed bench, with its first search of five decisions,
  ran all 200 samples through at 0.1 pA (run read_c and the CI run of commit 0f97a03), so its
  tolerance was not changed.
- **The trim step spreads too far over the corners (open).** The trim bench (nominal amplifier)
  gave 2.35 mV at typical, 1.28 mV at slow_cold and 3.44 mV at fast_hot, and the trim covered only
  about +/-21 mV at the slow corners. The step follows the input pair's overdrive, and a spread of
  2.7 times can't fit the 2.0 to 3.0 mV window. A longer tail narrowed it a little (typical over
  slow_cold 1.65 against 1.82) but stopped the fast_hot run on a time step too small. The trim
  unit is now W 0.6u, sized for the slow corners (2.07 mV at slow_cold, +/-32 mV of range), and a
  rounding load switched in by CAL keeps the residual at half a step plus DNL where the step is
  5.33 mV (fast_hot). trim_step stays on the pending list.
- **The rounding load skewed the trim span.** Its off state loaded INTB alone, and the span at
  slow_cold was -31.8 to +27.1 mV. A unit held off on INT balances it, and the span is -32.1 to
  +32.1 mV.

- **Two fast_hot offset samples stopped on a time step too small.** The controller's d_cosim
  instance kept its default output delay of 1 ns, so its first outputs reached the kit buffers
  from an undefined level 1.3 ns into the run, while the amplifiers were still settling. It now
  has a delay of 100 ps, like the benches' own search, and both samples run. Two other samples
  then stopped at 0.43 ns, because an operating point at full supply can leave the amplifier's
  output latch metastable, and its slow resolution across the decision bridge's threshold most
  likely gave events too close together (the mechanism was not traced further). The offset bench now ramps its supply up before the first clock, as
  the macro bench does, and all 40 fast_hot samples run.

- **One sf_cold offset sample stopped on a time step too small at node SAE.** This was sample 18 in the
  CI run of commit 215a682. The bench drove SAE through 300 ohms into nothing but the amplifier's
  gates. SAE now carries a 4 fF wire load, as CLK does, in the offset and trim benches. The sample
  then runs, and so do all 200 offset samples and the five trim corners. Why the bare node failed
  was not traced further.

- **The 5 ns bench cycle read stale decisions from the drawn amplifier at slow_cold.** With 8 mV at
  its input the drawn amplifier flipped Q 2.04 ns after SAE, past the falling edge at which the
  search samples it (SAE is high for 1.9 ns of a 5 ns cycle), so the search took the previous
  decision. The trim bench then read offsets in 4 mV steps with a DNL of 4.2 steps (extracted,
  slow_cold). The offset, trim and trim_range benches now run a 7 ns cycle, which leaves SAE high
  for 2.9 ns, and the trim bench gives a DNL of 0.089 step there (run bal_trim, extracted). The
  macro runs at 50 MHz and is not affected.

## Array benches

- **Standby cells powered up metastable.** A symmetric cell started from an operating point sits
  at its metastable point and draws crowbar current, which would swamp the leakage that the standby
  bench measures. `scripts/gen_array.py --states` now writes a checkerboard of initial conditions,
  which the standby bench includes.

## Sign-off configuration

- **trim_step's out_of_reach named its attempts in words.** signoff reads each entry as the path
  of a record of one attempt, and the CI run of commit 626aea8 reported "there is no file" on the
  pending row. Each attempt now has its own short record in `doc/attempts/`, and the next run
  printed the row as unmet and recorded as out of reach.

## Kickback bench

- **The first kickback run found no butterfly curves.** The bench wrote v(xleft0.q) and
  v(xright0.qb) for each of its seven butterflies, and `read_waves` names a vector by its last part,
  so all fourteen came out as q and qb. The deck now writes each curve under a name of its own
  (left0_q, right0_qb) through `let`, and the run at fast_hot gave the lobes.

## Write margin bench

- **Four slow_cold samples stopped on a time step too small.** With steps of up to 0.5 ns at reltol
  1e-3, samples 3, 13, 14 and 33 of 40 stopped in one write of their search, three of them at the
  wordline's rise and one 1.58 ns into the write, with ngspice naming node pre_n (run wm_all). Steps
  of at most 0.2 ns ran samples 3 and 13, but sample 13 then came out one search step (4.2 mV)
  above its margin at reltol 1e-5 and 20 ps steps. At most 0.1 ns gave it within 0.4 mV, and every
  one of the 200 samples ran (run wm_all2).
- **A reset in every search step cost 0.3 s.** alterparam needs a reset, which expanded the
  netlist and the kit's models again, 0.3 s of each step in a hand run at typical. The search sets
  the level with alter on its source, which keeps the sample's mismatch and needs no reset.
- **Straight-line control edges doubled the time points.** Each corner of a PWL source is a
  breakpoint, after which ngspice restarts with a small step. Smooth (tanh) edges with the same 10%
  to 90% times took 54 time points a write in place of 111 in an sf_cold sample.

## Offset and trim benches

- **Icarus runs once a process.** ngspice's Icarus interface cannot start a second simulation in
  the same process, and the controller already uses it. The benches' search module runs through
  Verilator instead.
- **Two d_cosim instances in call place 1 crashed ngspice.** The search takes place 2.
- **Removing instances ahead of the amplifier drew new samples.** Mismatch is drawn in instance
  order. Without the controller's unused buffers, which come before the slice, every offset sample
  had other draws on the amplifier, so the buffers first stayed in the offset bench. The bench
  still missed its 15 CPU s a sample with them (17.3 s in the CI run of commit 231bfd7), so they
  went later with a shorter first search, and the new draw is the bench's now. It gives 8.24 to
  8.68 mV of sigma before trim against 7.78 to 8.49 mV, within the 11% standard error of a sigma
  from 40 samples (`doc/sense_amp.md`, Offset bench cost).
- **A 2 ns print step stopped an offset sample.** slow_cold sample 5 stopped on a time step too
  small, so the offset bench keeps 1 ns.
- **The column's cells as a capacitor stopped an offset sample.** With the 16 cells of column 0
  replaced by their junction load, typical sample 17 stopped on a time step too small, and with
  the cells it ran through, so the offset bench keeps them.
- **A typical sample calibrated at 85 C stopped.** The temperature drift bench runs the offset
  bench's deck at typical and 85 C, which no locked corner gives, and sample 1 stopped on a time
  step too small at 43.6 ns, while the latch resolved the last decision of the first search.
  Columns 1 to 3 carry only their precharge and the mux's off pass gates, and bl3 and blb3 rose to
  1.30 V in the high clock phases, so their cells' junction load (6.8 fF a bitline) was tried on
  them: that sample then ran, but typical sample 3 at 27 C stopped at 99.6 ns in the 200-sample
  set and 27 samples moved by a step or a bin, so it was withdrawn. `.option rshunt=1e12` (1 pS
  from every node to ground) let the sample run, and over the other 19 runs of the temperature
  bench it gave the same figures to the last digit but one residual, 0.15 mV (one search step)
  apart (runs tdrift_plain and tdrift_sh, extracted sense core, typical). The temperature bench keeps it; the offset bench, which
  ran all 200 samples at the locked corners, is unchanged.
- **Verilator stopped the shorter search's build.** `1'b1 << FIRST_BOTTOM` compared with the
  10-bit test bit raised WIDTHEXPAND, which vlnggen treats as an error, so no library was built.
  The last bit of the first search is now a localparam of the search's own width.
- **vlnggen built a library named only `.so`.** It takes the name from a `.v` source, so the
  Makefile compiles a copy under that name.
- **A print went missing and stray files appeared.** Inside `.control`, `>` in a `let` is output
  redirection. The decks compare with `gt`, `lt` and `ge`.
- **reltol 1e-3 moved a calibration code.** In the offset bench it ended nominal calibration on
  code 14 with 4.6 mV of residual, against code 15 and 1.4 mV at 1e-4, so the benches keep 1e-4.
- **One access device for the column's 16 cells stopped an offset sample.** With the cells of
  column 0 as one 3.2 um access device a bitline, fs_hot sample 36 stopped on a time step too small
  at 127.8 ns, in the last decision, and `.option rshunt=1e12` did not help. Two devices a
  bitline, for eight cells with a stored 0 and eight with a stored 1, ran it through with the
  cells' figures, and the bench keeps them.
- **A hand-made slow_cold deck ran at 1.2 V.** signoff's decks give `.param vdd` again after the
  cells, so a typical deck with only its header swapped kept the typical supply. Hand runs now set
  both lines.
- **A group's share runs could not be paired with the whole draw.** `mm_ok=0` skips the device's
  random number, so every later device takes another draw. The shares are compared with the whole
  as sigmas over 40 samples, not sample by sample.
- **Two share samples stopped.** In the first-search deck (one access device a bitline), typical
  seed 11 with only the input pair drawn stopped on a time step too small at 50.7 ns, and so did
  slow_cold seed 21 with only an NMOS cross pair at L 0.4u drawn, at 51.3 ns. Their entries have
  39 samples.

## Controller

- **A step counter without reset passed the first reset test.** Icarus takes an unknown `if` as
  false, so every output stayed known and the search simply never ended. The test now stops with
  an error when a search does not end within 20 cycles and no unknown was counted, and that bug is
  a case of tests/test_reset.py.
- **Three unannotated drivers at both flow corners.** The clock tree's dummy loads (clkload0 to
  clkload2) have an output pin on no net, so the SPEF has nothing for them. Only drivers of a net
  count now, and each is named in the log.
- **An annotation count of zero that meant nothing.** `sta::with_output_to_variable` ran the report
  outside the capture, so the listing was empty and every driver passed. The listing is captured
  with `sta::redirect_string_begin` and `redirect_string_end`, and the script fails unless it lists
  as many drivers as its "Found N" line says.
- **A pin on no net still passed as connected.** `get_nets -quiet -of_objects` returns the string
  NULL there, not an empty list, so NULL is tested as well.

## Model

- **Model split 18.2% above the transistors' at typical (first model bench run, linear wordline).** A straight wordline edge through the 30% and 70% points reaches VDD about 50 ps early, while the real edge slows near its top (1.06 V at +50 ps against 1.2 V), and the split is made within about 100 ps of the edge. The model follows the wordline as the transistor read drew it; 0.79% at typical.
- **The bench stopped on "no current through the selected pass gate".** The current of the DL source at 10 mV below BL was taken with the wrong sign. pass_current = i(vdl_pass), the current into the source.
- **Cell read current of 2.7 uA in place of about 60 uA at full wordline.** In a DC sweep the bitcell settled at its metastable point (Q and QB both at 0.52 V); the nodeset on its storage nodes did not hold it. The current is taken from a transient with the cell set by .ic and the wordline ramped over 7 ns.
- **Noise of 8.3 mV input-referred.** The amplifier's operating point with SAE high is the end of the decision (INT and INTB at 49 mV, the pair in triode), not integration. INT and INTB are held 0.3 V below VDD by 1 H inductors, so .noise sees the integration bias point; 0.41 mV at typical.
- **.meas with a level from $& failed in ngspice.** ngspice takes no vector expression as the level of a when measure. The capacitance is measured in Python from the written waveforms.
- **The data-line lag 0.2% off its known answer in the tests.** An explicit step of the bitline against an exact step of the data line. Both lines solved per step: the charge sets the mean fall and the gap relaxes exactly.
- **With the equalizer fault at fast_hot the model bench stopped on "no trim_step_mv in the log", which is no catch.** The trim run is benches/trim.sp, whose input source drives BL0 and BLB0 through 1 kohm; the faulty equalizer shorted them while the precharge was off, the search was pinned at its end, and the deck printed no step. The model bench leaves column 0's 16 cells and precharge out of its trim run, so the step is the amplifier's own; the fault then reads 23.6% at fast_hot.
- **The mismatch draws took 148 CPU s with 40 copies of timing_control.** Its latches made the DC sweep of RBL take gmin steps at every point. The bench now takes timing_control's devices driven by RBL (the detect inverter) from the netlist into a subcircuit of their own, and the whole deck takes about 5 s.
- **wrdata wrote no currents file after the operating point.** A 40-element vector made with let cannot be written beside the operating point's one-point scale ("different lengths"). Each current is a scalar of its own and is printed.
- **The failure probability came out three times its known answer in a new test (4.0e-3 against 1.35e-3).** With the split's sigma also in the term for offsets beyond the trim's reach, a negative split was counted there as well as in the residual term. That term keeps the offset's sigma alone.
- **The first make read-variation sampled slow_cold only.** A sampled row without a corners list is sampled at one corner, and the table then stopped on no fs_hot samples. The row names slow_cold and fs_hot.
- **The model's sigma of the data-line split is about half of the transistors' (8.6 against 15 to 17 mV at slow_cold, run read_variation).** The DC draws cover the read cell, the replica cells and the detect threshold, while the largest part is the mismatch of the row driver's and the replica wordline driver's paths (11 to 12 ps each at slow_cold). Not mended: a transient of those paths costs 30 CPU s a corner. The read-failure figure stays optimistic until it is. Mended in part: the model bench now draws the two driver branches alone from ACCESS_B (about 8 CPU s) and weights the cell and replica spreads by charge, and its sigma is 13.6 to 13.7 mV at slow_cold, 8 to 20% below the samples' (doc/model.md, Split under mismatch).
- **The model's data-line split was 21 to 26 mV above the transistors' (review F2).** The line on the cell's high side falls back after the precharge kick, 20 to 26 mV on the data line by SAE, and the model had it at VDD. The model now takes that fall from the transistor read; 1.7 to 5.6% against 10%.
- **The first driver draws took 28 CPU s, and the model bench 79.5 s at slow_cold (run model2_first).** `.tran 1p` held every step to 1 ps, and ACCESS_B, copied from every time point of the read, put about 50 breakpoints into the run. ACCESS_B is now a PWL through the edge's crossings of every 5% of the supply, the step is 10 ps and the run stops 50 ps after the read's wordline 50% point, about 8 s. The DC draws then took 8.5 s with the read cells and the replica cells in sweeps of their own, because every sweep point solves all 1040 devices. Both kinds of cell now hang on one swept wordline, 4.9 s, and the bench takes 49 to 52 s a corner.
- **With the two drivers drawn, the window's spread was still 20% below the samples' (11.8 against 16.0 ps at slow_cold).** The replica cells' spread was taken at full replica wordline, while the replica bitline starts to fall on the wordline's edge, where a threshold shift weighs most. The cell and replica currents are now swept against the wordline and their spreads weighted by the charge taken on the read's own edges (replica 5.7% against 4.2%, cell 8.7% against 6.7% at slow_cold), and the window comes to 12.6 ps. New samples at commit 132de0e (run read40_slow_cold) put the window at 12.5 ps.
- **The high data line's 7.3 mV of spread at slow_cold is mostly the window's, not a term of its own.** It follows the window with a correlation of 0.87 to 0.93 in run read_variation, and adding it beside the window would have counted it twice. The model takes the high side's share of the low line's fall off the timing term instead; what the window leaves of it is 3.1 to 3.6 mV and stays out.
- **The read samples at commit 132de0e differ from run read_variation's with the same seeds (window of sample 1: 181.5 against 188.8 ps).** The MOS capacitor on write_done that timing_control carried at commit 132de0e (withdrawn since) is off the read path but moved the order of the kit's mismatch draws. Samples compare between commits only as statistics, never one by one.

## Datasheet and drift

- **A supply drift sample stopped once the bench read through the column decoder.** In the drift
  run of the read-condition benches, sample 1 calibrated at 1.08 V stopped on a time step too small
  at 50.9 ns, in the first search (extracted, typical). At a current tolerance of 0.1 pA, as the
  offset bench has, it ran through with the same code and residual as at 0.01 pA, so
  benches/drift.sp now sets abstol=1e-13, and run drift_read ran all 40 supply runs through.
- Residual offset after a supply move: calibrated at 1.08 V and read at 1.32 V, 3 of 10 samples
  kept more than 5 mV (worst 5.63 mV, run drift). The trim capacitors are MOS gates, so a code is
  worth more at a higher supply, and a trim far from mid code leaves the difference. Not mended in
  the circuit. The datasheet gives the supply move after which a RST_N pulse is due.
- The first split plot showed a 400 mV bitline split at SAE. The generator took the pair with the
  largest split as the selected one, but every pair on the open row splits, and the selected one
  splits least because the data lines load it. The selected pair is now the one that matches the
  data lines at SAE.

## Measurement code

- **The SNM post-processor found no lobe on ideal curves.** The first version needed three
  crossings of the two transfer curves, but ideal curves meet at the ends of the sweep, where no
  sign change is seen. An end of the sweep at which the curves meet now counts as a crossing, and a
  test with steep inverters of known thresholds covers it.
- **The review-case runner took a missed row for a failed run.** `signoff sim` exits 1 when a row
  is missed, which is what a planted bug is meant to cause, so the first runner reported every S2
  case as a failed run although each had printed its figures. The runner now reads the figures and
  the missed rows from each run's log, and only a run that printed no figures fails it.
- **A copy of the review-case runner took / for the project.** The runner finds the project from
  its own path. A copy started from /tmp took / as the project and began copying the whole file
  system into /build; it was stopped and /build removed. The runner now stops unless it finds
  signoff/secalis.toml and tests/cases/review where it stands, and it reads each patch by its full
  path.

## Drawn sense core

The DRC, LVS and extraction results below come from `signoff run signoff/column_mux.toml` and
`signoff run signoff/sense_amp.toml` on the layout of that moment.

### Row generator (layout/rows.tcl)

- **Magic ran for nine minutes and stopped on a Tcl list overflow.** The track packer tried to put
  both halves of a pair (DL and DLB) on one track, and when their spans overlapped no track could
  ever hold them, so it added tracks without end. A pair now shares a track only when its spans are
  apart, and otherwise takes tracks t and t+2.
- **Half the column mux devices were missing, and LVS found BL2, BL3 and their bars shorted.** Every
  row was first generated at y = 0 and moved up afterwards. Magic drops a generated device that
  lands exactly on an equal instance, so the second read row and the second write row were never
  placed. Each row is now generated at a height of its own before it is moved into place.
- **Metal2 stubs 0.195 um wide (M2.a), Via1 and Via2 enclosures 5 nm short (V1.c, V1.c1, M3.c1).**
  Terminal positions from the generator's labels lie on a 2.5 nm grid, and both corners of a
  rectangle were rounded to 5 nm apart, which could cost one grid step. Terminals are snapped to
  5 nm first, and a rectangle is snapped as one corner and a size.
- **Metal3 tracks under the minimum area (M3.d).** A net with one terminal in a band got a track
  0.52 um long. Tracks now span at least 0.5 um between their end vias and overhang them by 0.16 um.
- **Tap pSD under the minimum area (pSD.k).** In rows of 0.15 um devices the tap's diffusion was
  sized from the row height and came out at 0.24 um2. Taps are now at least 0.6 um tall.
- **Metal1 notches of 0.17 um (M1.b) in the trim bank.** The source and drain stubs started 0.1 um
  below the contact centre, which on 0.15 um devices came within 0.17 um of the gate contact pad.
  The stubs now start at the contact centre.
- **Metal2 islands under the minimum area (M2.d).** Dummy gates tied on Metal1 kept the generator's
  Via1 and Metal2 pad. Tied dummies are now generated without the gate via.

### Column mux

- **The read row was 15 um wide, over the 10.4 um slice.** Its taps and the outer devices' wells
  fell outside the row's NWell (NW.b1, NBL.d, LU.a). The read and write pass gates now take two rows
  each, with two columns a row, and the generator stops with an error on any row wider than the
  slice.

### Sense amplifier

- **A trim inverter row overflowed and its taps fell out of the NWell.** LVS found the wells of six
  PMOS devices unconnected and DRC flagged NW.d and LU.a. The PMOS generator cell is 1.43 um wide
  with its well, and six of them did not fit. The trim inverters now take three PMOS and three NMOS
  rows, and the row gap is 0.3 um.
- **Metal1 spacing of 0.08 um (M1.b) in the SR latch.** The NOR stacks were two-finger devices with
  a gate contact a finger, and the generator places those contacts closer than the Metal1 space at
  L = 0.13 um. Each stack is now two single-finger devices with its middle node routed.
- **INT carried 61 fF of wiring and INTB 53 fF.** The trim bank sat at the top of the cell, 100 um
  from the input pair, so the INT and INTB spines ran the whole height. The bank now sits between
  the trim inverters and the input pair.
- **INT still carried 13 fF more than INTB (48 fF against 35 fF).** The ABBA input pair and latch
  pair put INT on the outer contacts, so its tracks were longer, and the VDD spine was placed next to
  the INT spine. The input pair is now a cross quad over two rows, the latch pairs and the trim rows
  are ABAB, so that each row mirrors onto itself with the halves swapped, a pair's tracks take the
  union of their mirrored spans, the supply spines run at the cell edges and SAE on the centre line.
- **INT carried 15.5 fF to VSS against 13.1 fF for INTB.** In each trim bank band the VSS track of
  the dummies was packed next to INT only. Pair halves now take tracks t and t+2, with the lower
  half alternating from band to band, and the dummies' gates are tied to their drains on Metal1, so
  no supply track is needed in the gate bands. INT and INTB now carry 28.1 and 27.5 fF.
- **The decision bench gave no value.** Its measures sat in a .control block, where `{vdd}` is not
  defined. They are now .meas lines in the deck.
- **SAE to DOUT took 0.72 to 1.62 ns on the extracted amplifier, against the 400 ps first set for
  the row.** The 400 ps had no basis: the schematic itself takes 531 ps at typical. The row now
  allows 2 ns, half of the 4 ns read access, which the extracted amplifier meets at every corner.
- **A longer NMOS cross pair was first read as too slow.** In a patched copy of the extracted
  netlist, L 0.4u or 0.5u in place of 0.25u (to cut the pair's offset share) gave no DOUT edge
  within the decide bench's window at slow_cold, so the pair was widened instead. With the window
  fixed (below), L 0.4u decides in 1977 ps and L 0.5u in 2010 ps there.
- **The decide bench could not read a decision between 1975 and 2000 ps.** Its transient ended at
  7 ns, 1975 ps after the second SAE edge, so with the cross pair at W 5u DOUT rose at 1977 ps
  and the measure found nothing. The bench now runs to 8 ns, and the limit is unchanged.

### Macro bench on the extracted core

- **The macro bench stopped at slow_cold on a time step too small at 7.84 ns** (`signoff sim
  signoff/secalis.toml macro --corner slow_cold`, extracted column_mux and sense_amp). Copies of
  its deck cut to 12 ns stopped the same way at sf_cold and ran on at typical, fast_hot and fs_hot.
  Right after the supply ramp the 256 bitcells sat at their metastable point and resolved
  together. The deck ran on with the schematic column_mux, so the extracted mux only tipped a
  fragile start. With every cell 50 mV off its metastable point (`.ic` with `uic`) the cut decks
  ran on at slow_cold and sf_cold. That change was withdrawn again, because the macro bench now starts
  from an operating point with the array set, which removes the same joint
  resolution.

### Balancing the amplifier

- **INTB carried 1.1 fF more coupling to TAIL than INT.** The centre spine slot was held by SAE and
  CALB, so the TAIL spine went to the first free slot at 6.6 um, beside the INTB spine, and in the
  upper input pair band the TAIL track was packed straight above the INTB track. TAIL now has a
  second spine mirrored about the centre (`rows::twin`), and INT/INTB are a guarded pair whose
  tracks keep an empty track on their outer sides. TAIL then couples 1.32 fF to INT and 1.50 fF to
  INTB.
- **With the guard on the upper side only, INTB still saw 0.46 fF more VSS, and LATB 0.6 fF more
  than LAT.** The lower half of a guarded pair kept its neighbour below, and in the input pair and
  cross pair bands that neighbour was TAIL or VSS for one half only. The guard now keeps the tracks
  below and above the pair empty.
- **Moving INT and INTB to alternate bands by the band index left INTB's riser across the VSS
  track in both the input pair band and the cross pair band.** The band index gives the same flip to
  the contact and gate bands of one channel, and which half came first in a band depended on the
  x order of its terminals. A guarded pair now alternates on a count of its own bands, in the order
  the pair is given, so each half lies above the other equally often. INT and INTB then carry 34.13
  and 33.87 fF.

### Balancing runs

- **The first trim run stopped at once on `d_cosim failed to load simulation binary`.** The
  worktree had no `build/rtl`, and the trim search is co-simulated. `make netlists rtl generated
  layout` must run before the secalis benches.
- **A comparison run of the first drawing gave the same figures as the balanced one.** The scratch
  copy took the worktree's build folder, whose GDS was newer than the first drawing's scripts, so `make
  layout` kept the balanced GDS. The GDS was removed and rebuilt, and the run repeated.

### Compact drawing

- **Rows moved sideways to clear each other put the amplifier 16 mV off centre.** In a channel
  shared by two mirrored rows, a net under one net of the other row on the left and over it on the
  right crosses itself, and the row generator moved the upper row by up to 0.45 um until the
  crossing went away (the input pair's upper row and the reset row). The trim bench then read
  -17.75 and -14.06 mV at codes 15 and 16 at typical (run trim_tt_w03), where the schematic read
  -3.4 and +2.3 mV (run trim_tt_sch). The trim deck cut to one search at code 16 read -14.06 mV as
  drawn, +2.1 mV with every wiring capacitor of the amplifier removed, +0.4 mV with those on LAT
  and LATB removed and -5.4 mV with those on the latch logic removed (17 CPU s each): the moved
  rows and the latch logic loaded LAT, LATB, INT and INTB unevenly (INT to LAT 1.87 fF against
  INTB to LATB 1.41 fF, LATB to DRIVE 1.23 fF against LAT to DRIVE 0.04 fF). The rows now stay
  centred (`rows::keep_centred`) and such a channel goes back to two bands, LAT and LATB are
  guarded again, and the latch logic's gates meet in a shared channel in place of tracks over the
  rows. Code 16 then read -2.1 mV.
- **VSS and VDD spines at both edges were joined only through the wells.** Each supply took a left
  and a right track to its nearer spine, and nothing joined the two spines but the substrate and
  well ties, which extraction counts as a connection. LVS failed only on SAE, which took the same
  split and lost two reset gates. SAE now has tracks to both of its spines, and each supply's lowest
  band that holds both halves gets one track joining its spines.
- **Gate vias of the trim units broke Metal1, Metal2 and via rules.** The units take one via at a
  chosen finger in place of the generator's via strip, which saves 0.06 fF a finger. The first
  Metal1 pad (0.26 um square) stood 0.16 um from the contacts, and the Metal2 pad and short risers
  fell under the Metal2 minimum area of 0.144 um2. The pad now sits on the outer edge of the gate
  strip (0.3 x 0.21 um), the Metal2 pad is 0.3 um wide and reaches 0.48 um over the device body,
  and a track stands at least 0.45 um from a via row. A Metal2 drop a few nm beside a rising drop of
  the same net left notches, so it takes that drop's line, and two vias of one supply 0.29 um apart
  in a shared channel now go to separate tracks.
- **The offset before trim rose over its row after the trim inverters were mirrored.** With the
  same devices, the offset bench at typical read a sigma of 6.13 mV before the change (run
  offset_typical_v2) and 8.69 mV after it (run offset_typical_v3), and 9.12 mV at slow_cold. The
  samples of the two runs are not correlated, because the change reordered the extracted devices
  and so every mismatch draw. The netlists hold the same devices at the same finger sizes, and the
  group shares (input pair 3.73 mV, NMOS cross pair 4.95 mV, the rest 1.8 mV, 40 samples each with
  `mm_ok=0` elsewhere) add up to 6.46 mV, so the drawing sat near 6.5 mV and single draws scattered
  around it. Mended by margin, not by a fix of the draw: the input pair went to W 6.4u and the NMOS
  cross pair to W 7.5u a side, with wider fingers, and the row now reads 6.42 to 7.33 mV over the
  five corners (runs offset_typical_w1, offset_slow_cold_w1 and the others of that set).
- **The trim step at slow_cold fell to 1.88 mV with a unit of 0.3u/0.2u** (run trim_slow_cold_v1,
  typical 3.52 mV). The unit is now 0.35u/0.2u: 2.07 mV at slow_cold and 3.84 mV at typical
  (runs trim_slow_cold_v3 and trim_typical_v3).
- **The wider pairs took the trim step at slow_cold down to 1.72 mV** with the 0.35u unit (run
  trim_slow_cold_w1_u035), because their junctions add capacitance on INT and INTB. A unit of 0.46u
  gave 2.02 mV but a DNL of 0.268 step on the step from code 0 to code 1 (run trim_slow_cold_w1_u046).
  The unit is now 0.48u/0.2u: 2.07 mV and 0.058 step.
- **Merging the trim units into fewer, wider fingers moved the drawn offset by about 3.4 mV.** The
  merged bank cut INT and INTB to 13.08 and 13.82 fF and the cell to 72.5 um, but the trim span at
  slow_cold moved its centre from -2.6 to -6.0 mV (runs trim_slow_cold_w1_u048 and
  trim_slow_cold_m3_u048), which would cost trim_range one of its +/-30 mV cases once the unit is
  shrunk back to a 2.0 mV step. Not kept, and the cause was not traced.
- **The bit 4 fault could not be placed in a bank with bits 4 and 3 merged.** With the bit 4 and
  bit 3 fingers two units wide (10.4 x 72.8 um, INT 14.64 fF), `make layout` of the faulted script
  stopped with "row 1 has no room for its gate tracks" for every form tried: an INT device's gate
  on INTB in either bit 4 row or the bit 3 row, both devices of a row swapped, or the INT device on
  the INTB side's trim line. Not mended; that bank stays uncommitted until a fault that builds is
  found or the generator's track search is looked into.

## Own rule script

- A Metal1 line 0.301 um wide was not taken as wide (found with a new case, `m1_just_wide_0p301`,
  in `python3 -m pytest -q tests/test_rules.py`). The opening shrank by half of w plus one grid
  step, so a line one step over w vanished with the lines exactly w wide. The opening now shrinks
  by exactly half of w, and a part exactly w wide is still dropped. The same fault hid
  `m4_width_0p391` and `tm2_width_5p001`.
- Case `m1_just_wide_0p21` (two lines 0.305 um wide, 0.21 um apart) expected two M1.e violations
  and the script found one. Both lines are wide, but they share one gap, and the script reports
  one violation a gap. The case now expects one.

## Corner crossings

- trim_step missed at slow_hot (1.66 mV), slow_fast_passives (1.28 mV), sf_hot (1.88 mV), fs_cold
  (1.83 mV) and fast_slow_passives (3.44 mV), trim bench, nominal, schematic. The step follows the
  input pair's overdrive, which the slow and cold points, the low supply and the fast and hot
  points move. It is the miss already pending at slow_cold and fast_hot, and the crossings do not
  widen it. Not mended here. The reworked amplifier's rounding search and scaled trim are the
  planned fix.
- trim_dnl read 0.261 step at fast_low (step 3-4) and 0.268 step at sf_hot (step 7-8), trim bench,
  nominal, schematic. Both lie within the reading error of those steps, up to 0.10 and 0.20 step,
  because the bench builds them from four and five readings at a search step of 0.0625 mV. Not
  mended here. Proposed: force codes 3 and 7 as well and read the two steps directly.
- The standby run at slow_fast_passives printed 0.0004 uA and was not judged, because signoff took
  the figure for one missing its prefix. The figure is right for ss at -20 C, and the standby bench
  of the crossings configuration now lists it in as_printed.

## Drawn periphery

- **The first write driver drawing failed DRC on M1.b.** Each pull-down stack was one two-finger
  device with DIN (or din_b) and WEN on its two gates, as one diffusion. At L 0.13u the two gate
  contact pads came out 0.08 um apart against the 0.18 um Metal1 space, once on each side
  (`signoff run signoff/write_driver.toml`). The two devices of each stack now stand on their
  own diffusions, joined by a Metal3 track. The cell kept its 10.4 x 9.32 um of geometry.
- **The first floorplan plot came out black.** The macro outline on prBoundary was drawn with a
  solid fill, which covered every block. The outline and the marker layer are now drawn hollow.
- **The abutted floorplan had spacing errors at its seams.** Abutted on their geometry, the blocks
  put metal and vias of one cell within 0.1 um of the next: 32 errors between sense_amp and
  write_driver, 41 between write_driver and column_mux, and 105 between neighbouring sense
  amplifiers (kit KLayout deck on the stand-in floorplan). The write driver now carries the row
  generator's frame as its prBoundary and the floorplan abuts on it, which cleared both of its
  seams. The sense amplifiers' side seams are open, for the sense_amp's redraw.

## Drawn array

The DRC, LVS and extraction results below come from `signoff run` on signoff/bitcell.toml,
signoff/precharge.toml and signoff/array.toml on the layout of that moment.

- **Magic wrote no Via1 cuts and reported six problems on GDS output.** Via1 was painted in
  0.19 um squares, the cut size. Magic's Via1 output keeps a 5 nm border inside the painted
  square, so no cut fitted. Via1 is now painted 0.2 um square, which gives a 0.19 um cut.
- **LVS found a pnpMPA and no PMOS in the bitcell.** The taps were painted as ptap and ntap,
  which Magic writes with the layers of an isolated well, so on reading the GDS back the pull-ups'
  well became a PNP's. Taps are now painted as psd/psc and nsd/nsc, the types the kit's device
  generators use.
- **Corner taps under the minimum Activ and pSD areas (Act.d, pSD.k) and within 0.3 um of the
  access gates (pSD.j).** The first cell, 2.4 um high, had a 0.3 um tap at each corner, shared by
  four cells, and shared its bitline contacts between mirrored rows. The substrate and well taps
  are now strips along the row edges, and the bitline contact moved above the substrate strip.
  The cell grew to 2.9 um.
- **GatPoly width 0.1 um at the pull-up gate (Gat.a).** The 0.13 um gate line met the 0.3 um
  pull-up gate with a 0.03 um step on one side and a 0.2 um step on the other at the same height.
  The two parts now overlap by 0.09 um, so the steps are 0.09 um apart.
- **Precharge pSD too narrow and too close to the PMOS gates (pSD.a, pSD.i).** In a 1.2 um cell
  the gates ended 0.25 um from the well tap strip, inside the 0.3 um of pSD that a PMOS gate needs.
  The cell is now 1.3 um high.
- **Contacts, Via1 and Metal1 0.04 um apart at the replica column (Cnt.b, V1.b, M1.b).** A 0.2 um
  gap cut the wordlines, but the edge contacts and vias of column 15 and the replica column,
  which are shared when cells abut, then stood side by side. The gap is now 0.6 um, with the tap
  strips and rails painted across it.
- **LVS found 510 PMOS bodies off VDD in the array.** Each VDD rail serves one pair of rows, and
  only the rail at the precharge carried the VDD label, so the other rails floated. Metal2 straps
  at both ends of the rows mended it first. The bitcell now has a VDD line in Metal2 between BL
  and BLB, which also cut the coupling between BL and BLB of a column from 1.59 to 0.17 fF.
- **pSD slivers 0.15 um wide at both ends of the array (pSD.a).** The P+ implants of two mirrored
  rows closed around the end of the shared well tap strip. Extending the strip 0.5 um past the
  rows put N+ outside the well (NW.d, NW.e, pSD.d), so the array script now widens the well there
  as well.
- **The precharge bench measured nothing.** The deck compared v(bl) with {0.95*vdd} inside
  .control, where parameters are not defined. The bench now takes the level from v(vdd).

## Drawn column in the macro

- **Storage nodes lost their names.** The extracted array is flat, so a cell's Q is
  `xarray.xcell_5_2_q` where the generated array gave `xarray.xcell_5_2.q`, and the macro's
  initial states and saved nodes pointed at nothing. The stimulus generator, the array generator's
  states and the macro deck now write the flat names, and the waveform reader takes both forms.
- **The kickback bench stopped on the extracted bitcell.** It looked for devices named XM1 to XM6,
  which extraction renames to X0 to X5. It now names each device by its place in the cell.
- **The equalizer fault no longer applied.** Its patch edited the precharge schematic, whose wire
  load had gone when the cell was drawn, and the drawn cell has no ground for the fault's inverter.
  The fault now sits on the column mux's data-line equalizer, schematic and layout together, where
  the row generator draws the inverter.
- **The beta-ratio fault changed the schematic alone.** With the drawn bitcell in every bench, the
  fault's copy would have failed on an unmatched layout instead of on read_snm. Its patch now
  narrows the pull-downs in the layout too.
- **An offset sample stopped with the drawn precharge.** In the whole CI run of commit e367675,
  sample 30 at slow_cold stopped on a time step too small at 128 ns, and ran through with the
  schematic precharge in its column. At a current tolerance of 0.1 pA in place of 1 pA it runs
  through, and six other samples over the corners read the same offsets before and after
  calibration at the same CPU time, so the offset bench now sets abstol=1e-13.
- **The compact sense amplifier failed in the whole CI.** Its trim and offset runs had been made
  with the schematic bitcell and precharge in the benches' columns. With the drawn cells there,
  bit 2 of the trim came out 0.64 step short at slow_cold (trim_dnl 0.359), the model's data-line
  split was 11.9% off at fast_hot, and the whole CI took 213.6 CPU minutes. The drawing was
  withdrawn, and the macro keeps the first one.
