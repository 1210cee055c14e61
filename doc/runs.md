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
| column_mux | `signoff run signoff/column_mux.toml` | DRC, LVS, extraction, equalize bench at 3 corners | 15.6 s |
| sense_amp | `signoff run signoff/sense_amp.toml` | DRC, LVS, extraction, decision bench at 3 corners, lvs fault | 27.8 s |
| rules | `make rules` | both drawn cells | a few seconds |
| n3_slow_cold, n3_fs_hot | `signoff sim signoff/secalis.toml macro --corner slow_cold` (and fs_hot) at commit 992cea1 | extracted, first drawing of the reworked amplifier | 2632 s and 2419 s |

## Whole CI

`.ci/run` in a clean clone of commit c90d3d9 with an empty HOME, on eight cores while four other
macro runs shared the machine for its first ten minutes: 17,556 CPU s of user time and 86 s of
system time (294 CPU minutes), 46 minutes of wall time. The five macro runs, on the extracted
core, took about 43 CPU minutes each and set its length; the 200 offset samples took about 23 s
each. It ended SIGNOFF PASS for column_mux and sense_amp and SIGNOFF OPEN for the macro, with every
failure on the pending list, `make rules` clean and 119 Python tests passed, and `.ci/run` exited 0.
That is past the 240 CPU minutes that CI may take, and each macro run is past the 20 CPU minutes
that one simulation may take.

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

## Review cases

`make review-cases` runs the macro bench at typical on six copies of the project, each with one
deliberate test bug of review cases S1 and S2 from `tests/cases/review/`. Five of them ran together,
on five ngspice threads at a lower priority than a whole CI run; the sixth,
`s1_replica_wordline_off_in_calibration`, ran alone afterwards with `scripts/review_cases.sh
tests/cases/review/s1_replica_wordline_off_in_calibration.patch`. Each took about an hour of CPU, as
read from `ps` while they ran. What each run printed is in `doc/design_review.rst`.

## Corner crossings

`make -j2 crossings` runs the shortest bench of each block at the crossings of
`benches/crossings.toml`. The last call, `make -j8 -k crossings` at commit 3baa700, ran the snm,
standby, trim, trim_range and macro benches at all seven crossings in 18,309 CPU s; the figures
are in `doc/crossings.md`.

## Budgets

The plan gives the macro bench 15 CPU minutes a corner and the offset bench 15 s a sample, and no
simulation may take more than 20 CPU minutes. Both budgets are missed. The macro bench, at
about 33 CPU minutes a corner on the schematic and about 43 on the extracted core (runs
n3_slow_cold and the crossings), is a simulation over the 20-minute limit, and the whole CI is over
its 240 CPU minutes. A 60 ns slice spent
17 ms on each matrix load of its 9781 equations (about 2,700 PSP devices) with about five Newton
iterations a time point, and with KLU the load is nearly all of the time, so the remaining gain
would come from fewer time points, which moved the split (`doc/failures.md`). All three stand in
`signoff/pending`.
