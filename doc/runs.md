# Runs

Figures in the README come from the runs below. Each was made with `signoff sim` with the named
corner and mismatch samples, on one ngspice thread a run. Since the sense core is drawn, every
bench of `signoff/secalis.toml` simulates the extracted column_mux and sense_amp; runs marked
"schematic" were made before that. CPU times are user time from `/usr/bin/time`, on the design
machine, while other runs shared it, so they vary by about 10%.

## Benches

| Run | Command | Netlist, corners, samples | CPU time |
|---|---|---|---|
| macro (before) | `signoff sim signoff/secalis.toml macro --corner typical` at commit 3cad698 | schematic, typical | 2506 s |
| macro (after) | the same at commit bab3d5d (supply on from the operating point, KLU, 1 ns largest step) | schematic, typical | 2024 s |
| macro (after) | the same, `--corner sf_cold` | schematic, sf_cold | 1966 s |
| offset | `signoff sim signoff/secalis.toml offset` | schematic, 5 corners x 40 samples, 5 ns cycle | 17 to 19 s a sample |
| bal_trim | `signoff sim signoff/secalis.toml trim trim_range -j 3` at commit 7c87208 (balanced amplifier, 7 ns cycle) | extracted, 5 corners, nominal | 1037 s for the 5 trim and 10 trim_range runs |
| bal_off | `signoff sim signoff/secalis.toml offset --corner fast_hot -j 3` at commit 7c87208 | extracted, fast_hot x 40 samples | 912 s, 22.8 s a sample |
| snm | `signoff sim signoff/secalis.toml snm` | 5 corners x 40 samples at 1.08 V | 0.9 s a sample |
| standby | `signoff sim signoff/secalis.toml standby` | fast_hot, nominal | 23 s |
| logic | `make -s logic-bench` | none | 1 s |
| reset | `signoff sim signoff/secalis.toml reset --corner typical` at commit 10b4ccd | RTL, 116 cases, 4026 sample times | 1.6 s |
| column_mux | `signoff run signoff/column_mux.toml` | DRC, LVS, extraction, equalize bench at 3 corners | 15.6 s |
| sense_amp | `signoff run signoff/sense_amp.toml` | DRC, LVS, extraction, decision bench at 3 corners, lvs fault | 27.8 s |
| rules | `make rules` | both drawn cells | a few seconds |
| model_CORNER | `signoff sim signoff/secalis.toml model --corner CORNER` at commit e75e8db (short step searches, DC mismatch draws), two at a time | extracted, 5 corners, nominal | 40.0 to 42.4 s a corner, about 21 s of it the read |
| model (before) | the same at commit 324332d, with the trim run | extracted, 5 corners, nominal | 135 to 138 s a corner, about 100 s of it the trim run |
| fault_typical | the model bench at typical in a copy of commit e75e8db with `tests/cases/faults/equalizer_phase.patch` and `make -s netlists` | extracted, typical, nominal | 48.7 s |
| model2_CORNER | `signoff sim signoff/secalis.toml model --corner CORNER` at commit 132de0e (driver draws, charge spreads), two at a time | extracted, 5 corners, nominal | 49.1 to 52.1 s a corner, about 8 s of it the driver draws |
| model2_fault_typical | the model bench at typical in a copy of commit 132de0e with `tests/cases/faults/equalizer_phase.patch` and `make -s netlists` | extracted, typical, nominal | 53.2 s |
| model2_first | the model bench at slow_cold with the first driver deck (1 ps steps, ACCESS_B through every time point of the read) | extracted, slow_cold, nominal | 79.5 s, 28 s of it the driver draws |
| drivers_seeds | the slow_cold driver deck of model2_CORNER with seeds 2, 3 and 4, by ngspice | slow_cold, 3 x 40 draws of each driver | about 9 s each |
| nosave_slow_cold | the slow_cold read deck of model2_CORNER without the ACCESS_B and RWL saves, by ngspice | extracted, slow_cold, nominal | 23 s; every waveform the same to the last digit |
| read10_slow_cold | `signoff sim benches/read_variation.toml read --corner slow_cold --samples 10 -j 2` with the read deck of commit 0aedcb6 | extracted, slow_cold x 10 samples | 231 s |
| m_check | the slow_cold driver deck of model2_CORNER with m=1 on the gate loads, by ngspice | slow_cold, 40 draws of each driver | 8.1 s; wordline 40 ps earlier |
| read40_slow_cold | `signoff sim benches/read_variation.toml read --corner slow_cold --samples 40 -j 2` at commit 132de0e (ACCESS_B and RWL saved) | extracted, slow_cold x 40 samples | 924 s, 23 s a sample |
| read_variation | `make read-variation` (`signoff sim benches/read_variation.toml read model -j 2`) at commit e75e8db, its table step from the next commit | extracted, slow_cold and fs_hot x 40 samples, and the model bench at both, nominal | 2012 s, about 24 s a sample |
| read_variation_first | the same call before the sampled row named its corners, which sampled slow_cold alone | extracted, slow_cold x 40 samples | 1038 s |
| timing_try | 40 copies of timing_control, each with two row drivers, a 16 fF wordline and 3 fF on the replica wordline, clock edge, mos_tt_mismatch, by ngspice | typical, 40 draws in one deck | 30.4 s, about 12 s of it reading the 3200 devices |
| diag_read | benches/model_read.sp with the cells' storage nodes, PRE_N, RSEL_N0 and RBL saved, by ngspice with signoff's typical header and cells | extracted, typical, nominal | 24.9 s |
| diag_rmux | the read pass gate alone, DC sweep of both lines from 0.8 to 1.26 V, 10 mV apart | extracted, typical, nominal | under 1 s |
| step_typ | benches/model_step.sp by ngspice with signoff's typical header and cells | extracted, typical, nominal | 7.9 s |
| draws_typ | benches/model_draws.sp by ngspice, typical header with mos_tt_mismatch and seed 1, first with 40 copies of timing_control and then with its detect inverter alone | schematic cells, typical, 40 draws in one deck | 148 s, then 5.5 s |
| n3_slow_cold, n3_fs_hot | `signoff sim signoff/secalis.toml macro --corner slow_cold` (and fs_hot) at commit 992cea1 | extracted, first drawing of the reworked amplifier | 2632 s and 2419 s |
| trap_CORNER | the CI run's macro deck of commit c90d3d9 with trapezoidal steps at reltol 2e-4, by ngspice on one thread | extracted, 5 corners, nominal | 1209 to 1280 s a corner |
| gear2 | the same deck at typical with Gear at reltol 2e-4 | extracted, typical, nominal | 1743 s |
| val | both parts of the two-part macro bench at each corner, called directly through `secalis/macro_bench.py` | extracted, 5 corners, nominal | 935 to 1031 s a part |
| flow | `signoff sim signoff/secalis.toml flow` at commit 0846084 | routed netlist, slow and fast Liberty | 56.8 s |
| drift | `make drift` (`signoff sim benches/drift.toml drift -j 2`) at commit 7f73b2f | extracted, typical, seeds 1 to 10, calibrated at 1.08 or 1.32 V and read at each | 807 s for 40 runs, about 20 s a run |
| drift (temperature) | `make drift DRIFT_CORES=6` (`signoff sim benches/drift.toml drift temperature trim -j 6`) at commit c8ddbac | extracted, typical, seeds 1 to 10: the supply runs as above (the same figures), the temperature bench calibrated at -20 or 85 C and read at the other, and the nominal trim at the four ends | 1833 s for 64 runs (84 simulations) |
| tdrift_plain, tdrift_sh | `signoff sim benches/drift.toml temperature -j 5` without and with `.option rshunt=1e12` | extracted, typical, seeds 1 to 10 | 19 of 20 runs alike to the last digit but one residual 0.15 mV apart; without it, sample 1 calibrated at 85 C stopped |
| off_all | `signoff sim signoff/secalis.toml offset -j 3` at commit 652595a (the slice's own controller buffers, six decisions before calibration), beside seven other ngspice runs | extracted, 5 corners x 40 samples | 2566 s, 12.8 s a sample |
| mop_a, mop_b | the typical checkerboard part of the CI run of commit c709fa4, cut to 1 ns and run directly with ngspice, without and with `noopiter` | extracted, typical, nominal | 49.1 s and 39.2 s; operating point and every saved point the same to the last digit |
| flow_sync | `make -s flow` at commit c51b074 (reset synchroniser) | routed netlist, slow and fast Liberty | 58.8 s |
| wm_all | `signoff sim signoff/secalis.toml write_margin -j 2 --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 40` at commit 7421aac (steps of up to 0.5 ns) | extracted column_mux, 5 corners x 40 samples at 1.08 V | 204 s; 4 slow_cold samples stopped (`doc/failures.md`) |
| wm_all2 | the same with steps of at most 0.1 ns and 0.25 ns after the wordline closes | extracted column_mux, 5 corners x 40 samples at 1.08 V | 238 s with signoff's own work, 1.2 s a sample; ngspice alone 1.0 to 1.2 s a sample |
| wm_final | `signoff sim signoff/secalis.toml write_margin write_timing -j 2 --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 40` at commit 2918465 | as wm_all2, and write_timing at 1.08 V nominal and with 40 samples at each corner's own supply | 996 s in all; every write_margin and 1.08 V write_timing figure the same as in wm_all2 and wt_all |
| wm_nominal | the same with `--samples 0 --at vdd=1.08` | extracted column_mux, 5 corners, nominal | 9 s |
| wt_all | `signoff sim signoff/secalis.toml write_timing -j 2 --corner typical,slow_cold,fast_hot,sf_cold,fs_hot` | extracted column_mux, 5 corners, nominal at 1.08 V | 16 s |
| kick_CORNER | `signoff sim signoff/secalis.toml kickback --corner CORNER` at commit 2f05611, and at fast_hot again after the model bench's merge (commit 4202c48) with the same figures | extracted, fast_hot, fs_hot, typical, slow_cold, nominal | about 25 s a corner |
| fault3_trim | `signoff sim signoff/secalis.toml trim --corner typical` in a copy of commit 2f05611 with `tests/cases/faults/trim_bit3_half_weight.patch` and `make netlists layout` | extracted, typical, nominal | about 130 s; trim_dnl 4.72 steps, trim_step 3.75 mV |
| fault3_sa | `signoff run signoff/sense_amp.toml` in the same copy | DRC, LVS, extraction, decision bench | SIGNOFF PASS, so the planted bug leaves LVS matching |
| recalibration | `make recalibration` (`signoff sim benches/recalibration.toml recalibration -j 2`) at commit 985328e, Gear at 2e-4 | extracted sense core, typical and slow_cold, nominal | 2341 s for both corners |
| f6trace | the checkerboard part of sf_cold sample 290001 (seed 29) with every node saved from 200 ns, Gear at 2e-4, commit ffd229c, by ngspice | extracted sense core, sf_cold, mismatch | 260 s, stopped at 223.7 ns as before |
| mm29 | `signoff sim benches/macro_mismatch.toml macro --seed 29 -j 2` with a MOS capacitor on write_done (withdrawn) | extracted sense core, sf_cold, samples 290001 and 290002 | both ran their checkerboard part and stopped in the inverse part |
| mm29b | the same at commit 1218d13, trapezoidal steps with the fall-back to Gear's | extracted sense core, sf_cold, samples 290001 and 290002 | 2429 s; 128 bits each, no part fell back, least data-line split 63.6 and 51.2 mV, codes 19 15 12 15 and 13 15 14 15 |
| val_final | `signoff sim signoff/secalis.toml macro -j 5` at commit 1218d13, all five corners | extracted sense core, nominal | 5513 s; four corners ran with no part falling back, and the slow_cold inverse part stopped at 162.6 ns, where the fall-back did not yet catch the stop (mended in commit 626aea8) |
| val_sc | `signoff sim signoff/secalis.toml macro --corner slow_cold` at commit 626aea8 | extracted sense core, slow_cold, nominal | 1518 s; the inverse part stopped on trapezoidal steps at 162.6 ns and ran again with Gear's; 128 bits, access 2.748 ns, as in CI |
| drift | `make drift DRIFT_CORES=3` at commit 1218d13 | extracted, typical, seeds 1 to 10 | 1683 s (`doc/datasheet.md`) |
| chain_CORNER | benches/write_timing.sp with the write margin search and the driver's ground swept, by ngspice on the kit's corner files and the cell netlist of commit ffd229c | extracted column_mux, 5 corners, nominal at 1.08 V | 16 to 18 s a corner |
| read_a | `signoff sim signoff/secalis.toml offset --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 40 -j 7`, the offset bench calibrating on floating bitlines and searching in reads through the column decoder, on the circuit of commit 3eed49f | extracted, 5 corners x 40 samples | 2888 s, 14.4 s a sample with seven runs at once |
| read_b | the same with the column decoder that releases column 0 at SAE in calibration | extracted, 5 corners x 40 samples | 3474 s, 17.4 s a sample with seven runs at once |
| trim_t1, trim_t2 | `signoff sim signoff/secalis.toml trim --corner typical` with the offset bench's column load, column 0 held selected (trim_t1) and through the column decoder (trim_t2), beside the bench with its 64 cells (trim_t0) | extracted, typical, nominal | 32.5, 67.0 and 108.9 s; step 3.742, 3.631 and 3.742 mV, DNL 0.019, 0.019 and 0.015 |
| read_c | the same as read_b with the rounding load at 1.25 units and the first search stopping after bit 4 | extracted, 5 corners x 40 samples | 3297 s, 16.5 s a sample with seven runs at once |
| trim_c | `signoff sim signoff/secalis.toml trim trim_range --corner typical,slow_cold,fast_hot,sf_cold,fs_hot -j 2` on the circuit of read_c | extracted, 5 corners, nominal | 420 s for the 5 trim and 10 trim_range runs |
| deck_before, deck_read | the offset deck of typical sample 1 before and after the read condition came in, by ngspice with `rusage`, both at once on an idle machine | extracted, typical, sample 1 | 8.5 and 13.8 s; 9061 and 10474 Newton iterations, 6.5 and 12.2 s of device loading |
| cm_low | the offset bench with the search driven 60 mV below the supply, rounding load at 1.5 units, column decoder as committed, first search of six decisions | extracted, 5 corners x 40 samples | 3075 s; mean residual -0.12 to +0.46 mV, worst 4.58 mV (fast_hot) |
| round_09 | as read_c at typical with the rounding load at 1.5 units and the first search of six decisions | extracted, typical x 40 samples | mean residual +0.69 mV, sd 1.38 mV |
| float_fh | as read_c at fast_hot with the input switches open from 150 ps before SAE in every search cycle and left out of the mismatch draw, so that the amplifier decides on floating bitlines in reads too | extracted, fast_hot x 40 samples | 1112 s; sd of the residual 1.90 mV against 1.96 mV, and sample 38 stopped on a time step too small at 120 ns; not kept |
| bud_off | `signoff sim signoff/secalis.toml offset --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 40 -j 6` at commit 0f97a03, beside bud_trim | extracted, 5 corners x 40 samples | 3694 s, 18.5 s a sample; every figure as in the CI run |
| bud_trim | `signoff sim signoff/secalis.toml trim trim_range --corner typical,slow_cold,fast_hot,sf_cold,fs_hot -j 2` at commit 0f97a03 | extracted, 5 corners, nominal | 483 s for the 5 trim and 10 trim_range runs |
| drift_read | `make drift DRIFT_CORES=4` at commit 4532654 | extracted, typical, seeds 1 to 10 | 2065 s; the datasheet's drift table |
| release | the offset deck with RSEL_N0, SAE and the decoder's inner nodes saved, by ngspice with signoff's header and cells: typical sample 1, the other corners nominal, rounding load of one unit, column decoder as committed | extracted, 5 corners | RSEL_N0 rises after SAE by 319, 471, 252, 373 and 420 ps in calibration and by 328, 505, 234, 407 and 403 ps in a read (typical, slow_cold, fast_hot, sf_cold, fs_hot) |
| stop_fh29 | `signoff sim signoff/secalis.toml offset --corner typical,fast_hot --samples 40 -j 3` with the rounding load at 1.25 units and the first search of six decisions, then fast_hot samples 3, 17 and 29 by ngspice at abstol 1e-13 and 1e-14 | extracted, typical and fast_hot x 40 samples | fast_hot sample 29 stopped at 50.3 ns at 1e-13 and ran through at 1e-14; samples 3 and 17 the same at both |
| solver_ref | the offset decks of typical, slow_cold and fast_hot samples 1 to 6 of the CI run of commit 8572c33, by ngspice, each at the bench's Gear 1e-4, at Gear 1e-5 and with trapezoidal steps at 1e-4 | extracted, 3 corners x 6 samples | Gear 1e-4 against 1e-5: the same codes and offsets before trim, residuals the same or 0.15 mV apart, 13 to 17 s a sample against 25 to 33 s; trapezoidal: fast_hot sample 5 ended on code 17 in place of 16 and sample 6 on another offset bin, so not taken |
| read_d | as read_c with both searches in steps of 0.3 mV, four decisions before calibration and six after | extracted, 5 corners x 40 samples | 2903 s with eight runs at once; fast_hot sample 2 read 4.95 mV against 4.875 mV in 0.15 mV steps; not kept |
| read_e | as read_c with four decisions before calibration (bins of 4.8 mV) | extracted, 5 corners x 40 samples | 3154 s with eight runs at once; the figures of the amplifier notes |
| range_e | `signoff sim signoff/secalis.toml trim_range --corner typical,slow_cold,fast_hot,sf_cold,fs_hot -j 2` with its search of nine decisions, beside read_e | extracted, 5 corners, nominal | 218 s for the ten runs; the same residuals as trim_c but one, 0.0625 mV apart |

## Whole CI

The final run: `CI=true bash .ci/run`, under `/usr/bin/time -v`, with HOME set to an empty folder,
in a clean clone of commit 37cbbd5 beside the project, on eight cores with nothing else running:
11,053 s of user time and 114 s of system time (11,167 CPU s, 186.1 CPU minutes), 28:12 of wall
time, exit 0. The verdicts, the macro's figures and the residuals are those of the run of commit
0f97a03 below, and offset_before_sigma reads 5.35 to 6.26 mV with the first search's bins of
4.8 mV (run read_e gave the same). The macro parts took 614 to 763 s each by ngspice's own
count, 6,613 s for the ten, with no part falling back to Gear's steps, and all 200 offset samples
ran through. The README, the datasheet and its table come from this run.

The run of commit 0f97a03, the same way: 11,376 s of user time and 116 s of system time (11,492
CPU s, 191.5 CPU minutes), 28:32 of wall time, exit 0. It ended SIGNOFF PASS for array, bitcell, column_mux, precharge and write_driver,
SIGNOFF OPEN for sense_amp (int_wiring, intb_wiring and height pending) and for the macro (spec
30 of 31, trim_step out of reach; faults 2 of 4, the beta-ratio and equalizer faults listed
misses), with the floorplan and its LEF check, `make rules` clean and 307 Python tests passed.
The macro parts took 619 to 770 s each by ngspice's own count, 6,602 s for the ten, and no part
fell back to Gear's steps. The 200 offset samples all ran through, with every figure the same as
in run read_c. A run of commit 8572c33, documents only after 0f97a03, took 12,382 CPU s (206.4
CPU minutes) on the same machine alone, with its macro parts at 624 to 881 s, so the whole CI
varies by about 8% between runs of the same code. The offset and trim_range benches then lost a
search decision or three (commit f82ac8e).

The run of commit ad6362f, the same circuits and benches with the earlier drift allowance in the
model, ran the same way while `make drift` shared the machine for its first 20 minutes: 11,828
CPU s (197.1 CPU minutes), 37:30 of wall time, exit 0, with the same verdicts and the same
figures but the model's read-failure probability (2.2e-17 at slow_cold).

The final run on main, in the same way, in a clean clone of commit 185385e: 11,078 s of user time
and 116 s of system time (11,194 CPU s, 186.6 CPU minutes), 31:31 of wall time, exit 0, with
the same verdicts as the run of commit 356756c below.

The last run: `CI=true bash .ci/run`, under `/usr/bin/time -v`, with HOME set to an empty folder,
in a clean clone of commit 356756c beside the project, on eight cores with nothing else running:
11,200 s of user time and 122 s of system time (11,322 CPU s, 188.7 CPU minutes), 31:27 of wall
time, exit 0. It ended SIGNOFF PASS for array, bitcell, column_mux, precharge and write_driver,
SIGNOFF OPEN for sense_amp (int_wiring, intb_wiring and height pending) and for the macro (spec 29
of 30, trim_step out of reach; faults 2 of 4, the beta-ratio and equalizer faults listed misses),
with the floorplan and its LEF check, `make rules` clean and 307 Python tests passed. The macro
parts took 649 to 781 s each by ngspice's own count, 6,936 s for the ten, and no part fell back to
Gear's steps. The 200 offset samples all ran through.

Two whole CI runs of the drawn column failed before the last one below. Both ran
`CI=true bash .ci/run` under `/usr/bin/time -v`, with HOME set to an empty folder, in a clean
clone beside the project, on eight cores with nothing else running.

- Commit 3006bfb, with the compact sense amplifier: 12,687 s of user time and 130 s of system time
  (12,817 CPU s, 213.6 CPU minutes), 37:13 of wall time, exit 2. trim_dnl read 0.359 step at
  slow_cold, model_dl_agreement 11.9% at fast_hot, and the equalizer fault was not caught (its
  row was not measured). The macro parts took 678 to 927 s each, 7,809 s for the ten with the
  fast_hot inverse part's stopped trapezoidal run. The compact drawing was then withdrawn.
- Commit e367675, with the first drawing of the amplifier: 11,217 s of user time and 118 s of
  system time (11,335 CPU s, 188.9 CPU minutes), 31:05 of wall time, exit 2. Offset sample 30 at
  slow_cold stopped on a time step too small at 128 ns, so residual_offset and offset_before_sigma
  were not measured. The offset bench now runs at a current tolerance of 0.1 pA (`doc/failures.md`).


The last run: `CI=true bash .ci/run`, under `/usr/bin/time -v`, with HOME set to an empty folder,
in a clean clone of commit b0706de beside the project, on eight cores with nothing else running:
9,618 CPU s of user time and 90 s of system time (9,708 CPU s, 162 CPU minutes), 27:26 of wall
time, exit 0. Every figure and verdict was the same as in the run of commit 626aea8 below (the
datasheet table made from it is the same to the last digit), and trim_step now stands as out of
reach with its four records. The macro parts took 516 to 720 s each by ngspice's own count, 6102
s for the ten with the slow_cold inverse part's stopped trapezoidal run (138 s).

The run of commit 626aea8: `CI=true bash .ci/run`, under `/usr/bin/time -v`, with HOME set to an
empty folder, in a clean clone of commit 626aea8 beside the project (`git clone . ../ci-clean`), on eight cores with two
other ngspice runs of ours (val_sc and mm29b) sharing the machine for its first 25 minutes:
9,939 CPU s of user time and 88 s of system time (10,027 CPU s, 167 CPU minutes), 30:32 of wall
time, exit 0. It ended SIGNOFF PASS for column_mux and sense_amp and SIGNOFF OPEN for the macro
(spec 29 of 30 items, trim_step pending; faults 3 of 4, the cell beta-ratio fault a listed miss;
the equalizer, trim bit 3 and controller polarity faults caught), with `make rules` clean and 278
Python tests passed. The macro parts took 604 to 821 s each by ngspice's own count, 6937 s for
the ten. The slow_cold inverse part stopped on trapezoidal steps at 162.6 ns (147 s) and ran again
with Gear's (821 s); every other part ran on trapezoidal steps.

| Part of the run | CPU time |
|---|---|
| macro bench, ten parts (two at each corner) | 6937 s, 1260 to 1623 s a corner (typical with its walks) |
| offset bench, 200 samples | about 1800 s |
| trim bench, five corners, and trim_range, ten runs | about 940 s |
| model bench, five corners | about 270 s |
| write_margin, 200 samples, and write_timing, five corners | about 290 s |
| snm, standby, kickback, flow, logic and reset benches | about 300 s |
| the four faults | about 350 s |

The figures other than the macro's come from the run folders' file times and carry about 10%.
Figures of this run are those of the README and the datasheet. Its spec check read the first
form of trim_step's out_of_reach, which named attempts in words where signoff wants a record file
for each, as an error on a pending row; the records are in `doc/attempts/` since.

The run of commit 5156fdf, the same way on an idle machine: 13,907 CPU s of user time and 90 s of
system time (13,997 CPU s, 233 CPU minutes), 38:11 of wall time, exit 0. From the run folders, each a single-threaded run:

| Part of the run | CPU time |
|---|---|
| macro bench, ten parts (two at each corner) | 8834 s, 853 to 934 s a part, 1710 to 1821 s a corner |
| offset bench, 200 samples | 2625 s, 13.1 s a sample |
| trim bench, five corners | about 640 s |
| model bench, five corners | about 640 s, 128 s a corner, and about as much again in the equalizer fault |
| trim_range, snm, standby, flow, logic and reset benches | about 300 s |

It ended SIGNOFF PASS for column_mux and sense_amp and SIGNOFF OPEN for the macro (spec 22 of 24
items, the two misses pending; faults 2 of 3, the cell beta-ratio fault a listed miss), with `make
rules` clean and 184 Python tests passed. Every figure is the same as in the run of commit 9ec59ce
below; commit 5156fdf differs from it in the command benches' shared code (`secalis/command.py`),
the datasheet generator, comments and documents.

The run of commit 9ec59ce, the same way: 14,063 CPU s of user time and 90 s of system time (14,154
CPU s, 236 CPU minutes), 38:51 of wall time, exit 0; macro parts 834 to 948 s, offset bench 2719 s
(13.6 s a sample). Against the run of commit c709fa4 below, every figure of the macro, trim,
model, snm and standby benches came out the same. The offset bench's figures are those of run
off_all (its new draw), and the flow's those of run flow_sync (the reset synchroniser). The
offset bench takes about 800 CPU s less than in the run of commit 231bfd7, while the macro parts
vary by about 5% from run to run, so the margin under 240 minutes stays small.

The run of commit c709fa4:

`CI=true bash .ci/run`, under `/usr/bin/time -v`, in a clean clone of commit c709fa4 beside the
project, on eight cores: 13,813 CPU s of user time and 83 s of system time (13,896 CPU s, 232 CPU
minutes), 36:03.10 of wall time, exit 0. Its macro parts took 760 to 900 s each.

The run of commit 231bfd7:

`.ci/run` in a clean clone of commit 231bfd7 with an empty HOME, on eight cores with nothing else
running: 14,481 CPU s of user time and 89 s of system time (14,570 CPU s, 243 CPU minutes), 38
minutes of wall time, exit 0. From the run folders' file times, each a single-threaded run:

| Part of the run | CPU time |
|---|---|
| macro bench, ten parts (two at each corner) | 8694 s, 819 to 892 s a part |
| offset bench, 200 samples | 3465 s, 17.3 s a sample |
| trim bench, five corners | 607 s |
| model bench, five corners | 624 s, and about as much again in the equalizer fault |
| trim_range, snm, standby, flow, logic and reset benches | 316 s |

It ended SIGNOFF PASS for column_mux and sense_amp and SIGNOFF OPEN for the macro (spec 22 of 24
items, the two misses pending; faults 2 of 3, the cell beta-ratio fault a listed miss), with
`make rules` clean and 162 Python tests passed. That is still past the 240 CPU minutes that CI may
take, by 3 minutes. Every simulation stayed under the 20 CPU minutes that one simulation may take.

The run of commit 8516ceb before it, with the pattern starting two cycles later in each macro part
and one other macro run sharing the machine for its first twenty minutes, took 14,961 CPU s (249
minutes) in 40 minutes and gave the same figures except the supply current (73.43 in place of
73.29 uA at typical, over its longer window). The run of commit c90d3d9, with the macro bench in
one simulation at reltol 1e-4, took 17,642 CPU s (294 minutes) and 46 minutes of wall time, with
each of the five macro runs at about 43 CPU minutes.

## Macro bench before and after the solver settings

The bench's circuit was the same in both runs (schematic, eight replica cells, the amplifier
before its rework). The "after" run starts with the supply on from the operating point and the
array set to a checkerboard, in place of a ramp from zero, factors with KLU and takes a largest
step of 1 ns in place of 200 ps. The figures stayed within 0.7%:

| Figure | before | after | change |
|---|---|---|---|
| bits_correct, walk_errors | 128, 0 | 128, 0 | none |
| cal_cycles, cal_sae_missed, trim codes | 7, 0, 15 15 15 15 | 7, 0, 15 15 15 15 | none |
| access_ns | 1.0179 | 1.0178 | -0.01% |
| split_mv | 49.792 | 49.999 | +0.42% |
| split_max_mv | 51.589 | 51.717 | +0.25% |
| bl_split_mv | 113.94 | 114.21 | +0.24% |
| supply_ua | 52.876 | 52.542 | -0.63% |
| CPU time | 2506 s | 2024 s | -19% |

In 300 ns runs at sf_cold the 1 ns step left every saved point of the events unchanged, and only
the steps between events grew. What was tried and dropped (reltol 1e-3, a looser trtol, chgtol,
abstol and vntol) is in `doc/failures.md`.

## Macro bench solver settings

The macro bench runs with Gear steps at reltol 2e-4, in place of the header's 1e-4, in two parts
(`secalis/macro_bench.py`). Looser settings halve its CPU time, but each of them stopped some part
on a time step too small. In a rerun of a stopped part with every node saved (Gear at 5e-4,
fast_hot, 263.6 ns), the nodes that moved most in the last 0.3 ns before the stop were the end of
the write timing chain in timing_control (write_done rising, done_b falling), where a write's
wordline pulse ends after the write has flipped its cell. With the first initial states of the two
parts (every cell inverted), fewer writes flipped cells, and the stops were rarer.

| Setting | Runs, extracted sense core | What happened |
|---|---|---|
| Gear, reltol 1e-4 | whole sequence in one simulation, CI run of commit c90d3d9 | ran at all five corners, 2411 to 2678 CPU s a corner |
| trapezoidal, 2e-4 | the same decks with only the option changed (run trap) | ran at all five corners, 1209 to 1280 s; figures below |
| trapezoidal, 2e-4 | two parts, first initial states | fast_hot inverse part stopped at 323.5 ns |
| trapezoidal, 2e-4, xmu 0.495 | two parts | slow_cold and fast_hot checkerboard parts stopped at 163.0 and 383.5 ns |
| Gear, 5e-4 | two parts | typical, fast_hot and fs_hot checkerboard parts stopped at 283.7, 263.6 and 284.9 ns |
| Gear, 3e-4 | checkerboard part cut at 420 ns, typical, slow_cold, fast_hot | typical stopped at 383.6 ns |
| trapezoidal, 1e-4 | the same cuts | ran through |
| Gear, 2e-4 | the same cuts, then both parts at all five corners (run val) | ran through |

The trapezoidal runs on the one-part decks, against the CI run (gear). CPU time is from
`/usr/bin/time` for trap, and from the run folders' file times for gear, since each gear run was
one single-threaded process.

| Corner | access_ns | split_mv | split_max_mv | bl_split_mv | bl_split_max_mv | supply_ua | codes | CPU time |
|---|---|---|---|---|---|---|---|---|
| typical, gear | 1.6603 | 76.87 | 120.73 | 173.58 | 242.68 | 72.75 | 15 | 2573 s |
| typical, trap | 1.661 (+0.04%) | 75.57 (-1.7%) | 118.6 (-1.8%) | 171.9 (-1.0%) | 240.2 (-1.0%) | 73.16 (+0.6%) | 15 | 1241 s |
| slow_cold, gear | 2.7011 | 84.40 | 128.27 | 166.29 | 233.05 | 63.72 | 14 | 2678 s |
| slow_cold, trap | 2.717 (+0.6%) | 83.46 (-1.1%) | 126.8 (-1.1%) | 165.3 (-0.6%) | 231.5 (-0.7%) | 63.99 (+0.4%) | 15 | 1280 s |
| fast_hot, gear | 1.2045 | 77.52 | 122.43 | 178.19 | 249.51 | 84.39 | 15 | 2516 s |
| fast_hot, trap | 1.207 (+0.2%) | 77.95 (+0.6%) | 123.1 (+0.5%) | 182.2 (+2.2%) | 254.8 (+2.1%) | 85.03 (+0.8%) | 15 | 1238 s |
| sf_cold, gear | 2.1139 | 73.66 | 111.06 | 140.18 | 196.74 | 64.69 | 15 | 2533 s |
| sf_cold, trap | 2.120 (+0.3%) | 76.22 (+3.5%) | 115.5 (+4.0%) | 142.8 (+1.9%) | 200.6 (+2.0%) | 64.99 (+0.5%) | 15 | 1242 s |
| fs_hot, gear | 2.1344 | 72.26 | 113.95 | 172.39 | 239.98 | 65.86 | 15 | 2411 s |
| fs_hot, trap | 2.139 (+0.2%) | 74.2 (+2.7%) | 116.9 (+2.6%) | 176.6 (+2.4%) | 245.9 (+2.5%) | 66.25 (+0.6%) | 15 | 1209 s |

The trapezoidal steps moved the splits by up to 4.0% (sf_cold), past the 2% that the plan allows
a solver setting, and were not kept for that and for the stops above.

The setting that was kept, on the same one-part deck at typical (run gear2: the CI run's deck with
only `.option klu reltol=2e-4`, run directly with ngspice on a loaded machine), against the CI run (gear):

| Figure | gear (reltol 1e-4) | gear2 (reltol 2e-4) | change |
|---|---|---|---|
| bits_correct, walk_errors | 128, 0 | 128, 0 | none |
| cal_cycles, cal_sae_missed, trim codes | 7, 0, 15 15 15 15 | 7, 0, 15 15 15 15 | none |
| access_ns | 1.6603 | 1.666 | +0.3% |
| split_mv | 76.87 | 77.9 | +1.3% |
| split_max_mv | 120.73 | 122.2 | +1.2% |
| bl_split_mv | 173.58 | 175.1 | +0.9% |
| bl_split_max_mv | 242.68 | 244.8 | +0.9% |
| supply_ua | 72.75 | 72.59 | -0.2% |
| CPU time | 2573 s | 1743 s | -32% |

The bench as committed (run val: both parts at each corner, from `secalis/macro_bench.py`'s
`run_part` called directly with signoff's header and cells of each corner, the ten parts at once on eight
cores shared with other work, so the CPU times are high by perhaps a third):

| Corner | Parts, CPU s | bits | access_ns | split_mv | split_max_mv | bl_split_mv | bl_split_max_mv | supply_ua | codes |
|---|---|---|---|---|---|---|---|---|---|
| typical | 983, 980 | 128 | 1.666 | 81.77 | 91.54 | 184.8 | 213.8 | 73.43 | 15 |
| slow_cold | 1031, 1009 | 128 | 2.704 | 90.0 | 100.4 | 176.9 | 203.1 | 64.30 | 14 |
| fast_hot | 939, 949 | 128 | 1.208 | 81.79 | 91.67 | 187.4 | 218.0 | 85.27 | 15 |
| sf_cold | 993, 989 | 128 | 2.117 | 77.28 | 86.60 | 147.8 | 170.7 | 65.27 | 15 |
| fs_hot | 935, 936 | 128 | 2.139 | 76.91 | 86.53 | 184.5 | 213.3 | 66.51 | 15 |

Every part calibrated in 7 cycles with SAE in each, and both parts of a corner ended on the same
codes. The splits are narrower than in the one-part bench (72 to 128 mV in CI of c90d3d9), because
every read now sees the whole pattern around it. In the one-part bench the inverse pass read cells
whose neighbours on the row still held the starting checkerboard, the same data as the read
cell, and those reads gave the largest splits (`doc/failures.md`).
## Macro bench against a reference

The reference is the two-part macro bench at typical with Gear steps at reltol 1e-5 (run ref_1e5),
the tightest setting that was tried, and every other setting is judged against it: bits, codes and
cycles the same, access, splits and current within 3%. Each run below is both parts at typical,
called directly through `secalis/macro_bench.py`'s `run_part` with signoff's typical header and
cells, the deck's option line changed and nothing else. ref_1e5 simulated commit ffd229c,
cand_g2 and cand_g1 a timing_control with a MOS capacitor on write_done (withdrawn since, and off
the read path), and candb_t2 commit 985328e. cand_g2 gives the figures of the CI run of commit
5156fdf to within 0.02%, so the circuits read alike. CPU times are per part, on eight cores
shared with up to eleven other runs.

| Figure | ref_1e5, Gear 1e-5 | cand_g2, Gear 2e-4 (the setting until now) | cand_g1, Gear 1e-4 | candb_t2, trapezoidal 2e-4 |
|---|---|---|---|---|
| bits, cycles, codes | 128, 7, 15 15 15 15 | the same | the same | the same |
| access_ns | 1.6559 | 1.6658 (+0.60%) | 1.6604 (+0.28%) | 1.6606 (+0.29%) |
| split_mv | 78.11 | 81.77 (+4.69%) | 80.67 (+3.27%) | 79.08 (+1.24%) |
| split_max_mv | 87.54 | 91.55 (+4.58%) | 90.37 (+3.23%) | 88.66 (+1.28%) |
| bl_split_mv | 179.90 | 184.80 (+2.73%) | 183.11 (+1.79%) | 181.42 (+0.85%) |
| bl_split_max_mv | 208.30 | 213.81 (+2.64%) | 212.09 (+1.82%) | 209.95 (+0.79%) |
| supply_ua | 73.64 | 73.60 (-0.06%) | 73.76 (+0.16%) | 73.87 (+0.31%) |
| CPU time a part | 2228, 2253 s | 887, 917 s | 1111, 1131 s | 671, 662 s |

Gear at 2e-4 and at 1e-4 both read the data-line split more than 3% high, and the error shrinks
only slowly with reltol (4.7% at 2e-4, 3.3% at 1e-4). Trapezoidal steps at 2e-4 stay within 1.3% at a quarter less CPU,
so the bench now takes them. Their cost is the stops below.

Stops on a time step too small, each a part run directly as above:

| Run | Setting, circuit | Corner, part | Stopped at |
|---|---|---|---|
| f6trace | Gear 2e-4, commit ffd229c, sf_cold sample 290001 (seed 29) | sf_cold, checkerboard | 223.7 ns |
| mm29 | Gear 2e-4, MOS capacitor on write_done, seed 29 samples 290001 and 290002 | sf_cold, inverse | 184.6 and 284.6 ns |
| trap2_typical | trapezoidal 2e-4, MOS capacitor | typical, inverse | 184.3 ns |
| sh_trap_typ | the same with `rshunt=1e12` | typical, inverse | 284.3 ns |
| cand_t1 | trapezoidal 1e-4, MOS capacitor | typical, both parts | 204.4 and 264.4 ns |
| g5e4_fixA | Gear 5e-4, last write delay stage at L 0.13u | typical, fast_hot, checkerboard | 263.2 and 182.9 ns |
| g5e4_fixB | Gear 5e-4, MOS capacitor | typical, fast_hot, checkerboard | 224.5 and 244.3 ns |
| sh_g5e4_typ | Gear 5e-4, MOS capacitor, `rshunt=1e12` | typical, checkerboard | 204.5 ns |

Every stop falls 2.9 to 4.6 ns after the rising edge of a write, where the write delay chain of
timing_control ends the wordline pulse. Each moved to another write, or went away, with any
change of circuit, setting or saved node, while the same deck stopped at the same time again. The
runs that went through: candb_t2 (both parts, typical), trap2_fast_hot (both parts, fast_hot, MOS
capacitor, 680 s a part), solv_g5klu and solv_g5sp (Gear 5e-4 with and without KLU, typical,
checkerboard cut at 420 ns), and fixA and fixB_f6 (Gear 2e-4, sf_cold sample 290001, checkerboard
cut at 300 ns, past the old stop).

## Review cases

`make review-cases` runs the macro bench at typical on six copies of the project, each with one
deliberate test bug of review cases S1 and S2 from `tests/cases/review/`. Five of them ran together,
on five ngspice threads at a lower priority than a whole CI run; the sixth,
`s1_replica_wordline_off_in_calibration`, ran alone afterwards with `scripts/review_cases.sh
tests/cases/review/s1_replica_wordline_off_in_calibration.patch`. Each took about an hour of CPU, as
read from `ps` while they ran. What each run printed is in `doc/design_review.rst`.

## Corner crossings

`make -j2 crossings` runs the shortest bench of each block at the crossings of
`benches/crossings.toml`. The last call, `make -j4 -k crossings` in a clean clone of commit
43b1012, ran the snm, standby, trim, trim_range and macro benches, the macro bench in its two
parts, at all seven crossings in 13,322 CPU s and 63 minutes on four cores (the call at commit
3baa700, with the one-part macro bench, took 18,309 CPU s); the figures are in
`doc/crossings.md`.

## Macro bench with the drawn array

The macro bench at typical, both parts with their walks, by `signoff sim signoff/secalis.toml macro
--corner typical`, before and after the extracted array took the place of the generated one. Both
runs had the first drawing of the sense amplifier (10.4 x 144 um), so they differ in the array
alone. The slow_cold run came later, with the first compact drawing of the amplifier (10.4 x 74 um,
trim unit 0.35u/0.2u). CPU times are user plus system seconds of the whole command from `/usr/bin/time`.

| Run | Array | CPU time | Figures at typical |
|---|---|---|---|
| macro_before, commit c0937d4 | schematic, 0.25 fF of wire load a cell on each bitline | 1369 s (643 and 644 s of transient in the two parts) | 128 bits, access 1.674 ns, split 80.3 mV, bitline split 183.1 mV, supply 75.6 uA, 1.82 pJ a cycle |
| macro_after, commit 2486abf | extracted whole, 4841 capacitors, 14.2 to 14.3 fF of wiring on each bitline | 1406 s (659 s of transient in the checkerboard part) | 128 bits, access 1.715 ns, split 137.0 mV, bitline split 231.0 mV, supply 87.0 uA, 2.09 pJ a cycle |
| macro_sc, commit cc6ab92, slow_cold | extracted whole | 1425 s, no part fell back to Gear's steps | 128 bits, access 2.615 ns, split 140.5 mV, split at most 151.0 mV, supply 70.2 uA |

The extracted array costs 2.7% more CPU at typical. The bitlines carry about three times the
wiring that the schematic's wire loads put on them, and the replica bitline carries the same, so
the sense enable comes later by about as much as the bitlines slow down. The data lines then trail
the bitlines by less, and the data-line split rose from 80 to 137 mV at typical. The slow_cold
part that fell back to Gear's steps in the CI run of commit 626aea8 ran through on trapezoidal
steps.

## Budgets

The whole CI may take 200 CPU minutes (12,000 s), and no simulation more than 20. Each bench has
a budget line below. In the last column the macro's figure (ngspice's own count) and the whole come
from the CI run of commit 37cbbd5, whose time was not split further by bench. The trim line is
run bud_trim with trim_range taken from range_e, and the other figures are those of the CI run of commit 626aea8 for the benches
that did not change, and the `signoff run` times of `doc/layout.md` for the drawn cells. The
offset line is the whole less the other lines, with the faults and the builds at their budgets.
Run bud_off, the same 200 samples outside CI with six runs at once, took 3694 CPU s, so the line
carries the spread between runs that share the machine's cores.

| Bench or step | What CI runs | Budget | CI of 37cbbd5 |
|---|---|---|---|
| macro | two parts at each of five corners, the walks at typical alone | 6950 s, 800 s a part | 6613 s, 614 to 763 s a part |
| offset | 40 samples at each of five corners, through the column decoder | 3000 s, 15 s a sample | about 2750 s |
| trim and trim_range | five corners, and ten runs | 400 s | about 385 s |
| model | five corners | 280 s | about 270 s |
| write_margin and write_timing | 40 samples at each of five corners, and five corners | 300 s | about 290 s |
| snm | 40 samples at each of five corners | 150 s | about 140 s |
| standby, kickback | fast_hot; fast_hot and fs_hot | 75 s | about 65 s |
| flow, logic, reset | once | 90 s | about 85 s |
| faults | cell beta ratio (snm, five corners, with the layout built), equalizer (model, typical, stops at its step search), trim bit 3 (trim, typical), controller polarity | 300 s | not split |
| column_mux, sense_amp, write_driver | DRC, LVS, extraction, their benches, the lvs fault | 80 s | about 67 s |
| bitcell, precharge, array | DRC, LVS, extraction, their rows, the contact fault | 100 s | about 85 s |
| builds, floorplan, rules, Python tests | once | 130 s | not split |
| margin | | 145 s | |
| whole CI | | 12,000 s | 11,167 s |

A part that stops on trapezoidal steps costs its stopped share again (147 s in the slow_cold part
of this run), so the macro's line keeps some room for one. The offset bench gained its 8.7 s a
sample from a lighter column load (`doc/sense_amp.md`), the model bench its 50 s a corner from two
short step searches in place of the trim search (`doc/model.md`), and the macro bench a fifth from
trapezoidal steps and the walks at typical alone. A 400 ns cut of the macro deck spent 15 ms on
each matrix load of its 10,360 equations (3079 PSP devices) with 3.8 Newton iterations a time
point, 91% of its time in the loads, so only fewer time points or iterations help it further.
