# Runs

Figures in the README come from the runs below. Each was made with `signoff sim` on the schematic
netlists (no layout is drawn yet), with the named corner and mismatch samples, on one ngspice thread
a run. CPU times are user time from `/usr/bin/time -v`, on the design machine, while other runs
shared it.

## Benches

| Run | Command | Corners, samples | CPU time |
|---|---|---|---|
| macro | `signoff sim signoff/secalis.toml macro --corner typical` | typical, nominal | MACRO_CPU |
| offset | `signoff sim signoff/secalis.toml offset` | 5 corners x 40 samples | 28 to 30 s a sample |
| trim | `signoff sim signoff/secalis.toml trim` | 5 corners, nominal | about 60 s a corner |
| snm | `signoff sim signoff/secalis.toml snm` | 5 corners x 40 samples at 1.08 V | 0.9 s a sample |
| standby | `signoff sim signoff/secalis.toml standby` | fast_hot, nominal | 23 s |
| logic | `make -s logic-bench` | none | 1 s |

The offset, trim, snm and standby benches ran together in one call with five cores. The call took
6235 CPU seconds and 21 minutes of wall time.

## Budgets

The plan gives the macro bench 12 CPU minutes a corner and the offset bench 15 s a sample. Both are
missed. MACRO_BUDGET_NOTE The offset bench takes about 30 s a sample, even after the cells of the
three unselected columns were left out of its bitline load.

## Solver settings

ngspice lowers trtol to 1 whenever XSPICE devices are present. The macro and offset benches set it
back to 7 with `set xtrtol=7`. In the offset bench this halved the run time and gave the same
decisions and figures. A looser reltol (1e-3) was tried and rejected, because it moved a nominal
calibration from code 15 to code 14.

TMAX_NOTE
