# Read-path model

The model (`secalis/model.py`) predicts the split of the selected bitline pair and of the data
lines at SAE, the spread of that split under mismatch, the sense amplifier's offset before trim,
what the trim leaves of it, and from these the probability that a read fails. Its parameters come
from block runs that the model bench (`secalis/model_bench.py`, bench `model` of
`signoff/secalis.toml`) makes at the corner, with the extracted column_mux and sense_amp and every
other block from its schematic. The same bench makes one transistor read of a column slice. The
row model_agreement compares the model's bitline split with that read's, and the row
model_dl_agreement does the same for the data lines.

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

## Data line and the high side

The release of the precharge kicks both lines of the pair about 48 mV above VDD (typical). While
the cell discharges the low line, the line on the cell's high side falls back before SAE, by 27 to
34 mV on the bitline and 20 to 26 mV on the data line. The model takes the high data line's fall
from the transistor read, as its highest level after the clock edge less its level at SAE, and
subtracts it from the modelled fall of the low data line. This is the data-line split that the
read-failure figure uses, and model_dl_agreement holds it within 10% of the read's.

The bitline split keeps its form. On the bitline the high line's fall is cancelled by a low line
that falls faster than the model (213 mV against 189 mV from the wordline's rise at typical), so
the model stays within 1.6% there, and model_agreement stays on that pair.

Because the high side's fall is measured, model_dl_agreement checks the model's low data line
(cell current, C_DL and R_mux), not the kick itself. A diagnostic rerun of the read at typical
and a DC sweep of the pass gate (runs diag_read and diag_rmux of the runs page) point at two
effects that the model leaves out:

- The high bitline's fall tracks the low bitline's, at about 13% of it through the read, while the
  cell's high node rises up to 40 mV above VDD as the wordline opens.
- The read pass gate's resistance grows as the lines fall: 2.97 kohm with both lines at 1.24 V,
  3.12 kohm at 1.2 V and 4.36 kohm at 1.0 V (DC sweep, typical). The model keeps its value at VDD,
  so its data line trails the bitline by less than the read's (95 mV against 124 mV at SAE).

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
DNL to a half-width of step (0.5 + DNL). The model bench measures the step with
`benches/model_step.sp`: two searches of nine decisions (0.5 mV a decision, +/-128 mV) at codes 0
and 31, on the amplifier and its mux with the input source alone on BL0 and BLB0, and the step is
their span over 31, as in the trim bench. No column's cells or precharge are in the deck, so a
fault in the column cannot pin the search. Benches share no results, so the DNL is not measured
here and the model takes 0.25 step, the limit of the trim_dnl row. The step comes within 0.3% of
the trim bench's at every corner (3.919 against 3.92 mV at typical, 2.129 against 2.13 mV at
slow_cold, 5.790 against 5.80 mV at fast_hot).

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
temperature sample (doc/datasheet.md, Supply and temperature drift). That comparison is made
outside CI.

## Spread of the split

The cell's charge and the time from the wordline's rise to SAE both move with mismatch, so the
data-line split is taken as Gaussian about the model's value with

    sigma_s^2 = (F_DL e_cell)^2 + ((1 - k) dS/dt sigma_w)^2
    sigma_w^2 = sigma_t^2 + sigma_WL^2 + sigma_RWL^2
    sigma_t^2 = (sigma_th^2 + (dV e_replica)^2) / slope^2

F_DL is the model's fall of the low data line, which scales with the charge that the cell has
drawn by SAE, and dS/dt is the model's growth of that fall at SAE. sigma_w is the spread of the
window from the wordline's 50% point to SAE. SAE fires when the replica bitline, falling at slope,
crosses the detect inverter's threshold after a swing dV from its kicked level, so a threshold
higher by x fires x / slope earlier, and replica cells that have drawn a fraction e more charge
by then fire e dV / slope earlier. The slope and dV come from the transistor read's RBL, taken
20 mV either side of the threshold. sigma_WL and sigma_RWL are the spreads of the wordline's and
the replica wordline's 50% points after ACCESS_B, the node of timing_control where the two paths
part. What comes before ACCESS_B moves both and leaves the window alone.

The high data line falls from the wordline's rise on as well, so a longer window gains less split
than the low line's rate alone. k is the high line's fall over the model's low-line fall at SAE
(0.21 to 0.25). In the 40 samples of run read_variation the split grew by 0.78 and 0.75 mV per ps
of window at slow_cold (least-squares fit over the samples, rows 0 and 1), against (1 - k) dS/dt =
0.80 mV/ps from the model, and by 0.99 and 0.92 against 0.97 at fs_hot. The high line's fall
follows the window with a correlation of 0.87 to 0.93, so its spread is not added as a term of
its own, which would count it twice.

e_cell and e_replica are spreads of charge. Each draw's current, swept against its wordline, is
integrated over the read's own wordline up to SAE (cell) or over its replica wordline up to the
detect threshold's crossing (replica). A threshold shift weighs most on the low part of the edge,
so the charge spreads come out 30 to 55% above the spreads of the current at one level (the
wordline's level at SAE for the cell, 8.7% against 6.7% at slow_cold, and full wordline for the
replica).

| Draw | 40 instances, each with its own mismatch |
|---|---|
| e_cell | bitcell, Q at 0, BL and BLB at VDD, wordline swept from -0.1 to 1.4 V in 20 mV steps |
| e_replica | three replica cells on one bitline at VDD, on the same swept wordline |
| sigma_th, detect threshold | timing_control's devices driven by RBL (the inverter that makes SAE), RBL swept, SAE at VDD/2 |
| sigma_WL | timing_control's devices from ACCESS_B to WLEN_N, a row driver with row address and phase low, the gates of 16 cells on its wordline and of the unselected row driver on WLEN_N |
| sigma_RWL | timing_control's devices from ACCESS_B to RWL, the gates of three replica cells on RWL |

The DC draws are one deck (`benches/model_draws.sp`), a sweep of the wordline for the currents
and of RBL for the thresholds, about 5 CPU s. The inverter's two devices are taken from
timing_control's netlist into a subcircuit of their own, because 40 copies of the whole block took
gmin steps at every point of the sweep (148 CPU s). The driver draws are one transient
(`benches/model_drivers.sp`) of 40 copies of each branch, about 8 CPU s. Both decks take the
corner's header with the kit's mismatch section of the corner's process (mos_tt_mismatch at
typical, for example) and seed 1 at every corner.

The two branches are taken from timing_control's netlist by the nodes they drive, and the bench
fails if a branch gains an input that the deck does not hold. Every copy is driven from ACCESS_B
as the transistor read drew it, a PWL through its crossings of every 5% of the supply. The read
saves ACCESS_B and RWL for this. Its other waveforms are the same to the last digit as without
those two saves (slow_cold, nominal). The loads are the cells' access devices with m=16 (or 3) and
mm_ok=0, their other terminals where a read holds them, and the cells' wordline capacitors. The
kit passes m to its model and mm_ok=0 draws nothing, so the copies share no mismatch (with m=1
the copies' wordline came 40 ps earlier, run m_check). After ACCESS_B's 50% point the copies'
wordline crosses 50% at 454 ps and their replica wordline at 383 ps on average at slow_cold,
against 465 and 384 ps in the read.

Left out: the mismatch of the read pass gate and of the precharge and its kick, the high data
line's own spread beside the window (3.1 to 3.6 mV at slow_cold and 2.3 to 2.9 mV at fs_hot, the
residual of the fit above), and the detect inverter's drive into SAE beyond its threshold (2.9 ps
at slow_cold in the samples).

## Allowed drift

The datasheet asks for a RST_N pulse after a supply move of more than 5 mV or a temperature
move of more than 4 C. Up to then the code set at calibration moves the residual by (c - 15)
(step' - step), as in drift_residual, and c - 15 is the amplifier's offset over the step. Over
amplifiers the drift is therefore Gaussian with sigma

    sigma_d = sigma_offset (step' - step) / step

The relative change of the step is bounded by the largest recorded: at ss the step is 2.13 mV at
1.08 V and -20 C, 3.65 mV at 1.32 V and 2.90 mV at 85 C (corner crossings page, Reworked
amplifier at every crossing, run of `make -j8 -k crossings` at commit 3baa700). Scaled to the allowed moves this is 0.0149 for 5 mV and 0.0138 for
4 C, 0.0286 with both at once, the value the model uses at every corner. The shift of the
nominal amplifier's reading at code 15, which drift_residual also carries, is left out.

## Read failure

A read fails when the data-line split at SAE, s, is smaller than the residual offset plus the
drift and noise:

    P = mean over r in [-h, h] of Q((s - r) / sigma) + 2 Q((15.5 step + s) / sigma_offset)
    sigma^2 = sigma_noise^2 + sigma_s^2 + sigma_d^2

where h is the residual's half-width and the second term counts offsets beyond the trim's reach.
s is the least model data-line split of the reads, high side included, and sigma_s is that read's.

## Results

Each run is `signoff sim signoff/secalis.toml model --corner CORNER` at commit 132de0e, two runs at a time, extracted column_mux and
sense_amp, nominal. CPU time is user time from `/usr/bin/time` of the whole call.

| Figure | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Read current at full wordline (uA) | 60.1 | 32.9 | 87.3 | 37.7 | 46.6 |
| C_BL (fF) | 11.49 | 11.65 | 11.36 | 11.56 | 11.56 |
| C_DL (fF) | 17.53 | 17.55 | 17.86 | 17.49 | 17.73 |
| R_mux (kohm) | 3.12 | 4.07 | 2.37 | 3.05 | 4.10 |
| Wordline 50% to SAE 50%, longest (ns) | 0.098 | 0.184 | 0.065 | 0.138 | 0.122 |
| Bitline split, model, least (mV) | 189.2 | 180.8 | 199.0 | 158.7 | 180.8 |
| Bitline split, transistors, least (mV) | 187.7 | 181.8 | 196.3 | 157.6 | 182.7 |
| split_error_pct, worst of 4 reads (limit 10) | 0.79 | 1.19 | 1.45 | 1.17 | 1.59 |
| High side's fall, bitline / data line, largest (mV) | 28.6 / 21.6 | 33.6 / 25.8 | 28.3 / 23.6 | 27.2 / 19.9 | 27.0 / 22.0 |
| Data-line split, model, least (mV) | 72.2 | 81.7 | 70.8 | 74.8 | 64.2 |
| Data-line split, transistors, least (mV) | 68.9 | 80.1 | 70.1 | 73.5 | 62.7 |
| dl_split_error_pct, worst of 4 reads (limit 10) | 5.64 | 2.66 | 1.65 | 2.82 | 3.76 |
| Read current spread at the wordline's level at SAE (%) | 4.78 | 6.70 | 3.62 | 6.31 | 5.19 |
| Read charge spread, e_cell (%) | 6.62 | 8.72 | 5.15 | 8.16 | 7.34 |
| Replica current spread at full wordline (%) | 3.01 | 4.20 | 2.36 | 3.94 | 3.18 |
| Replica charge spread, e_replica (%) | 4.44 | 5.74 | 3.48 | 5.29 | 4.87 |
| Detect threshold, mean and sigma (mV) | 673, 5.46 | 573, 5.67 | 776, 5.44 | 624, 5.40 | 578, 5.55 |
| SAE time sigma from the replica, sigma_t (ps) | 3.11 | 6.37 | 1.86 | 4.63 | 4.19 |
| Wordline delay sigma, sigma_WL (ps) | 3.52 | 7.25 | 2.14 | 5.65 | 4.71 |
| Replica wordline delay sigma, sigma_RWL (ps) | 3.85 | 8.05 | 2.38 | 6.08 | 5.11 |
| Window sigma, sigma_w (ps) | 6.07 | 12.56 | 3.70 | 9.51 | 8.12 |
| Low data line's rate at SAE, dS/dt (mV/ps) | 1.74 | 1.04 | 2.45 | 1.20 | 1.30 |
| High side's share, k | 0.230 | 0.232 | 0.250 | 0.210 | 0.253 |
| Data-line split sigma, sigma_s (mV) | 10.24 | 13.67 | 8.37 | 11.86 | 10.10 |
| Offset before trim, model sigma (mV) | 5.78 | 4.43 | 8.92 | 4.62 | 6.97 |
| Drift sigma, sigma_d (mV) | 2.17 | 1.66 | 3.35 | 1.74 | 2.62 |
| Trim step (mV) | 3.919 | 2.129 | 5.790 | 2.403 | 3.903 |
| Residual half-width at 0.25 step of DNL (mV) | 2.94 | 1.60 | 4.34 | 1.80 | 2.93 |
| Noise sigma, estimate (mV) | 0.41 | 0.41 | 0.45 | 0.39 | 0.53 |
| read_fail_probability | 4.7e-12 | 1.6e-09 | 1.2e-14 | 2.6e-10 | 6.3e-10 |
| CPU time (s) | 49.1 | 52.1 | 51.2 | 49.1 | 50.5 |

Of each call the transistor read takes about 21 s, the step searches 7.5 s, the driver draws 8 s,
the block runs 6 s and the DC draws 5 s (ngspice's time at typical). The table's offset row
predates the fitted offset terms and the NMOS cross pair at W 5u. With both,
`signoff sim signoff/secalis.toml model --corner typical,slow_cold,fast_hot,sf_cold,fs_hot -j 2`
(run att3_model, 632 CPU s for the five corners, before the step searches and draws) gives 5.97,
5.90, 6.09, 5.91 and 5.98 mV (typical, slow_cold, fast_hot, sf_cold, fs_hot), and the model bench
of the CI run of commit 0f97a03 gives the same. The offset bench (run read_e of the run notes),
on the extracted amplifier and column mux, which calibrates on floating bitlines and reads
through the column decoder, reads 5.53, 5.54, 6.26, 5.35 and 5.85 mV over 40 samples, so the
model runs from 3% low (fast_hot) to 10% high (sf_cold). The bench reads its offset before trim
to bins of 4.8 mV, which put its sigma about 4% high. The model's terms were fitted to group
shares measured while column 0 stayed on the bitlines through the decision, and were not fitted
again. The model's input overdrive there is 229 to 471 mV.

The read-failure probability at slow_cold went from 9.3e-217 (nominal split of 106 mV) to 1.6e-20
with the DC draws alone (8.8 mV of sigma in all) and to 1.6e-9 with the driver draws and the charge
spreads (81.7 mV, 13.8 mV of sigma in all). The mean split sits about 6 sigma above the residual
there, so the split's own tail, not the residual offset, sets the figure. The stretch row
read_failure_probability (at most 1e-6) is met at every corner, but the model is still optimistic
against the samples (Split under mismatch, below).

## Split under mismatch

`make read-variation` runs the model bench's transistor read with 40 mismatch samples at
slow_cold and fs_hot (bench `read` of `benches/read_variation.toml`) and the model bench there,
and sets each row's data-line split beside the model's. Run read_variation of the runs page, at
commit e75e8db, extracted column_mux and sense_amp. Its table step ran the next commit's
`secalis/read_variation.py`, which adds the two probability columns.

| Corner | Read | Transistors, mean / sigma (mV) | Least of 40 (mV) | Model, mean (mV) | Model sigma, DC draws / now (mV) | P, model, DC draws / now | P, samples' mean and sigma |
|---|---|---|---|---|---|---|---|
| slow_cold | row 0, stored 0 | 82.7 / 16.65 | 51.9 | 81.7 | 8.64 / 13.60 | 1.3e-20 / 1.3e-9 | 4.1e-7 |
| slow_cold | row 1, stored 1 | 82.1 / 14.96 | 55.0 | 82.2 | 8.66 / 13.71 | 9.6e-21 / 1.5e-9 | 2.7e-8 |
| fs_hot | row 0, stored 0 | 65.2 / 12.57 | 40.6 | 64.2 | 5.77 / 10.10 | 2.9e-23 / 6.3e-10 | 2.4e-7 |
| fs_hot | row 1, stored 1 | 63.8 / 11.45 | 42.8 | 65.0 | 5.87 / 10.21 | 3.3e-23 / 5.7e-10 | 3.8e-8 |

"Now" is the model bench with the driver draws and the charge spreads (runs model2_slow_cold and
model2_fs_hot, commit 132de0e), set beside the same samples with `python3 -m secalis.read_variation
table`. The model's mean is within 1.6% of the samples'. With the DC draws alone its sigma was
about half of theirs. It is now within 20% at all four rows, but below them: 18% and 8% at
slow_cold, 20% and 11% at fs_hot. The failure probability is still optimistic, 1.3e-9 against 4.1e-7
at slow_cold, because the tail at 5 to 6 sigma moves fast with sigma. The least data-line split
of the four reads fell below the 60 mV of the bitline_split row in 7 of 40 samples at slow_cold
and 20 of 40 at fs_hot (row read_dl_split, printed only).

The same read with ACCESS_B and RWL saved shows where the window's spread comes from (run
read40_slow_cold, commit 132de0e, 40 samples, times from the 50% points):

| Part | Samples, mean / sigma (ps) | Model sigma (ps) |
|---|---|---|
| Clock to ACCESS_B | 206.5 / 6.57 | common to both paths, out of the window |
| ACCESS_B to wordline | 465.4 / 6.47 | 7.25, sigma_WL |
| ACCESS_B to replica wordline | 387.4 / 9.07 | 8.05, sigma_RWL |
| Replica wordline to detect threshold (573 mV on RBL) | 151.8 / 5.15 | 6.37, sigma_t with the threshold |
| Detect threshold to SAE | 112.6 / 2.69 | left out |
| Wordline to SAE | 186.4 / 12.48 | 12.56, sigma_w |

The model's window spread matches these samples. Run read_variation gave 16.0 ps for the same
window. Its samples were drawn at commit e75e8db, and the newer ones at commit 132de0e, whose
timing_control carried a MOS capacitor on write_done (withdrawn since). That capacitor is off the
read path, but it moved the order of the kit's mismatch draws, so the same seeds gave other samples, and 40 samples leave about 11% of sampling
error on a sigma (the older set holds one window at 240 ps, 3.4 sigma out). In the newer samples
the data-line split's sigma is 15.81 mV (row 0) and 15.51 mV (row 1), 14% and 12% above the
model's, and a fit gives 0.90 mV of split per ps of window (model 0.80). What the window leaves,
11.3 mV, is above the model's cell term of 9.4 mV, because the read pass gate, the precharge kick
and the high side's own spread are not drawn. With these samples' mean and sigma the failure
formula gives 1.2e-7 at slow_cold, against the model's 1.6e-9.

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

The typical row was made again at commit e75e8db (run fault_typical, 48.7 CPU s) and gave the
same bitline figures. There the fault also fails model_dl_agreement (55.3%: model 24.4 mV against
54.5 mV, because the measured high data line falls by 50.5 mV as the equalizer drags it along)
and read_failure_probability (2.7e-6). With the driver draws and the charge spreads (run
model2_fault_typical, commit 132de0e, 53.2 CPU s) the fault reads 23.0% on split_error_pct,
55.3% on dl_split_error_pct and 2.4e-5 on read_fail_probability. The other rows come from runs made before the short step
measurement, with the same block runs and bitline model. At slow_cold and sf_cold those runs
predate leaving column 0 out of the trim run, which the fault then moved as well (2.66 against
2.13 mV at slow_cold); at fast_hot it pinned the trim search and stopped the bench. The step deck
has no column cells or precharge at all.
