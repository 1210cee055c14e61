# Sense amplifier: input pair, rounding search and trim range

The StrongARM amplifier now has a larger input pair, a trim unit four times as wide, and a rounding
load that is switched in only while CAL is high. The offset bench's searches were
shortened, and two project rows were added, offset_before_sigma and trim_range. Every figure below comes
from `signoff sim` on the schematic netlists, with the fixed seeds 1 to 40 for mismatch, on one
ngspice thread a run and three runs at a time. CPU times are user time from `/usr/bin/time -v` of
the whole call, on the design machine while other work shared it. A run is named by its folder
under build/sim, which is not committed.

## Design changes

| Device | Before | After | Reason |
|---|---|---|---|
| M2, M3 (input pair) | W 3u L 0.4u ng 2 | W 4.8u L 0.5u ng 2 | offset sigma, area 1.2 to 2.4 um2 |
| M100 to M161 (trim units) | W 0.15u L 0.13u | W 0.6u L 0.13u | range of +/-31 mV at slow_cold |
| M162 (rounding load) | | W 0.6u L 0.13u on INTB, channel on CALB | half a code step while CAL is high |
| M163 (dummy) | | W 0.6u L 0.13u on INT, channel at VDD | matches M162 when it is off |
| M220, M221 (CAL inverter) | | as the bit 0 inverter | drives CALB |

The amplifier's ports are now `sense_amp DL DLB SAE CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q DOUT VDD
VSS`. sense_core has CAL before VDD and passes it to all four amplifiers, and the top level gives
it `cal`. The offset, trim and trim_range benches and the review-case patch that rewires DOUT
follow the new port lists.

A code step switches one unit on at one internal node and one off at the other, so one unit
switched at one node alone moves the decision by half a step. M162 sits on INTB, the side that
moves the threshold against the truncation of the search. The residual after calibration is now
spread on both sides of zero, for example -3.23 to +2.77 mV at fast_hot (run final2), where the
truncating search left -2.1 to -0.15 mV at typical with a 2.35 mV step (run off_base, nine samples
of the amplifier before the rework).

Without M163 the off state of M162 loaded INTB alone, and the trim span at slow_cold was -31.8 to
+27.1 mV. With it the span is -32.1 to +32.1 mV.

### Gate capacitance of the input pair

The gate capacitance per side was read from an AC run of one device at tt, with the gate at 1.2 V,
the drain at 1.2 V and the source at 0.35 V (the tail pulled down during integration).

| Pair | C_gate per side |
|---|---|
| W 3u L 0.4u ng 2 | 11.8 fF |
| W 4.8u L 0.5u ng 2 | 23.0 fF |

The coupling of the tail's fall onto DL and DLB (design review finding V5) grows with it, roughly
twice the charge per SAE edge. The macro bench figures of the dip are in the design review (V5), and the dip on the
data lines is not measured again.

## Results

Run `final2` is `signoff sim signoff/secalis.toml offset trim_range -j 3` on the committed benches,
5 corners x 40 samples and the ten trim_range runs. Run `final` is `signoff sim
signoff/secalis.toml offset trim trim_range -j 3`, and its trim figures are used below (its offset
and trim_range decks differed from the committed ones as told under the bench's cost).

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Run |
|---|---|---|---|---|---|---|---|
| offset_before_sigma | at most 8 mV | 6.62 | 5.79 | 7.65 | 6.11 | 6.73 | final2 |
| residual_offset (worst of 40) | at most 5 mV | 1.88 | 0.97 | 3.23 | 1.27 | 2.02 | final2 |
| trim_step | 2.0 to 3.0 mV | 3.66 | 2.07 | 5.33 | 2.30 | 3.53 | final |
| trim_dnl | at most 0.25 | 0.075 | 0.026 | 0.019 | 0.076 | 0.025 | final |
| trim_range (worst of +/-30 mV) | at most 5 mV | 1.16 | 1.03 | 2.72 | 0.91 | 1.16 | final2 |

The trim span from code 0 to code 31 is -32.1 to +32.1 mV at slow_cold and -35.7 to +35.6 mV at
sf_cold (trim bench, run `final`). With +30 mV and -30 mV injected, calibration ended on codes 28
and 2 at slow_cold and 27 and 3 at sf_cold, so no slow corner reached the end of the trim.

The sigma stays above the 6.5 mV aimed at, at fast_hot. If the pair set it alone, it would need
about 40% more area there, about 9 fF more gate capacitance a side, and we stopped at twice the
old area because of the data-line coupling above.

### Trim step attempts

The step follows I/gm of the input pair, which is set by its overdrive. The row stays pending
with its best figure, 2.07 to 5.33 mV over the corners, against the 2.0 to 3.0 mV window.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | pair W/L from 7.5 to 9.6 (W 4.8u L 0.5u), unit W 0.3u | 1.60 mV slow_cold, 2.90 mV typical, fast_hot over the bench's +/-64 mV range; typical over slow_cold 1.82 against 1.84 before | trim_v1, trim bench, slow_cold, typical, fast_hot |
| 2 | as 1 with the tail at L 0.5u in place of 0.13u, a lower overdrive | 1.46 mV slow_cold, 2.41 mV typical (ratio 1.65); fast_hot stopped on a time step too small at 206 ns | trim_v2, same corners |
| 3 | tail back at L 0.13u, unit W 0.6u, dummy M163 | 2.07 mV slow_cold, 3.66 mV typical, 5.33 mV fast_hot | final, trim bench, 5 corners |

A weaker tail narrows the spread a little but slows the decision, and it made the fast_hot run
fail, so it was not kept. A spread of 2.6 times over the corners cannot fit a window of 1.5 times.
The trim is therefore sized for the slow corners (step of at least 2.0 mV, range of +/-31 mV), and
the rounding load keeps the residual at half a step plus DNL where the step is large. At fast_hot
that is 2.77 mV against the 5 mV limit. The same overdrive spread makes the trim's effect drift
with the supply after calibration (finding V6), which this rework does not change.

## Offset bench cost

Four changes were kept, the last two made after the CI run of commit c709fa4:

- the search after calibration starts at bit 6 (7 decisions, +/-9.6 mV), through the parameter
  LATER_TOP of offset_search. Within its range a shorter search ends on the code of a full one.
- the DOUT load (10 fF and a kit buffer) is gone.
- the bench takes the controller's logic (`calibrator_logic` of `design/calibrator.spice`) with
  kit buffers on its slice's outputs only: TRIM0 to TRIM4, CAL and CAL_DONE. The fifteen trim
  buffers of the other slices drove nothing and took a tenth of the run time.
- the search before calibration starts at bit 8 and stops after bit 3 (6 decisions, +/-38.4 mV,
  FIRST_TOP and FIRST_BOTTOM), which leaves the code at the centre of a bin of 8 steps (1.2 mV).
  The offset before trim is read only for its spread of about 8 mV, which a bin of 1.2 mV widens
  by less than 0.1% (its rms error is 0.35 mV, added in quadrature). The deck is 18.7 cycles
  long, in place of 21.7 with nine decisions and 25.7 before that.

Removing the buffers draws every sample again, because mismatch is drawn in instance order and the
controller comes before the slice in the deck. That was why it was withdrawn once (below): the
bench could no longer be compared sample by sample with its earlier runs. It is kept now because
the bench misses its budget without it. The new draw gives a larger spread before trim at every
corner (run off_all of `doc/runs.md`, extracted amplifier, 40 samples a corner):

| Corner | sigma before trim, earlier draw (CI run of commit c709fa4) | sigma before trim, new draw (off_all) | worst residual, earlier | worst residual, new |
|---|---|---|---|---|
| typical | 7.78 mV | 8.24 mV | 1.88 mV | 2.03 mV |
| slow_cold | 7.87 mV | 8.68 mV | 1.28 mV | 0.98 mV |
| fast_hot | 8.49 mV | 8.60 mV | 2.93 mV | 2.78 mV |
| sf_cold | 7.86 mV | 8.57 mV | 1.28 mV | 1.28 mV |
| fs_hot | 7.85 mV | 8.28 mV | 1.88 mV | 2.03 mV |

A sigma from 40 samples has a standard error of about 11% (1/sqrt(78)), so the two draws agree;
the row offset_before_sigma, missed at fast_hot in the earlier draw, is missed at every corner in
this one. The model's estimate from the kit's mismatch terms is 8.92 mV at fast_hot
(`doc/model.md`).

Earlier attempts, withdrawn:

- Removing the controller's 16 unused buffers, the first time, on the amplifier before the
  rework: fast_hot sample 1 went from 5.5 to -22.6 mV, and the sigma of the first samples from
  9.7 mV (12 samples) to 14.2 mV (18 samples), runs cmp_A and cmp_B. Each draw is as legitimate
  as the other, but the bench could no longer be compared sample by sample, and the spread between
  two draws shows how loose a sigma of 40 samples is.
- A print step of 2 ns left slow_cold sample 5 on a time step too small at 31.7 ns (run final).
- The 16 cells of column 0 (wordline low) as their junction load, 6.8 fF a bitline from an AC run
  at typical, gave 11.8 CPU s a sample and the same codes on nine typical samples (run time_cap).
  In the full set typical sample 17 stopped on a time step too small at 46.3 ns (run
  final_offset), while a hand rerun of the same sample with the cells ran through.

Comparison at typical, on the committed amplifier, same nine samples:

| Bench | CPU time, 9 samples | Per sample | Run |
|---|---|---|---|
| before (the earlier bench with the CAL port) | 185.5 s | 20.6 s | time_old |
| after | 172.6 s | 19.2 s | time_final |
| after, with a 10-decision first search | 152.6 s | 17.0 s | time_new |

| Sample | before: offset (mV), residual (mV), code | after: offset (mV), residual (mV), code |
|---|---|---|
| 1 | 0.825, 1.575, 15 | 0.825, 1.575, 15 |
| 2 | -3.525, 1.875, 16 | -3.525, 1.875, 16 |
| 3 | -4.125, 1.425, 17 | -4.125, 1.425, 17 |
| 4 | 9.375, 0.825, 13 | 9.375, 0.825, 13 |
| 5 | -2.475, 0.525, 16 | -2.475, 0.525, 16 |
| 6 | 12.975, 0.675, 12 | 12.975, 0.675, 12 |
| 7 | 5.475, 0.525, 14 | 5.475, 0.525, 14 |
| 8 | -0.825, 0.975, 16 | -0.825, 0.975, 16 |
| 9 | -8.325, 0.825, 18 | -8.325, 0.825, 18 |

The deck simulates 21.7 cycles in place of 25.7 (16% less). The CPU times above were taken while
other work shared the machine, and they vary by about 10% from run to run, so the gain is between
7% and 17% here.

The whole set of 200 samples and the ten trim_range runs took 3781 CPU s in run final2, about
18 s a run over the five corners, and 17.3 s a sample in the CI run of commit 231bfd7. With the
slice's own buffers and the shorter first search, the 200 samples took 2566 CPU s in run off_all,
12.8 s a sample, with seven ngspice runs sharing the machine, and 2625 CPU s, 13.1 s a sample, in
the CI run of commit 5156fdf, within the budget of 15 CPU s a sample (design review finding D4). At typical, on an idle machine, four samples took 52.3 CPU s
against 67.0 s before the two changes.
