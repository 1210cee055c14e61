# Own rule script: figures

The script is `secalis/rules.py`, run as `python3 -m secalis.rules LAYOUT...` or `make rules`.
It prints one line per rule per cell (LU.b, then M1.e to M5.f and TM2.bR) with the worst figure and
the violation count, and exits 1 on a violation and 2 on a layout it cannot read.

## Tests

| command | result |
| --- | --- |
| `python3 -m pytest -q tests/test_rules.py` | 81 passed in 13.3 s |
| `make pytest` | 108 passed in 14.9 s |
| `make rules` (no `build/layout` yet) | exit 2, "no layout file build/layout/column_mux.gds" and the same for sense_amp |

Every factor-of-2 slip in `SLIPS` of `tests/test_rules.py` is caught by the cases. The number of
cases that disagree with each slipped copy:

| slip | cases that disagree |
| --- | --- |
| wide width doubled | 34 |
| wide width halved | 14 |
| no doubling before the opening | 36 |
| space halved | 16 |
| space doubled | 4 |
| run halved | 14 |
| run doubled | 30 |
| tie reach halved | 3 |
| tie reach doubled | 5 |
| disc radius halved | 13 |

## Kit layouts

We ran the script on two of the kit's own layouts to see it on real geometry.

| command | result |
| --- | --- |
| `python3 -m secalis.rules $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` | 84 cells, no violation, LU.b worst 1.290 um in the a21o cells, 5.9 s |
| `python3 -m secalis.rules $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/gds/RM_IHPSG13_1P_64x64_c2_bm_bist.gds` | no violation, LU.b worst 8.920 um, M1.e worst 0.220 um, M2.e 0.250 um, M3.e 0.395 um, 2 min 9 s |

The SRAM macro has Metal1 exactly at the 0.22 um limit beside a wide line, which the script passes.
Most of its time goes to the LU.b bisection over the whole macro, so our two cells should take seconds.

## Drawn column

`make rules` now measures every GDS in `build/layout`: the bitcell, replica cell, precharge and
array, column_mux, write_driver and sense_amp, and the floorplan `secalis.gds` that `make test`
writes before it. On the drawn cells and the floorplan with the first drawing of the amplifier it
reports no violation in any of the 96 rule lines (8 layouts, 12 rules each).

| Layout | LU.b worst | Wide metal |
| --- | --- | --- |
| bitcell, replica_cell, array | 1.470 um | no line wider than a threshold |
| precharge | no N+ outside a well (all PMOS) | no line wider than a threshold |
| column_mux | 2.220 um | no line wider than a threshold |
| write_driver | 2.925 um | no line wider than a threshold |
| sense_amp | 4.700 um | no line wider than a threshold |
| secalis (floorplan) | 4.700 um | the Metal3 pins (0.4 um) and the Metal5 supply straps (2 um) are wide, and no line faces them within 0.48 um |
