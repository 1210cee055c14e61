# Runs

Figures in the README come from the runs below. Each was made with `signoff sim` on the schematic
netlists (no layout is drawn yet), with the named corner and mismatch samples, on one ngspice thread
a run. CPU times are user time from `/usr/bin/time -v`, on the design machine, while other runs
shared it.

## Benches

| Run | Command | Corners, samples | CPU time |
|---|---|---|---|
| macro | `signoff sim signoff/secalis.toml macro --corner typical` | typical, nominal | 3477 s (58 minutes) alone, about 60 minutes a corner in CI |
| offset | `signoff sim signoff/secalis.toml offset` | 5 corners x 40 samples | 28 to 30 s a sample |
| trim | `signoff sim signoff/secalis.toml trim` | 5 corners, nominal | about 60 s a corner |
| snm | `signoff sim signoff/secalis.toml snm` | 5 corners x 40 samples at 1.08 V | 0.9 s a sample |
| standby | `signoff sim signoff/secalis.toml standby` | fast_hot, nominal | 23 s |
| logic | `make -s logic-bench` | none | 1 s |

The offset, trim, snm and standby benches ran together in one call with five cores. The call took
6235 CPU seconds and 21 minutes of wall time.

The whole CI (`.ci/run` in a clean clone of commit 215a682, with an empty HOME) took 23,639 CPU
seconds and 64 minutes of wall time on eight cores. Each of its five macro runs took about 60 CPU
minutes, and they set its length. It ended red on one offset sample at sf_cold, which stopped on a
time step too small. The SAE wire load that mends it was added after that run, and the offset and
trim benches were then run again in full (200 and 5 runs, `signoff sim signoff/secalis.toml offset
trim`), every run giving its figures. The whole CI was then run once more, on a clean clone of commit
d59017a with an empty HOME. Its sign-off ended SIGNOFF OPEN, every failed row standing in
`signoff/pending`, and `make test` returned 0. It took 25,380 CPU seconds (user and system) and 81
minutes of wall time, while the five review-case runs below shared the eight cores with it. Later
whole CI runs are reported in each landing's closing note, so that this file need not change after
the run it describes.

## Review cases

`make review-cases` runs the macro bench at typical on six copies of the project, each with one
deliberate test bug of review cases S1 and S2 from `tests/cases/review/`. Five of them ran together,
on five ngspice threads at a lower priority than the CI run above; the sixth,
`s1_replica_wordline_off_in_calibration`, ran alone afterwards with `scripts/review_cases.sh
tests/cases/review/s1_replica_wordline_off_in_calibration.patch`. Each took about an hour of CPU, as
read from `ps` while they ran. What each run printed is in `doc/design_review.rst`.

## Budgets

The plan gives the macro bench 12 CPU minutes a corner and the offset bench 15 s a sample. Both are
missed. The macro bench took 58 CPU minutes at typical, nearly five times its budget. A 60 ns slice spent 17 ms on each matrix load of its 9781 equations (about 2,700 PSP devices) and took about five Newton iterations a time point, and the bench runs 1920 ns at a largest step of 50 ps. The offset bench took about 30 s a sample, even after the cells of the
three unselected columns were left out of its bitline load. Shorter searches and no DOUT load
brought it to 17 to 19 s a sample at typical, against 20.6 s for its earlier form on the same
amplifier and machine, with the same codes on the nine samples compared.

## Solver settings

ngspice lowers trtol to 1 whenever XSPICE devices are present. The macro and offset benches set it
back to 7 with `set xtrtol=7`. In the offset bench this halved the run time and gave the same
decisions and figures. A looser reltol (1e-3) was tried and rejected, because it moved a nominal
calibration from code 15 to code 14.

A largest step of 0.5 ns in place of 50 ps was tried on the macro bench. slow_cold and fast_hot then
stopped during the supply ramp on a time step too small, so the bench keeps 50 ps.
