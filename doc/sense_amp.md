# Sense amplifier: input pair, rounding search and trim range

The StrongARM amplifier now has a larger input pair, an NMOS cross pair 2.5 times as wide, a trim
unit four times as wide, and a rounding load that is switched in only while CAL is high. The offset bench's searches were
shortened, and two project rows were added, offset_before_sigma and trim_range. Every figure below comes
from `signoff sim` on the schematic netlists, with the fixed seeds 1 to 40 for mismatch, on one
ngspice thread a run and three runs at a time. CPU times are user time from `/usr/bin/time -v` of
the whole call, on the design machine while other work shared it. A run is named by its folder
under build/sim, which is not committed. The runs named in the sections on offset groups, the cross
pair and the bitline load used the extracted amplifier and column mux, two ngspice runs at a time,
and their folders are not committed either.

## Design changes

| Device | Before | After | Reason |
|---|---|---|---|
| M2, M3 (input pair) | W 3u L 0.4u ng 2 | W 4.8u L 0.5u ng 2 | offset sigma, area 1.2 to 2.4 um2 |
| M100 to M161 (trim units) | W 0.15u L 0.13u | W 0.6u L 0.13u | range of +/-31 mV at slow_cold |
| M4, M5 (NMOS cross pair) | W 2u L 0.25u | W 5u L 0.25u | offset share of 6.8 to 7.3 mV, area 0.5 to 1.25 um2 |
| M162 (rounding load) | | W 0.75u L 0.2u on INTB, channel on CALB | 1.25 units while CAL is high, which centres the residual of a read |
| M163 (dummy) | | W 0.75u L 0.2u on INT, channel at VDD | matches M162 when it is off |
| M220, M221 (CAL inverter) | | as the bit 0 inverter | drives CALB |

The amplifier's ports are now `sense_amp DL DLB SAE CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q DOUT VDD
VSS`. sense_core has CAL before VDD and passes it to all four amplifiers, and the top level gives
it `cal`. The offset, trim and trim_range benches and the review-case patch that rewires DOUT
follow the new port lists.

A code step switches one unit on at one internal node and one off at the other, so one unit
switched at one node alone moves the decision by half a step. M162 sits on INTB, the side that
moves the threshold against the truncation of the search. One unit left the mean residual of a
read 0.52 to 1.01 mV low at typical, fast_hot and fs_hot (run read_b of `doc/runs.md`), and 1.25
units centre it: the mean over 40 samples is -0.39 to +0.13 mV at the five corners, and the
residual spreads from -4.72 to +4.88 mV at fast_hot (run read_c). Both runs are of the extracted
amplifier and column mux.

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

## Offset before trim by device group

The offset before trim was split by device group on the extracted amplifier before the cross pair
was resized (NMOS cross pair W 2u L 0.25u a side). A copy of the extracted netlist put `mm_ok=0`
on every transistor outside one group, which takes those devices out of the mismatch draw and
leaves them otherwise as they are. The deck is the offset bench's first search, run to bit 0
(0.15 mV) with the controller held in reset, so the trim stays at code 16 with CAL high as in the
bench's own first search. Each entry is 40 samples (seeds 1 to 40) run by hand with ngspice, two
at a time, about 4.4 CPU s a sample.

| Group | Transistors | typical (mV) | slow_cold (mV) |
|---|---|---|---|
| Input pair | 4 | 3.38 | 3.42 |
| Cross-coupled pairs | 8 | 6.76 | 7.14 |
| NMOS cross pair alone | 4 | 6.83 | 7.29 |
| PMOS cross pair alone | 4 | 0.38 | 0.21 |
| Reset and tail | 8 | 0.32 | 0.23 |
| Trim units, rounding load, trim and CAL inverters | 90 | 0.28 | 0.18 |
| The rest: latch inverters, SR latch, DOUT driver, dummies, column mux, bitline load, precharge, kit buffers | 95 | 1.44 | 0.85 |
| Root-sum-square of the five groups | | 7.71 | 7.97 |
| Every device drawn | 205 | 8.20 | 8.61 |

The input pair gives what the kit's terms predict (3.56 mV for 2.4 um2 a side), and the NMOS cross
pair gives almost all of the rest. Its threshold spread, 7.8 mV between two sides of 0.5 um2,
reaches the input scaled by 0.88 at typical and 0.94 at slow_cold. The NMOS cross pair carries the
input device's current as the latch starts, so its threshold enters roughly as gm_n / gm_in and
not divided by the pair's integration gain, as the model had it. One input-pair sample at typical
(seed 11) stopped on a time step too small at 50.7 ns and is left out of its entry.

Note that `mm_ok=0` also skips the device's random number, so the devices after it take other
draws than in a run with every device drawn. The group runs are therefore not paired with the
whole run sample by sample, and their root-sum-square agrees with the whole within the 11%
standard error of a sigma from 40 samples.

### NMOS cross pair attempts

The cross pair was widened. In a patched copy of the extracted netlist (patched NMOS cross pair
only, first-search deck, 40 samples), its share fell from 6.83 and 7.29 mV to 4.58 and 4.77 mV at
typical and slow_cold with W 4u, as 1/sqrt(area) gives, and the decision at slow_cold took 1952 ps.
L 0.4u in place of 0.25u was first read as too slow, because the decide bench's window ended 1975
ps after SAE. With a longer window it decides in 1977 ps (L 0.5u in 2010 ps), and its share is
5.33 and 5.06 mV (slow_cold seed 21 stopped on a time step too small at 51.3 ns), a little more
per unit of area than widening gives. It was not drawn. Each attempt below was drawn in
`layout/sense_amp.tcl` (two fingers a side, interdigitated, with the same dummies) and passed DRC
and LVS in `signoff run signoff/sense_amp.toml`. The sigma is the offset bench's, 40 samples a
corner on the extracted amplifier.

| Attempt | NMOS cross pair a side | offset_before_sigma: typical, slow_cold, fast_hot, sf_cold, fs_hot (mV) | sae_to_dout at slow_cold | Run |
|---|---|---|---|---|
| before | W 2u L 0.25u | 8.24, 8.68, 8.60, 8.57, 8.28 | 1970 ps | off_all |
| 1 | W 4u L 0.25u | 6.55, 6.85, 6.92, 6.81, 6.49 (39 samples) | 1970.7 ps | att1_offset |
| 2 | W 6u L 0.25u | not run; 5.79 at fast_hot in the first-search deck on a patched netlist | 1999.6 ps | decide by hand, 8 ns window |
| 3 | W 5u L 0.25u | 6.36, 6.83, 6.30, 6.66, 6.24 | 1977.2 ps | att3_offset |

Attempt 3 is kept. offset_before_sigma (at most 8 mV) is now met at every corner, and leaves the
pending list. The 6.5 mV aimed at is met at typical, fast_hot and fs_hot and missed at slow_cold
(6.83 mV) and sf_cold (6.66 mV), where a wider pair would cost the last of sae_to_dout's margin.
The worst residual after calibration in att3_offset is 2.625 mV (fast_hot sample 13).

Attempt 2 holds the 2000 ps limit by less than a picosecond, so it was not kept. Attempts 2 and 3
also showed that the decide bench stopped 1975 ps after SAE, before the limit, so DOUT's edge at
1977 ps read as missing. The bench now runs to 8 ns. Attempt 1 ran with the one-device bitline
load of the first bench change, which stopped fs_hot sample 36 (below).

## Results

Run `read_e` is `signoff sim signoff/secalis.toml offset`, run `trim_c` is `signoff sim
signoff/secalis.toml trim trim_range` and run `range_e` is the same for trim_range alone with its
search of nine decisions, all at the five corners with the rounding load at 1.25 units
(extracted amplifier and column mux, `doc/runs.md`). The offset bench
calibrates the amplifier on floating bitlines through the column decoder, as the macro does, and
searches its residual in reads at a common level at the supply. trim_range calibrates and reads
the same way.

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Run |
|---|---|---|---|---|---|---|---|
| offset_before_sigma | at most 8 mV | 5.53 | 5.54 | 6.26 | 5.35 | 5.85 | read_e |
| residual_offset (worst of 40) | at most 5 mV | 3.98 | 2.63 | 4.88 | 2.63 | 3.23 | read_e |
| residual_centre (mean of 40) | -1 to 1 mV | +0.13 | +0.14 | +0.05 | -0.12 | -0.39 | read_e |
| trim_step | 2.0 to 3.0 mV | 3.75 | 2.03 | 5.49 | 2.32 | 3.72 | trim_c |
| trim_dnl | at most 0.25 | 0.017 | 0.047 | 0.066 | 0.029 | 0.026 | trim_c |
| trim_range (worst of +/-30 mV) | at most 5 mV | 3.03 | 3.66 | 1.84 | 3.78 | 1.59 | range_e |

The offset before trim fell from 6.08 to 6.74 mV to 5.36 to 5.77 mV on the same draw once the
read pass gates turned off after SAE in the first search as well (runs read_a and read_b, the
column decoder before and after its change). At fast_hot the residual spreads over a whole step of
5.49 mV, so its worst sample comes within 0.13 mV of the limit.

The search drives the bitlines around the supply, because a read whose split is as small as the
offset leaves its high bitline at the precharge level. Driven 60 mV below the supply, about a
nominal read's common level at SAE, the residual read 0.38 mV lower on average at typical and
spread 10% wider, with 1.5 units of rounding load (runs cm_low and round_09).

The trim span from code 0 to code 31 is -29.8 to +33.2 mV at slow_cold and -34.3 to +37.6 mV at
sf_cold. With +30 mV and -30 mV injected, calibration ended on codes 28 and 3 at slow_cold and 27
and 5 at sf_cold. The injected offset keeps about a tenth of itself in a read at the cold corners
(-3.66 and +2.72 mV at slow_cold) and about a twentieth at the hot ones, always against the
injection's sign: the trim moves a read's decision by less than a calibration's. The row is met
with 1.2 mV to spare at sf_cold.

### Trim step attempts

The step follows I/gm of the input pair, which is set by its overdrive. The row stays pending
with 2.03 to 5.49 mV over the corners (run trim_c), against the
2.0 to 3.0 mV window.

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

## Trim on the compact drawing

The compact drawing was not kept (layout notes, section Compact drawing), and the macro keeps the
first drawing. The runs below were made in a copy whose columns still held the schematic bitcell
and precharge.

The compact drawing (`doc/layout.md`) cut INT's and INTB's wiring from about 35 fF to 16.1 and
16.8 fF, so each trim unit moves the balance further. The unit went from 0.6u/0.2u to
0.35u/0.2u (M100 to M163, and the unit size in `layout/sense_amp.tcl`), which keeps the step at
slow_cold just over 2.0 mV. The trim inverters keep their sizes and are drawn with fingers of at most
1.2 um. Every figure below comes from `signoff sim signoff/secalis.toml BENCH --corner C` on the
extracted amplifier and column mux, one ngspice run at a time or two, with CPU times as user plus
system seconds of the whole call. The run folders lay outside the worktree and are not committed.

| Unit | Corner | Code 0 | Code 15 | Code 16 | Code 31 | trim_step (mV) | trim_dnl | Run | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| 0.3u/0.2u | slow_cold | -31.3 | -3.19 | -1.31 | +27.0 | 1.88 | 0.103 | trim_slow_cold_v1 | 140.6 s |
| 0.3u/0.2u | typical | -58.4 | -5.63 | -2.13 | +50.8 | 3.52 | 0.060 | trim_typical_v1 | 133.5 s |
| 0.35u/0.2u | slow_cold | -34.4 | -3.25 | -1.19 | +29.8 | 2.07 | 0.184 | trim_slow_cold_v3 | 162.9 s |
| 0.35u/0.2u | typical | -63.4 | -5.69 | -1.88 | +55.8 | 3.84 | 0.057 | trim_typical_v3 | 138.1 s |
| 0.35u/0.2u | fast_hot | -92.3 | -7.81 | -2.31 | +82.1 | 5.63 | 0.022 | trim_fast_hot_v3 | 145.4 s |

Offsets are in mV at the forced codes. The 0.3u rows ran on a state of the drawing 76.5 um tall,
the 0.35u rows on the committed one (74.0 um, trim inverters mirrored). trim_step stays out of
reach as before (2.0 to 3.0 mV), now 2.07 mV at slow_cold and 5.63 mV at fast_hot, and trim_dnl
(at most 0.25 step) is met at the three corners run. On the 76.5 um state the same unit gave 2.05,
3.83 and 5.62 mV with DNL 0.084, 0.027 and 0.032 (runs trim_slow_cold_v2, trim_typical_v2 and
trim_fast_hot_v2), so the slow_cold DNL of 0.184 moved with the trim lines' wiring or with the
solver, and was not looked into further. `trim_range --corner slow_cold` (run
trim_range_slow_cold_v3, 49.7 CPU s) left 0.22 mV with +30 mV injected (code 30) and 0.09 mV with
-30 mV injected (code 3), against at most 5 mV. sf_cold and fs_hot were not run on this drawing.

`offset --corner typical` with 40 samples (run offset_typical_v3, 440.2 CPU s, 11 s a sample,
one ngspice run beside one or two others) gave a residual of 0.075 to 2.925 mV (residual_offset,
at most 5 mV, met), trim codes 11 to 22, and an offset before trim of -24.6 to +16.2 mV with a
sigma of 8.69 mV, over the 8 mV of offset_before_sigma. The state of the drawing 76.5 um tall, with
the same devices and the same unit, gave 6.13 mV (run offset_typical_v2, 402.7 CPU s, residual
0.075 to 2.025 mV, codes 12 to 20). Its samples and those of the committed drawing are not
correlated (sample 3 read -7.8 and +4.2 mV), because mirroring the trim inverters changed the
order of the extracted devices and with it every mismatch draw. The two sigmas lie 35% apart,
against a standard error of about 11% for a sigma from 40 samples, so the row sits near its
limit. At slow_cold the committed drawing gave 9.12 mV before trim and a residual of 0.075 to
0.975 mV, codes 6 to 28 (run offset_slow_cold_v3, `-j 2`, 393.1 CPU s). Both corners share one
draw, so the two figures do not count as independent. fast_hot, sf_cold and fs_hot were not run.

An earlier state of the drawing, with rows moved sideways and a unit of 0.3u/0.2u, read -17.75
and -14.06 mV at codes 15 and 16 at typical (run trim_tt_w03), and the schematic at the same unit
read -3.4 and +2.3 mV with a step of 5.74 mV (run trim_tt_sch, from a scratch copy of the
worktree without the amplifier's layout key). `doc/failures.md` has the cause.

## Offset before trim on the compact drawing

These runs, too, belong to the compact drawing that was not kept.

The rise of offset_before_sigma to 8.69 and 9.12 mV (runs offset_typical_v3 and
offset_slow_cold_v3) was not a change of the devices. The extracted netlists before and after the
trim inverters were mirrored hold the same 171 transistors with the same per-finger sizes (the
input pair as eight fingers of 1.2u/0.5u, the NMOS cross pair as eight of 1.25u/0.25u, the trim
units as 64 of 0.35u/0.2u). The mean offset before trim stayed put (-2.85 mV in
offset_typical_v2, -3.30 mV in offset_typical_v3), and only the spread moved, from 6.13 to
8.69 mV, so the two runs differ by their mismatch draw alone. The mean is a drawn offset of about
-3 to -4 mV that every device group shows on its own (table below). It costs trim codes and does
not enter the row, which takes the standard deviation of the 40 samples.

The group shares were measured on the extracted netlist of offset_typical_v3 as for the first
drawing, with `mm_ok=0` on every transistor outside one group. The deck is the offset bench's own
deck cut after its first search (6.7 clock periods, the bench's figure at 6.65), run with
ngspice by hand, seeds 1 to 40 at typical, one run at a time a group and two groups at a time,
about 4.5 CPU s a sample. Seed 3 of the whole netlist read +4.2 mV, as in the bench.

| Group | Transistors | sigma (mV) | mean (mV) | CPU time |
|---|---|---|---|---|
| Input pair | 8 | 3.73 | -3.51 | 177.5 s |
| NMOS cross pair | 8 | 4.95 | -4.35 | 174.5 s |
| PMOS cross pair | 4 | 0.61 | -3.63 | 191.5 s |
| The rest: latch logic, DOUT driver, dummies, column mux, precharge, kit buffers | 71 | 1.73 | -3.93 | 185.9 s |
| Root-sum-square of the four groups | | 6.46 | | |

The trim group and the reset and tail group were not run this time (0.28 and 0.32 mV on the
first drawing). The shares follow the kit's area terms: 3.56 mV for the input pair's 2.4 um2 a
side and 4.4 mV for the NMOS cross pair's 1.25 um2 scaled by about 0.9, each within the 11%
standard error of a sigma from 40 samples. Splitting the pairs into narrower fingers did not add
spread, because each finger draws its width and length spreads of its own and the parallel
fingers average them. The drawing therefore sits near 6.5 mV, and a single draw of 40 samples
lands anywhere from about 5 to 8 mV. That is too close to the 8 mV
limit, so both pairs were made larger, within the slice and the decision time.

| Device | Before | After |
|---|---|---|
| M2, M3 (input pair) | W 4.8u L 0.5u, drawn as four fingers of 1.2 um a side | W 6.4u L 0.5u, four fingers of 1.6 um |
| M4, M5 (NMOS cross pair) | W 5u L 0.25u, four fingers of 1.25 um | W 7.5u L 0.25u, four fingers of 1.875 um |
| M100 to M163 (trim units, rounding load) | W 0.35u L 0.2u | W 0.48u L 0.2u |

The area terms predict 3.23 mV for the input pair and 4.04 mV for the NMOS cross pair, about
5.5 mV in all. The model (`secalis/model.py`) and the noise bench's pair probe take the new sizes.
The wider pairs add device capacitance on INT and INTB, so the trim unit was retuned to keep
trim_step at slow_cold just over 2.0 mV.

| Unit | Corner | Code 0 | Code 15 | Code 16 | Code 31 | trim_step (mV) | trim_dnl | Run | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| 0.35u/0.2u | slow_cold | -29.5 | -3.75 | -2.06 | +23.8 | 1.72 | 0.164 | trim_slow_cold_w1_u035 | 189.6 s |
| 0.40u/0.2u | slow_cold | -31.9 | -3.69 | -1.81 | +26.3 | 1.88 | 0.034 | trim_slow_cold_w1_u040 | 185.8 s |
| 0.46u/0.2u | slow_cold | -34.1 | -3.69 | -1.63 | +28.6 | 2.02 | 0.268 | trim_slow_cold_w1_u046 | 178.7 s |
| 0.48u/0.2u | slow_cold | -34.6 | -3.63 | -1.50 | +29.5 | 2.07 | 0.058 | trim_slow_cold_w1_u048 | 170.9 s |
| 0.48u/0.2u | typical | -64.4 | -5.88 | -2.00 | +56.5 | 3.90 | 0.010 | trim_typical_w1_u048 | 161.6 s |
| 0.48u/0.2u | fast_hot | -93.1 | -7.88 | -2.31 | +82.8 | 5.67 | 0.042 | trim_fast_hot_w1_u048 | 159.5 s |
| 0.48u/0.2u | sf_cold | -39.7 | -3.81 | -1.44 | +34.4 | 2.39 | 0.046 | trim_sf_cold_w1_u048 | 148.5 s |
| 0.48u/0.2u | fs_hot | -64.1 | -6.00 | -2.19 | +55.9 | 3.87 | 0.017 | trim_fs_hot_w1_u048 | 137.5 s |

The 0.46u unit missed trim_dnl (0.268 step, at most 0.25) on the step from code 0 to code 1
(2.56 mV against a step of 2.02 mV), and 0.48u was kept. The typical step, 3.90 mV, is where it
was on the 74.0 um state (3.84 mV). trim_step stays out of reach at typical and above as before,
and trim_dnl is met at every corner. The bit 3 fault patch was regenerated for the 0.48u unit, and on a scratch copy with it
applied (LVS matches) the trim bench at typical read a DNL of 4.70 steps, codes 4 and 8 at -44.13
and -44.06 mV (run fault_bit3_typical_w1, 155.2 CPU s), so trim_dnl_typical still catches it.
`trim_range --corner slow_cold` (run trim_range_slow_cold_w1, 44.6 CPU s) left 0.28 mV with
+30 mV injected (code 30) and 0.59 mV with -30 mV injected (code 3), against at most 5 mV.

`offset --corner C --samples 40 -j 1` at each corner, one ngspice run each and two at a time, on
the committed drawing:

| Corner | offset_before_sigma (mV) | mean before trim (mV) | residual_offset, worst (mV) | trim codes | Run | CPU time |
|---|---|---|---|---|---|---|
| typical | 6.53 | -4.92 | 2.325 | 14 to 21 | offset_typical_w1 | 432.1 s |
| slow_cold | 7.33 | -3.57 | 1.275 | 11 to 27 | offset_slow_cold_w1 | 422.9 s |
| fast_hot | 6.84 | -6.66 | 2.775 | 15 to 19 | offset_fast_hot_w1 | 418.4 s |
| sf_cold | 7.31 | -3.63 | 1.425 | 12 to 25 | offset_sf_cold_w1 | 422.1 s |
| fs_hot | 6.42 | -5.19 | 2.025 | 14 to 21 | offset_fs_hot_w1 | 404.7 s |

The row (at most 8 mV) is met again at every corner run, with 0.7 mV to spare at worst. The 7 mV
aimed at is met at typical, fast_hot and fs_hot and missed by 0.33 and 0.31 mV at slow_cold and
sf_cold.
All corners share one draw, whose largest sample
(seed 8, -21.0 mV at typical and -23.4 mV at slow_cold) lies 2.5 and 2.7 sigma from the mean, and
the figures sit above the 5.5 mV that the area terms predict. A larger NMOS cross pair is the next
lever, at the cost of sae_to_dout, which now reads 1861 ps at slow_cold against 2000 ps.
A drawing with the same pairs and bits 4 and 3 of the trim bank merged into wider fingers, which
reorders the extracted devices and so the draw, read 4.63 and 5.30 mV at typical and slow_cold
(runs offset_typical_m1 and offset_slow_cold_m1, `doc/layout.md`), which brackets the area terms'
5.5 mV from below as the committed draw does from above.

## Offset bench cost

### Bitline load

At typical sample 1, 10.6 s of the 11.6 s of analysis went to loading the devices (ngspice
`rusage`), so the run time follows the transistor count. The 16 cells of column 0 were 96 of the
deck's 308 transistors. They now stand as four access devices, one for eight cells with a stored 0
and one for eight with a stored 1 on each bitline, with the cells' drain junction area and
perimeter and the drawn array's 14.3 fF of wiring a bitline. The bitlines of columns 1 to 3, behind pass gates that
stay off, are tied to VDD, and their nine precharge transistors are gone. Both sit after the
amplifier in the deck, so the mux and the amplifier keep their mismatch draw, and only the draw of
the column's precharge changes.

The first version used one access device a bitline for all 16 cells. Against the cells it gave the
same offset bins and trim codes on 26 samples (six at each corner but fs_hot, two there, runs
cmp_v0 and cmp_v4), and a residual one search step (0.15 mV) apart in three of them (slow_cold 4
and 6, fast_hot 4). A tight reference (reltol 1e-5, trtol 1) gave the same residual with the cells
and with the load in all three (0.825, -0.375 and 2.625 mV). At the bench's setting the cells
missed it by up to 0.3 mV and the load by up to 0.45 mV, so both carry a solver error of two or
three search steps on the residual, and the reference sees no difference between them. CPU time fell from 12.7 s to 8.3 s a sample on those runs. In the full set
(run att1_offset) that load stopped fs_hot sample 36 on a time step too small at 127.8 ns, in the
last decision, and the same sample ran through with the cells, with 16 access devices a bitline
and with the split load above, each giving -0.6 mV and 0.825 mV. The split load is kept.

The cycle was not shortened. At slow_cold the latch needed up to 2.2 ns from SAE to a full split
for inputs of 0.07 mV, of the 2.9 ns that SAE is high, and INT and INTB came within 0.1 mV of each
other only 3.0 to 3.9 ns after SAE fell, of the 4.1 ns before the next SAE. Neither phase can lose
a nanosecond without a decision or a reset left unfinished. The deck already saves only the
seven vectors that its readings use, and the print step stays at 1 ns (below).

The temperature drift bench runs this deck too and takes the new load with it. It was not rerun.

With the split load and the resized amplifier, the 200 samples took 1730 CPU s in run
att3_offset (`signoff sim signoff/secalis.toml offset -j 2`), 8.7 s a sample, and attempt 1's run
with the one-device load took 1708 CPU s (att1_offset). Both ran beside about six other ngspice
runs. All 200 samples of att3_offset ran through.

### Searches, buffers and earlier attempts

Four changes were kept, the last two made after the CI run of commit c709fa4:

- the search after calibration starts at bit 6 (7 decisions, +/-9.6 mV), through the parameter
  LATER_TOP of offset_search. Within its range a shorter search ends on the code of a full one.
  Against a run at reltol 1e-5 its residual reads the same or one step (0.15 mV) off, with the
  same codes and offsets before trim (run solver_ref of `doc/runs.md`).
- the DOUT load (10 fF and a kit buffer) is gone.
- the bench takes the controller's logic (`calibrator_logic` of `design/calibrator.spice`) with
  kit buffers on its slice's outputs only: TRIM0 to TRIM4 and CAL. CAL_DONE is read before its
  buffer. The fifteen trim buffers of the other slices drove nothing and took a tenth of the run
  time.
- the search before calibration starts at bit 8 and stops after bit 5 (4 decisions, +/-38.4 mV,
  FIRST_TOP and FIRST_BOTTOM), which leaves the code at the centre of a bin of 32 steps (4.8 mV).
  The offset before trim is read only for its spread of 5 to 7 mV, which a bin of 4.8 mV widens
  by about 4% (its rms error is 1.39 mV, added in quadrature), so the row reads high. The deck
  is 16.7 cycles long.

The column decoder (86 transistors) and the two input switches came in with the read condition,
and the column decoder releases column 0 in every cycle since its change. At typical sample 1 the
deck then took 13.8 CPU s against 8.5 s before, with 16% more Newton iterations and 60% more
device-load time an iteration (ngspice `rusage`, runs deck_before and deck_read of `doc/runs.md`).
The CAL_DONE buffer and two decisions of the first search went to win some of that back, the
second after the whole CI of the read-condition bench took 191.5 and 206.4 CPU minutes in two
runs of the same commit. A step of 0.3 mV in the search after calibration would have saved a
cycle more, but it read fast_hot sample 2 at 4.95 mV where 0.15 mV steps read 4.875 mV, too coarse
for a row that close to its limit (run read_d), so the step stays at 0.15 mV.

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
