# Notes: datasheet, its generator and the supply drift runs

## What was built

- `scripts/datasheet.py` reads a finished `signoff run signoff/secalis.toml` folder and writes
  `doc/datasheet_table.md` and four plots into `doc/`. `make datasheet RUN=... DRIFT=...` runs it,
  outside CI. It reads the rows and their limits from the configuration and its locked include,
  the limit text and status from spec/table.md, and the figures from spec/values.csv. The typical
  figure is the worst entry at typical and the worst is the entry with the least margin to its
  limits. The netlist column is read from each bench's cells file (a drawn cell is marked
  "extracted by Magic" there). Any missing file, sample figure or table row ends it with exit 1.
- The macro waveforms are read from spec/macro/CORNER/checkerboard/macro.dat (split bench) or, for
  runs before the split, spec/macro/CORNER/macro.dat. The access time comes from the figures that
  the macro run printed (run.log or post.log).
- `plot_split(curves, path, model=None)` takes the model's curves as {corner: (time_ns, split_mv)}
  and draws them dotted over the transistors' curves, once secalis/model.py exists.
- `tests/test_datasheet.py`: typical and worst picked for max, min and two-sided rows in both
  orders, blank figures for a row with no values, and failures for a missing values.csv,
  table.md, table row, plot input or sample figure.
- `benches/drift.sp` is the offset bench's slice with the supply moved between calibration and
  the second search. `benches/drift.toml` is a small configuration of its own, like
  benches/crossings.toml, with four stretch rows at typical, 10 samples each. `make drift` runs it.
- `doc/datasheet.md`, with the generated table, plots and the drift figures.

## Runs

| Run | Command | Netlist, corners, samples | CPU time |
|---|---|---|---|
| drift | `make drift` at commit 7f73b2f (deck as committed) | extracted sense core, typical, seeds 1 to 10, 4 supply pairs | 807 s user, 40 runs |
| drift trial | `signoff sim benches/drift.toml drift --samples 2 -j 2` | the same, 2 samples | 163 s |
| datasheet | `make datasheet RUN=/work/ci-clean/build/signoff/secalis` | CI run of commit c90d3d9 and run drift | 4 s |

Drift figures (residual offset, mV, 10 samples):

| Calibrated at | Read at | Worst | Mean | Sigma | Over 5 mV |
|---|---|---|---|---|---|
| 1.08 V | 1.32 V | 5.63 (sample 7) | 1.49 | 3.70 | 3 |
| 1.32 V | 1.08 V | 3.98 (sample 2) | -1.04 | 1.93 | 0 |
| 1.08 V | 1.08 V | 1.43 | 0.20 | 0.80 | 0 |
| 1.32 V | 1.32 V | 1.73 | -0.39 | 0.82 | 0 |

The shift against the same sample calibrated and read at one supply is up to 5.9 mV after a move up and 4.2 mV after a move down, and
it follows the final code's distance from mid code (code 19 shifts +5.0 mV, code 12 -4.5 mV, code
15 within 1.5 mV). From that and the worst residual of CI (2.93 mV) the datasheet asks for a
RST_N pulse after a supply move of more than 80 mV.

## Open

- The table and plots come from the CI run of commit c90d3d9, whose macro bench ran as one part.
  They must be generated again from the final CI run (`make datasheet RUN=...`), and the
  `datasheet` pending row stays until then.
- The model's curve on the split plot, and the read-failure and model-agreement section, wait
  for secalis/model.py.
- No temperature drift run. The 50 C recalibration rule in the datasheet is an estimate from the
  trim step at sf, -20 C and 85 C. A run would calibrate at one temperature, keep the code, and
  search the residual at another with the same seed.
- The 80 mV rule assumes the shift is linear in the supply, and only the ends of the range ran.
- tool: spec/values.csv gives the netlist as "schematic" and spec/table.md says "met on the
  schematic" for every row, also where the bench simulated the extracted column_mux and
  sense_amp. The generator reads the netlist from each bench's cells file instead, and drops
  that suffix from the status.
- The timing diagram is ASCII. ADDR and WE are not saved in the macro bench's waveforms, so a
  drawn diagram would need them added to its saved vectors.
