# Read-path model

The model (`secalis/model.py`) predicts the split of the selected bitline pair at SAE, the sense
amplifier's offset before trim, what the trim leaves of it, and from these the probability that a
read fails. Its parameters come from block runs that the model bench (`secalis/model_bench.py`,
bench `model` of `signoff/secalis.toml`) makes at the corner, with the extracted column_mux and
sense_amp and every other block from its schematic. The same bench makes one transistor read of a
column slice, and the row model_agreement compares the model's split with that read's.

## Bitline split

The selected cell draws its read current I(V_WL) from the bitline on its low side (BL for a
stored 0, BLB for a stored 1), and the data line follows through the read pass gate:

    C_BL dV_BL/dt = -I(V_WL(t)) - (V_BL - V_DL) / R_mux
    C_DL dV_DL/dt = (V_BL - V_DL) / R_mux

The model steps these from the clock edge to the SAE time in 0.1 ps steps. Over each step the
drawn charge sets the mean fall of both lines, and the gap between them relaxes with
tau = R_mux C_BL C_DL / (C_BL + C_DL) towards I tau / C_BL. The split is signed, BLB - BL, so a
read that pulls the wrong line shows as an error of about 200%.

I(V_WL) is a table from a slow wordline ramp (0 to VDD over 7 ns) on one bitcell with both
bitlines held at VDD, interpolated linearly. V_WL(t) and the SAE time (50% of SAE) are taken from
the transistor read. A straight edge through the wordline's 30% and 70% points overshoots the
slow top of the real edge, and it put the split 18% high at typical, so the model follows the
wordline as the read drew it.

| Parameter | Block run |
|---|---|
| I(V_WL) | one bitcell, Q at 0, BL and BLB at VDD, wordline ramped |
| C_BL | one column (16 cells, precharge off, mux off, amplifier) with 2 uA drawn from BL, time for its fall from 20 to 170 mV below VDD |
| C_DL | the same on DL, mux off |
| R_mux | selected read pass gate, BL at VDD and DL 10 mV below it |
| V_WL(t), SAE time | transistor read |

The transistor read is a slice of the macro: timing_control driven by a 50 MHz clock through
500 ohm, the replica column, a predecoder and the row drivers of rows 0 and 1, one full column
with its 16 cells, the other columns of rows 0 and 1 with their precharge, the column decoder,
column mux, write driver and one sense amplifier at trim code 15. It reads rows 0 (a stored 0)
and 1 (a stored 1) twice each. The wordline carries 16 cells as in the macro, but SAE drives one
amplifier instead of four, so its figures are close to but not the macro bench's.

## Offset, trim and noise

The offset before trim follows Pelgrom's law with the kit's mismatch terms for one sg13_lv device
(IHP SG13G2 ngspice models, low-voltage MOS mismatch parameters): threshold 3.9 mV um (NMOS) and
2.2 mV um (PMOS), current factor 0.5% um (NMOS) and 0.33% um (PMOS), and width and length spreads
of 4 nm and 2 nm. For each pair of devices the variance doubles. The input pair (W 4.8 um, L 0.5
um a side) enters directly, its current-factor term times half its overdrive. V_ov (as 2 I_D /
g_m) comes from one input device at the amplifier's bias. The NMOS cross pair (W 5 um, L 0.25 um a
side) carries the input device's current as the latch starts, so its threshold term enters times
0.9, about g_m of the cross device over that of the input device. The PMOS cross pair, reset, tail,
trim and the rest of the slice add 1.3 mV in quadrature. Both numbers are fitted to the offset
shares measured on the extracted amplifier with one device group drawn at a time (0.88 and 0.94
for the cross pair, 1.5 and 0.9 mV for the rest, at typical and slow_cold), which showed that
dividing the latch by the pair's gain, 2 V_TH / V_ov, left out most of the offset.

The rounding search leaves a residual uniform over one trim step centred on zero, widened by the
DNL to a half-width of step (0.5 + DNL). The model bench runs `benches/trim.sp` for the step and
DNL at the corner, with the 16 cells and the precharge of column 0 left out, so that the input
source alone drives the amplifier's input through the mux. The step is then the amplifier's own,
and a fault in the column cannot pin the search. The step agrees with the trim bench's within
0.1%. The DNL differs by up to 0.06 step, about two LSBs of the search at slow_cold.

ngspice has no periodic noise analysis, and its devices are silent in transient. The amplifier's
noise is therefore an estimate: `.noise` at a static point with SAE high, both inputs at VDD, and
INT and INTB held 0.3 V below VDD by 1 H inductors (the integration bias point), referred to the
input and integrated from 1 MHz to 1/(2T) for an integration window T of 100 ps. The bench prints
this caveat with its figures.

## Drift after calibration

A code c set at one supply or temperature corrects the offset t(c) = t15 + (c - 15) step there,
linear through the nominal amplifier's reading at code 15. At another point the same code
corrects t'(c), so drift_residual gives the residual there as

    r' = r + t'(c) - t(c)

with r the residual at the calibration point. It keeps the amplifier's own offset fixed. `make
drift` runs the trim bench at the four ends of the supply and temperature ranges for t and t',
and scripts/datasheet.py sets the prediction beside the transistor runs of the same samples: in
the run of commit c8ddbac (extracted sense core, typical, 10 samples) it comes within 1.44 mV of every supply sample and 1.63 mV of every
temperature sample (doc/datasheet.md, Supply and temperature drift). The model is not run in CI.

## Read failure

A read fails when the data-line split at SAE, s, is smaller than the residual offset plus noise:

    P = mean over r in [-h, h] of Q((s - r) / sigma_noise) + 2 Q((15.5 step + s) / sigma_offset)

where h is the residual's half-width and the second term counts offsets beyond the trim's reach.
s is the least model data-line split of the reads.

## Results

Each run is `signoff sim signoff/secalis.toml model --corner CORNER --out build/sim/model_CORNER`
at commit 324332d, two runs at a time. CPU time is user time from `/usr/bin/time` of the whole
call.

| Figure | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Read current at full wordline (uA) | 60.1 | 32.9 | 87.3 | 37.7 | 46.6 |
| C_BL (fF) | 11.49 | 11.65 | 11.36 | 11.56 | 11.56 |
| C_DL (fF) | 17.53 | 17.55 | 17.83 | 17.49 | 17.73 |
| R_mux (kohm) | 3.12 | 4.07 | 2.37 | 3.05 | 4.10 |
| Wordline 50% to SAE 50%, longest (ns) | 0.098 | 0.184 | 0.065 | 0.138 | 0.122 |
| Wordline slope, 30% to 70% (V/ns) | 13.0 | 8.2 | 18.8 | 10.7 | 8.7 |
| Bitline split, model, least (mV) | 189.2 | 180.8 | 199.1 | 158.7 | 180.8 |
| Bitline split, transistors, least (mV) | 187.7 | 181.8 | 196.3 | 157.6 | 182.7 |
| split_error_pct, worst of 4 reads (limit 10) | 0.79 | 1.19 | 1.48 | 1.17 | 1.59 |
| Data-line split, model, least (mV) | 93.7 | 106.3 | 94.6 | 94.6 | 86.0 |
| Data-line split, transistors, least (mV) | 68.9 | 80.1 | 70.1 | 73.5 | 62.7 |
| Offset before trim, model sigma (mV) | 5.78 | 4.43 | 8.92 | 4.62 | 6.97 |
| Trim step (mV), DNL (steps) | 3.92, 0.010 | 2.13, 0.029 | 5.80, 0.062 | 2.41, 0.036 | 3.90, 0.011 |
| Noise sigma, estimate (mV) | 0.41 | 0.41 | 0.45 | 0.39 | 0.53 |
| read_fail_probability | 7.1e-157 | 9.3e-217 | 6.4e-95 | 2.3e-179 | 5.8e-98 |
| CPU time (s) | 137 | 137 | 136 | 138 | 135 |

The trim run takes about 100 s of each call, the transistor read about 20 s and the block runs
about 8 s. The table's offset row predates the fitted offset terms. With them and the NMOS cross pair at W
5u, `signoff sim signoff/secalis.toml model --corner typical,slow_cold,fast_hot,sf_cold,fs_hot -j 2`
(run att3_model, 632 CPU s for the five corners) gives 5.97, 5.90, 6.09, 5.91 and 5.98 mV
(typical, slow_cold, fast_hot, sf_cold, fs_hot) against the offset bench's 6.36, 6.83, 6.30, 6.66
and 6.24 mV over 40 samples (run att3_offset of the sense amplifier notes), 3 to 14% low. The
model's input overdrive there is 229 to 471 mV.

Two effects that the model leaves out partly cancel in the bitline split. The end of the
precharge kicks both bitlines about 45 mV above VDD (sf_cold), and the line on the cell's high
side then falls back by about 26 mV into the cell's high node before SAE, which takes that much
from the split. The low line starts from the same raised level, where the access device is likely to draw a
little more than the I(V_WL) of the block run, which is taken with the bitlines at VDD.

The model's data-line split is 21 to 26 mV above the transistors' at every corner, although its
bitline split agrees within 1.6%. The cause is the same fall of the high side. In a diagnostic
rerun of the transistor read at typical with the pass gate select, PRE_N and the amplifier's tail
saved, the low lines fell by 214 mV (BL) and 90 mV (DL) from their level at the wordline's rise to
SAE, against 189 mV and 94 mV in the model. The high lines fell by 28 mV (BLB) and 20 mV (DLB).
On the bitline that fall and the faster low line cancel, while on the data line the low line
trails the bitline and the high line's 20 mV is left over. The read pass gate was fully on
(RSEL_N0 at 0 V) and the tail had not moved at SAE. The read-failure figure uses the model's
data-line split, so it is optimistic by that margin, which changes nothing at these
probabilities.

## Planted fault

`tests/cases/faults/equalizer_phase.patch` drives the bitline equalizer's gate from PRE, an
inverted PRE_N, so the equalizer joins BL and BLB while the precharge is off. The capacitance run
then loads BL with BLB as well (C_BL 23.1 fF against 11.5 fF), while in the transistor read the
equalizer only partly holds the pair together against the cell. Both splits fall, the
transistors' further than the model's, and model_agreement fails at every corner. Each run applied the patch
to a copy of the project, rebuilt its netlists with `make -s netlists`, and ran the model bench
there.

| Corner | C_BL (fF) | Bitline split, model / transistors (mV) | split_error_pct |
|---|---|---|---|
| typical | 23.07 | 141.9 / 115.5 | 23.0 |
| slow_cold | 23.17 | 137.8 / 102.7 | 34.2 |
| fast_hot | 22.85 | 151.2 / 122.4 | 23.6 |
| sf_cold | 23.16 | 125.1 / 85.3 | 46.8 |
| fs_hot | 23.07 | 133.4 / 116.4 | 14.7 |

The runs at slow_cold and sf_cold were made before the trim run left out column 0. There the
fault moved the trim step as well (2.66 against 2.13 mV at slow_cold), and at fast_hot it pinned
the trim search, which stopped the bench, until column 0 was left out of the trim run.
