# Write margin

In a write, the precharge is released, WEN pulls WD or WDB low through the NMOS write driver, and
the selected column's NMOS write pass gate carries that to its bitline. The bitline on the side
written high floats from VDD, and until the cell flips, the old data discharges it through the
cell's own access device (down to 0.41 V at sf_cold, nominal). The new high node must then rise
through the weak pull-up against that bitline. The write margin measures how much room this leaves.

## Bench

`benches/write_margin.sp` writes a 1 over a 0 in one column slice as the macro does:

- the column's own 16 cells (`design/array.spice`), one of them written and the others holding a
  checkerboard column, with the precharge of the column;
- the extracted column_mux, with column 0 written and the read pass gates off;
- the write driver on WD and WDB, with its own precharge, and its ground at the swept level.

The side written high floats from VDD through the bitline, the pass gate and WD. The side written
low is held at the level through the driver's pull-down stack and the pass gate. The margin is the
highest level at which the cell holds the new data once the wordline has closed, found by bisection
from 0 to VDD/2 in seven writes within one run (4.2 mV). A draw that is not written even with the
level at ground prints no figure, and neither does a run in which any write stopped early, so the
row fails. A 0 written over a 1 gave the same margin within 5 mV at typical, sf_cold and fs_hot
(nominal), so one direction is searched.

Row write_margin takes the mean minus 3 sigma of 40 samples at 1.08 V at each corner, at least
100 mV.

## Control edges

The slice is driven by PRE_N, WEN, WSEL and the wordline from smooth sources behind the on-resistance
of each net's driver. Their edges are one fixed set (`benches/write_edges.spice`), because the
timing chain (timing_control, column_decoder and row_driver, about 190 devices beside the slice's
130) took 2.7 times as long for each Newton iteration. Each edge takes the corner that is worst for
the write, with 16 to 21 ps to spare:
the shortest wordline pulse (sf_cold, 3.82 ns, taken as 3.65 ns), the latest WSEL after the
wordline (slow_cold), the latest WEN (fast_hot), the earliest WEN and WSEL falls, and the longest
wait from the precharge release to the wordline.

`benches/write_timing.sp` runs the timing chain with the slice and the gate loads of the rest of
the macro, and measures the real edges at each corner at 1.08 V. Row write_edges holds the fixed
set to them: each slack is positive where the fixed edge is no kinder to the write than the
macro's.

| Corner | Wordline pulse | WEN before wordline | WSEL after wordline | Least slack |
|---|---|---|---|---|
| typical | 4.23 ns | 114 ps | 131 ps | 42.4 ps |
| slow_cold | 4.35 ns | 155 ps | 165 ps | 17.1 ps |
| fast_hot | 4.28 ns | 80 ps | 106 ps | 16.2 ps |
| sf_cold | 3.82 ns | 121 ps | 122 ps | 54.2 ps |
| fs_hot | 4.82 ns | 100 ps | 140 ps | 37.1 ps |

The same slice searched under the timing chain itself gave 240 to 316 mV nominal, where the fixed
edges give 228 to 304 mV, so the fixed set costs 4 to 17 mV.

| Corner | Timing chain | Fixed edges |
|---|---|---|
| typical | 278.4 mV | 270.0 mV |
| slow_cold | 240.5 mV | 236.3 mV |
| fast_hot | 316.4 mV | 299.5 mV |
| sf_cold | 240.5 mV | 227.8 mV |
| fs_hot | 316.4 mV | 303.8 mV |

## Results

Run wm_all2 (`doc/runs.md`), extracted column_mux, 40 samples a corner at 1.08 V:

| Corner | Mean | Sigma | Mean minus 3 sigma | Least sample |
|---|---|---|---|---|
| typical | 271.2 mV | 11.3 mV | 237.1 mV | 244.7 mV |
| slow_cold | 236.2 mV | 11.3 mV | 202.5 mV | 210.9 mV |
| fast_hot | 300.5 mV | 11.6 mV | 265.8 mV | 270.0 mV |
| sf_cold | 230.0 mV | 12.1 mV | 193.8 mV | 202.5 mV |
| fs_hot | 304.0 mV | 9.9 mV | 274.2 mV | 278.4 mV |

The margin follows temperature more than process: the cold corners sit 35 to 70 mV below the
others. When a write fails, the old data wins the race for the floating bitline, which falls to
ground, so the margin is set by the floating side, as expected. At sf_cold, nominal, with the level
at 225 mV the cell flipped 1.3 ns after the wordline rose and its bitline fell to 0.21 V, and at
235 mV the bitline fell to ground and the cell kept its data. The margin is above 100 mV at every
corner, so the write path is unchanged. A PMOS path holding the high bitline would be the first
change if a later drawing of the column loses this margin.
