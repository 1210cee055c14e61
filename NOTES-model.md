# Notes of the model branch

## What was built

- `secalis/model.py`, the model of the read path: the selected bitline and data-line split at SAE
  from I(V_WL), the wordline, C_BL, C_DL and R_mux; the offset before trim by Pelgrom's law with
  the kit's mismatch terms; the residual of the rounding search (half a step plus DNL); and the
  read-failure probability with the noise of a `.noise` run. The equations are in `doc/model.md`.
- `secalis/model_bench.py`, the command bench `model` of `signoff/secalis.toml`. At each corner it
  runs four decks, each in its own folder under $SIGNOFF_DIR: `benches/model_blocks.sp` (read
  current against wordline, pass gate resistance, bitline and data-line capacitance),
  `benches/model_noise.sp` (the amplifier at its integration bias point, default solver),
  `benches/trim.sp` (trim step and DNL) and `benches/model_read.sp` (a transistor read of one
  column with the replica column, four reads at 50 MHz). It exits non-zero when a run fails or a
  figure is missing, and it prints the noise caveat on stderr.
- `tests/test_model.py`, 24 tests: a constant current into a known capacitance, doubled C_BL, a
  stored 1 against a stored 0, a swapped sign, the data line's settled lag, Pelgrom at 1 um2, the
  failure tail at 3 sigma, the worst error in both orders, and missing or garbled input.
- The fault `equalizer_phase` (`tests/cases/faults/equalizer_phase.patch`, `fails =
  "spec:model_agreement"`).
- `doc/model.md`, the README rows, a runs page row, and four rows dropped from `signoff/pending`
  (secalis:spec:model_agreement, read_failure_probability, python_model, fault_equalizer_phase).
  The row ci_cpu_budget now counts the model bench and its fault.

## Runs

Every run is `signoff sim signoff/secalis.toml model --corner CORNER --out build/sim/model_CORNER`
at commit 324332d (extracted column_mux and sense_amp, every other block from its schematic,
nominal), two at a time on two cores. CPU time is user time of the whole call from
`/usr/bin/time`.

| Corner | split_error_pct | model / transistor bitline split (mV) | read_fail_probability | CPU time |
|---|---|---|---|---|
| typical | 0.79 | 189.2 / 187.7 | 7.1e-157 | 137 s |
| slow_cold | 1.19 | 180.8 / 181.8 | 9.3e-217 | 137 s |
| fast_hot | 1.48 | 199.1 / 196.3 | 6.4e-95 | 136 s |
| sf_cold | 1.17 | 158.7 / 157.6 | 2.3e-179 | 138 s |
| fs_hot | 1.59 | 180.8 / 182.7 | 5.8e-98 | 135 s |

The parameters per corner (read current, C_BL, C_DL, R_mux, SAE delay, offset, trim and noise)
are in `doc/model.md`. The same five corners at commit 437675d, where the trim run still had
column 0's cells and precharge, gave the same split_error_pct within 0.01 and took 148 to 175 s.
The first model bench run, with a linear wordline, gave 18.2% at typical (FAILURES-model.md).

Equalizer fault, at all five corners: the patch applied to a copy of the project, `make -s
netlists` there, then `signoff sim signoff/secalis.toml model --corner CORNER --out
build/sim/fault_CORNER` in the copy. typical, fast_hot and fs_hot ran the code of 324332d,
slow_cold and sf_cold that of 437675d.

| Corner | split_error_pct | model / transistor bitline split (mV) | C_BL (fF) | CPU time |
|---|---|---|---|---|
| typical | 23.0 | 141.9 / 115.5 | 23.07 | 146 s |
| slow_cold | 34.2 | 137.8 / 102.7 | 23.17 | 179 s |
| fast_hot | 23.6 | 151.2 / 122.4 | 22.85 | 148 s |
| sf_cold | 46.8 | 125.1 / 85.3 | 23.16 | 174 s |
| fs_hot | 14.7 | 133.4 / 116.4 | 23.07 | 139 s |

`signoff run signoff/secalis.toml --only faults -j 2 --out build/signoff/faults_run` at commit
a82502c planted the fault in its own copy and gave split_error_pct 23.04 (typical), 34.19
(slow_cold) and 23.63 (fast_hot) before it was stopped. It was stopped by its process group after
about 7 minutes because its clean pass runs every row without the faults, the macro bench among
them (about 5 CPU minutes of a macro run at slow_cold were spent and nothing of it is used).

At fast_hot with the code of 437675d the fault pinned the trim search in the model bench's trim
run, and the bench stopped with no figure, which is no catch. Column 0 of the trim run now has no
cells or precharge, so the trim step is the amplifier's own (3.9153 mV at typical with and
without the fault).

`python3 -m pytest -q tests` passed, 149 tests. The commits after 324332d change only comments of
the decks, the size note of the fault patch's inverter and the documents.

## Open

- The model's data-line split is 21 to 26 mV above the transistors' at every corner, while the
  bitline split agrees within 1.6%. A diagnostic rerun of the read at typical (outside the bench,
  by hand, with RSEL_N0, PRE_N and the tail saved) shows the cause: the end of the precharge kicks
  both lines above VDD, and the high lines then fall back (BLB by 28 mV, DLB by 20 mV at SAE). The
  low data line's fall (90 mV) matches the model's (94 mV). The model leaves the kick and the high
  side's fall out. The failure probability uses the model's data-line split, so it is optimistic
  by that margin, which changes nothing at 1e-95 and below.
- The slice drives one amplifier from SAE in place of four, a lighter load than the macro's. The
  model takes the SAE time from the same read, so agreement is not
  affected. Its transistor splits (158 to 196 mV) are above the macro bench's (140 to 178 mV,
  run gear of the runs page), and the lighter SAE load is one likely reason.
- The noise window T = 100 ps is assumed, not measured. A shorter window widens the band and
  raises sigma as 1/sqrt(T).
- The trim run is about 100 s of the 135 to 138 s a corner. The model bench and its fault add about
  23 CPU minutes to CI.
- The fault's margin is smallest at fs_hot (14.7% against 10%).
- The bitline agreement holds within 1.6% partly because the high side's fall and the faster low
  line cancel (BL fell 214 mV against the model's 189 mV at typical). A model of the precharge
  kick and of the high side would remove that reliance.
- tool: signoff labels the model rows "met on the schematic" although the bench simulates the
  extracted column_mux and sense_amp (its cells file holds their extracted netlists); the summary
  line names the nine schematic blocks correctly.
