# Layout notes

Every block of the column is drawn: the bitcell and the replica cell, the precharge, the array
tiled from them, and the column_mux, write_driver and sense_amp of each output bit. Each has its
own configuration of kind analog (DRC, LVS, extraction and one or more short rows), and every
bench of `signoff/secalis.toml` simulates the extracted netlists in place of the schematics, the
array extracted whole (Magic, capacitance only). A short script places the drawn blocks by
abutment as the macro's floorplan and writes its GDS and LEF abstract.

| Cell | Size (um) | Area, signoff (um2) | Wiring, pex (fF) | Own rows | Run, CPU |
| --- | --- | --- | --- | --- | --- |
| bitcell, replica_cell | 2.6 x 2.9 pitch, 3.52 x 3.47 GDS box | 12.21 | 3.71, 3.49 | read_current and replica_current 60.03 uA (at least 54) | `signoff run signoff/bitcell.toml`, with the contact fault, 28.9 s |
| precharge | 2.6 x 1.3 pitch | 5.95 | 1.29 | bitline_restore 197.1 ps (at most 500) | `signoff run signoff/precharge.toml`, 17.6 s |
| array | 46.4 x 48.67 | 2258 | 916.7; 14.2 to 14.3 on each bitline, 11.44 on each wordline | far_split 290.3 mV (at least 150) | `signoff run signoff/array.toml`, 38.6 s |
| column_mux | 10.4 x 22.64 | 235.5 | 39.3 | dl_equalize 21.4, 34.9, 9.2 ps | `signoff run signoff/column_mux.toml`, 15.2 s |
| write_driver | 10.4 x 10.23 (prBoundary) | 106.4 | 12.76 | write_line_fall 122.1, 169.9, 98.7 ps (at most 400) | `signoff run signoff/write_driver.toml`, 15.9 s |
| sense_amp | 10.4 x 144.15 | 1499.2 | 255.46; INT 35.93, INTB 35.67 | sae_to_dout 1979 ps at slow_cold (at most 2000); int_wiring, intb_wiring and height not met | `signoff run signoff/sense_amp.toml`, with the trim bit 4 fault, about 36 s |

The figures come from the extracted layouts, from `signoff run` on each configuration at commit
cc6ab92 (the other cells did not change since), and for sense_amp from the CI run of commit
0f97a03, on its first drawing, which the macro keeps, with the rounding load at W 0.75u. The compact drawing of the amplifier was made and not kept (section Compact
drawing). CPU times are user plus system seconds from `/usr/bin/time`. The rows of the sense-core
cells run at typical, slow_cold and fast_hot, and those of the bitcell, precharge and array at
typical alone, because the drawn cell must match its schematic, whose corners the macro
configuration covers.

## Sense core cells

column_mux, write_driver and sense_amp are drawn by Magic Tcl scripts at the pitch of four bitcell
columns, 10.4 um (the bitcell is 2.6 um wide). The scripts share a row generator. Devices stand in rows
from the kit's Magic generators, gate contacts below and source and drain contacts above. Gates
drop on Metal2 and contacts rise on Metal1 and Metal2 to Metal3 tracks in the channel between
rows, and a net in more than one channel gets a Metal4 spine. Pairs of nets (DL/DLB, INT/INTB,
LAT/LATB, the trim lines of one bit) get spines mirrored about the slice centre and tracks of
mirrored span. Every port is labelled on its Metal4 spine or Metal3 track in the top cell.

`make layout` runs every script headless with the kit's magicrc and writes the GDS of each drawn
cell into `build/layout/`.
`make layout-png` draws `doc/layout_column_mux.png`, `doc/layout_write_driver.png` and
`doc/layout_sense_amp.png` with `scripts/layout_png.py` in KLayout's batch mode, through
$PYTHON_EXE. `make test` builds the layout first and loops over every configuration, the drawn
blocks' own among them.

## Files

| File | Contents |
| --- | --- |
| `layout/rows.tcl` | row placement, track packing, spines, wells, taps and port labels |
| `layout/column_mux.tcl` | column mux slice, sizes at the top |
| `layout/sense_amp.tcl` | sense amplifier, sizes at the top |
| `layout/write_driver.tcl` | write driver, sizes at the top |
| `signoff/column_mux.toml`, `signoff/sense_amp.toml`, `signoff/write_driver.toml` | kind analog, kit ihp-sg13g2, one row each |
| `benches/column_mux.sp` | DL/DLB equalization after PRE_N falls, from a full-swing split |
| `benches/sense_amp.sp` | SAE to DOUT at a 60 mV split, trim at mid code |
| `benches/write_driver.sp` | WD, then WDB, falling into a column's write pass gate and bitline |
| `scripts/floorplan.py` | macro floorplan, GDS and LEF abstract |
| `secalis/lef.py`, `tests/test_lef.py` | LEF reader and check, with its small case in `tests/cases/floorplan` |
| `tests/cases/faults/trim_bit4_opposite_node.patch` | planted fault, caught by lvs |
| `tests/cases/faults/trim_bit3_half_weight.patch` | planted fault in the schematic and the layout, caught by trim_dnl_typical |
| `scripts/layout_png.py` | layout plots |

The wire capacitors that stood in for routing are gone from `design/column_mux.sch` and
`design/sense_amp.sch`, and both cells have their `layout` key in `signoff/secalis.toml`, so every
bench of that configuration now simulates their extracted netlists.

## Layout

- **column_mux**: one row of precharge and equalizer, two rows of read pass gates and two rows of
  write pass gates, two columns a row. The bitline devices stand left of the centre and the
  bitline-bar devices mirror them.
- **sense_amp**, bottom to top: trim inverters (three PMOS and three NMOS rows), the trim bank in
  eight rows, the input pair, the NMOS cross pair, the reset devices, the PMOS cross pair, then the
  latch input inverters, the SR latch and the DOUT driver.
- The input pair is a cross quad over two rows (DL, DLB in the lower row and DLB, DL in the upper),
  on one diffusion a row between shorted dummies. The tail is split into four quarters at the row
  ends.
- The cross pairs are interdigitated ABAB, two fingers a side, with dummies at the row ends.
- Bit k of the trim has 2^k units a side in two-unit devices. A bank row holds A(j) B(k) A(k) B(j)
  between shorted dummies, A on INT and B on INTB, so each row mirrors onto itself with the halves
  swapped and both sides load the same rows.
- Dummy gates are tied to their drains on Metal1, so no supply track runs beside INT and INTB. The
  supply spines run at the cell edges and SAE on the centre line.

The schematic drawn is the reworked amplifier (CAL input, rounding load on INTB and its held-off
twin on INT, input pair 4.8u/0.5u, NMOS cross pair 5u/0.25u, trim unit 0.6u/0.2u) without its wire loads. The rounding load sits
in a row of its own between the trim bank and the input pair, and the CAL inverter in the bit 4
inverter rows.

## Results

Every figure names its run. The analog configurations simulate the extracted netlists (Magic,
capacitance only). CPU times are user plus system seconds from `/usr/bin/time`, each run pinned
to one core.

| Run | Result | CPU time |
| --- | --- | --- |
| `signoff run signoff/column_mux.toml` | SIGNOFF PASS: DRC no violation, LVS 19 devices and 23 ports match, pex 39.3 fF of wiring, dl_equalize met | 15.6 s (15.8 s wall) |
| `signoff run signoff/sense_amp.toml` | SIGNOFF PASS: DRC no violation, LVS 113 devices and 13 ports match, pex 240.1 fF of wiring, sae_to_dout met, fault caught by lvs | 27.8 s (28.1 s wall) |
| `make rules` | no violation; LU.b worst 2.22 um (column_mux) and 4.35 um (sense_amp); no metal wider than the wide-metal thresholds | seconds |

| Cell | Size | Wiring capacitance (pex) |
| --- | --- | --- |
| column_mux | 10.4 x 22.6 um, 235.5 um2 | 39.3 fF |
| sense_amp | 10.4 x 127.3 um, 1324.1 um2 | 240.1 fF |

Total capacitance of the paired nets in the extracted netlists, to ground and to every other net:

| Net | fF | Net | fF |
| --- | --- | --- | --- |
| INT | 30.57 | INTB | 32.15 |
| LAT | 11.74 | LATB | 12.08 |
| DL (amplifier) | 3.12 | DLB (amplifier) | 3.07 |
| DL (mux) | 6.13 | DLB (mux) | 5.91 |
| WD | 4.26 | WDB | 4.27 |
| BL0 | 2.96 | BLB0 | 2.96 |

INTB carries 1.6 fF more than INT. Of that, 1.1 fF is coupling to TAIL in the input pair rows, and
the rest is spread over VSS and the trim lines. The CALB spine runs on the centre line, so both
sides see it equally (4.45 and 4.32 fF).

| Row | Limit | typical | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| dl_equalize (column_mux, extracted) | at most 500 ps | 21.4 ps | 34.9 ps | 9.2 ps |
| sae_to_dout (sense_amp, extracted) | at most 2000 ps | 1106 ps | 1845 ps | 799 ps |

The planted fault puts the gate of one bit 4 unit of the INT side on INTB. lvs reports 37 NMOS
classes in the layout against 36 in the schematic, and INT, INTB and the trim nets unmatched.

### Macro configuration on the extracted core

These runs simulated the earlier drawing of the amplifier before its rework (input pair 3u/0.4u, trim unit 0.15u,
no CAL), with the macro bench as of 3cad698. They show what the drawn wiring does to that design;
the reworked amplifier's extracted figures are in the design review (E2) and the README.

| Run | Result | CPU time |
| --- | --- | --- |
| `signoff sim signoff/secalis.toml trim` (5 corners) | trim_step 0.81 mV typical, 0.42 mV slow_cold, 1.27 mV fast_hot, 0.48 mV sf_cold, 0.79 mV fs_hot (row: 2.0 to 3.0 mV); trim_dnl 0.15, 1.15, 0.04, 0.08, 0.18 steps (row: at most 0.25) | 519 s (5 min 8 s wall, two cores) |
| `signoff sim signoff/secalis.toml offset --corner typical` (40 samples) | offset before trim 10.1 mV sigma, mean +3.0 mV (8.12 mV sigma on the schematic); residual_abs_mv 0.075 to 20.5 mV, 3 of 40 samples over the 5 mV row; trim codes 0 to 31 | 806 s (13 min 33 s wall, one core) |
| `signoff sim signoff/secalis.toml macro --corner typical` | 128 of 128 bits, access_ns 1.40 ns (row: at most 4.0), supply 63.9 uA, calibration 7 cycles with no SAE missed, trim codes 15; split_mv 24.2 mV on DL/DLB (row bitline_split: at least 60 mV), split_max_mv 92.0 mV, bl_split_mv 103.5 mV on the bitlines | 2537 s (42 min 53 s wall) |
| `signoff sim signoff/secalis.toml macro --corner slow_cold` | stopped at 7.84 ns on a time step too small | 45 s |
| the same at slow_cold, with each cell started 50 mV off its metastable point (`.ic` with `uic`, since withdrawn), from a scratch copy of the worktree | 128 of 128 bits, access_ns 2.33 ns (row: at most 4.0), supply 56.3 uA, calibration 7 cycles with no SAE missed, trim codes 14; split_mv 60.5 mV (row: at least 60), split_max_mv 94.7 mV, bl_split_mv 124.3 mV | 2676 s (44 min 50 s wall) |

On the schematic the trim step was 2.35 mV at typical. In that drawing INT and INTB carried 28 fF of wiring each
against the 4 fF that the schematic estimated, so each trim unit moves the balance about a third as
much, and the 31 codes (about 25 mV at typical) no longer span the offset. The pending list now
holds trim_step, trim_dnl and residual_offset with these figures.

## Balancing INT and INTB

The drawn sense amplifier now loads INT and INTB, and LAT and LATB, alike. Its row generator gained
two options, and the trim unit is longer.

- **Guarded pairs.** `rows::pair INT INTB guard` (and LAT LATB) keeps an empty track below and
  above a pair whose halves take tracks t and t+2, so the only net beside either half is the one
  packed between them, which both halves see. Which half goes lower alternates on the pair's own
  count of bands, so each half's risers cross the middle net equally often. Other pairs pack as
  before, and column_mux comes out unchanged (DL 6.13 fF, DLB 5.91 fF).
- **Twin spine.** `rows::twin TAIL` gives TAIL a second Metal4 spine mirrored about the centre.
  The centre slot belongs to SAE and CALB, so a single TAIL spine had to sit beside one of the INT
  and INTB spines.
- **Trim unit L 0.2u** (was 0.13u), in `design/sense_amp.sch` (M100 to M163) and in the unit size at
  the top of `layout/sense_amp.tcl`. The bank rows still fit the slice.

No balancing device or dummy wire was needed, so the schematic changed only in the unit length.
The cell grew from 127.3 to 142.5 um in height (1324.1 to 1482 um2), because the guarded bands
hold two more tracks each.

The NMOS cross pair was then widened from 2u to 5u a side (L 0.25u), because it set most of the
offset before trim (`doc/sense_amp.md`). Its rows keep their interdigitated order and dummies, and
the cell was 10.4 x 144.0 um, 1497.6 um2. The rounding load's row then grew by 0.15 um with the
rounding device at W 0.75u, and the cell is now 10.4 x 144.15 um, 1499.2 um2 (`signoff run
signoff/sense_amp.toml`, DRC and LVS clean).

### Extracted capacitance

Totals to ground and to every other net, from the extracted netlist of `signoff run
signoff/sense_amp.toml` (Magic, capacitance only). DL and DLB of the mux come from `signoff run
signoff/column_mux.toml`.

| Net | first drawing | balanced, unit L 0.13u | balanced, unit L 0.2u |
| --- | --- | --- | --- |
| INT | 30.57 | 34.13 | 34.96 |
| INTB | 32.15 | 33.87 | 34.70 |
| LAT | 11.74 | 12.91 | 12.91 |
| LATB | 12.08 | 12.58 | 12.58 |
| DL (amplifier) | 3.12 | 3.18 | 3.19 |
| DLB (amplifier) | 3.07 | 3.07 | 3.08 |
| DL (mux) | 6.13 | 6.13 | 6.13 |
| DLB (mux) | 5.91 | 5.91 | 5.91 |
| INT to TAIL | 0.48 | 1.32 | 1.32 |
| INTB to TAIL | 1.58 | 1.50 | 1.50 |

All figures are in fF. The device terminals were checked as well, and the diffusion areas,
perimeters and gate areas on INT and INTB (and on LAT and LATB) are equal. What is left is 0.26 fF
more on INT and 0.33 fF more on LAT. LATB couples 0.96 fF to DRIVE, because the DOUT driver sits on
the LATB side of the latch input rows, and LAT has 0.67 fF more to VSS. SAE couples 2.5 fF to each
of INT and INTB, equal within 0.02 fF.

### Trim bench on the extracted amplifier

`signoff sim signoff/secalis.toml trim --corner ...`, offsets in mV at the forced codes, from
scratch copies of the worktree at each commit.

| Corner | Layout | Code 0 | Code 15 | Code 16 | Code 31 | Step (mV) | DNL |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | first drawing | -45.5 | -19.6 | -17.8 | +8.1 | 1.73 | |
| slow_cold | first drawing | -31.56 | -16.0 | -16.0 | -2.0 | 0.95 | 1.0 |
| typical | balanced, L 0.13u | -23.4 | +1.56 | +3.31 | +28.2 | 1.66 | 0.05 |
| slow_cold | balanced, L 0.13u | -8.0 | -0.06 | +1.94 | +15.5 | 0.76 | 4.28 |
| fast_hot | balanced, L 0.13u | -36.3 | +1.94 | +4.31 | +42.7 | 2.55 | 0.08 |
| sf_cold | balanced, L 0.13u | -13.6 | +1.13 | +2.13 | +16.9 | 0.98 | 0.21 |
| fs_hot | balanced, L 0.13u | -22.5 | +1.75 | +3.50 | +27.8 | 1.62 | 0.08 |
| typical | balanced, L 0.2u | -58.4 | +0.25 | +4.19 | +62.8 | 3.91 | 0.02 |
| slow_cold | balanced, L 0.2u | -31.6 | -0.06 | +1.94 | +31.9 | 2.05 | 4.16 |
| fast_hot | balanced, L 0.2u | stopped | | | | | |
| sf_cold | balanced, L 0.2u | -35.9 | +0.19 | +2.69 | +38.9 | 2.41 | 0.04 |
| fs_hot | balanced, L 0.2u | -57.1 | -0.06 | +4.31 | +61.7 | 3.83 | 0.14 |

With the balanced layout, codes 15 and 16 straddle zero at slow_cold, and at the other corners
code 15 lies within one step above zero. Code 15 now reads +1.1 to +1.9 mV at L 0.13u and -0.06
to +0.25 mV at L 0.2u, where the first drawing read -19.6 mV at typical. The fast_hot run at L 0.2u stopped at
56.3 ns on a time step too small, where the same corner ran through at L 0.13u.

### Trim range with the longer unit

`signoff sim signoff/secalis.toml trim_range --corner ...` at L 0.2u, residual after calibration
in mV with the code found. On the first drawing, trim_range failed at every corner for +30 mV.

| Corner | +30 mV injected | -30 mV injected |
| --- | --- | --- |
| typical | 0.09 (code 22) | 1.47 (code 8) |
| slow_cold | 0.03 (code 28) | 1.97 (code 0) |
| fast_hot | 1.03 (code 20) | 0.03 (code 10) |
| sf_cold | 1.09 (code 27) | 0.22 (code 3) |
| fs_hot | 0.28 (code 22) | 2.16 (code 7) |

The row (at most 5 mV) is met at every corner. At slow_cold the -30 mV case ends at code 0, so the
range there has no margin left. The step is now inside the trim_step row (2.0 to 3.0 mV) at
slow_cold and sf_cold, above it at typical (3.91 mV) and fs_hot (3.83 mV), and not measured at
fast_hot. The L 0.13u unit missed the row at four corners out of five.

### Runs

CPU times are user plus system seconds from `/usr/bin/time`, with at most three ngspice runs at a
time.

| Run | Result | CPU time |
| --- | --- | --- |
| `signoff run signoff/sense_amp.toml`, L 0.2u | SIGNOFF PASS, DRC clean, LVS match, pex 253.0 fF of wiring, sae_to_dout 1970 ps at slow_cold (877.7 ps at fast_hot), fault caught by lvs | 33.7 s (13.9 s wall) |
| the same at L 0.13u | SIGNOFF PASS, sae_to_dout 1909 ps at slow_cold | not timed |
| `signoff run signoff/column_mux.toml` | SIGNOFF PASS | 17 s |
| `make rules` | no violation | seconds |
| trim, typical and slow_cold, L 0.13u | table above | 242.8 s (134 s wall, two cores) |
| trim, fast_hot, sf_cold and fs_hot, L 0.13u | table above | 399.5 s (259 s wall, two cores) |
| trim, slow_cold, first drawing | table above | 116.3 s |
| trim, five corners, L 0.2u | table above | 712.6 s (374 s wall, two cores) |
| trim_range, slow_cold, L 0.2u | met | 40.7 s |
| trim_range, the other four corners, L 0.2u | met | 184.1 s (185 s wall, one core) |
| slow_cold trim deck cut to 13 cycles, with the internal nodes saved | see below | 20.7 s |

## Write driver

The write driver (`design/write_driver.sch`, one for each output bit) is drawn in two rows at the
slice pitch. The NMOS row holds the two pull-down stacks, the WDB stack left of the centre and the
WD stack mirrored on the right, with the data inverter's NMOS between them. Above it, the PMOS row
holds the write line precharge devices, mirrored the same way, around the inverter's PMOS. WD and
WDB run as a mirrored pair. The two devices of a stack stand on separate diffusions, joined by a
Metal3 track, because at L 0.13u two gates on one diffusion put their gate contacts 0.08 um apart,
under the Metal1 space (M1.b). The drawn cell lost its wire loads C1 and C2 from the schematic.

The script writes the row generator's frame as the cell's prBoundary (Magic's FIXED_BBOX). The
frame keeps 0.255 um below the geometry and 0.655 um above it, so the cells above and below can
abut on it without a spacing error. The geometry alone is 9.32 um tall.

| Cell | Size | Wiring capacitance (pex) | WD | WDB |
| --- | --- | --- | --- | --- |
| write_driver | 10.4 x 10.23 um, 106.4 um2 | 12.76 fF | 2.13 fF | 2.08 fF |

WD and WDB are totals to ground and to every other net in the extracted netlist. WD carries
0.22 fF more coupling to din_b, which drives its stack, and WDB 0.16 fF more to DIN.

Row write_line_fall times WEN rising at 50% of VDD to WD at 10% of VDD, and then, after a
precharge and with DIN set, the same for WDB, and takes the later of the two. Each line drives
the selected column's write pass gate (kit NMOS 1u/0.13u, WSEL high) into a 12 fF bitline (the
model's C_BL is 11.4 to 11.7 fF), the drains of the three unselected pass gates and 4.3 fF for
the write line's wiring in the extracted column_mux. The limit, 400 ps, is about a tenth of the
shortest write wordline pulse (3.82 ns at sf_cold), so most of the pulse is left for the cell.

| Row | Limit | typical | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| write_line_fall (write_driver, extracted) | at most 400 ps | 122.1 ps | 169.9 ps | 98.7 ps |

| Run | Result | CPU time |
| --- | --- | --- |
| `signoff run signoff/write_driver.toml` | SIGNOFF PASS: DRC no violation, LVS 8 devices and 7 ports match, pex 12.76 fF of wiring, write_line_fall met | 15.6 s (6.8 s wall) |
| `make rules` | no violation; LU.b worst 2.93 um on write_driver | seconds |

The write driver has its `layout` key in `signoff/secalis.toml`, so the macro's benches simulate
its extracted netlist.

## Macro floorplan

`make floorplan` runs `scripts/floorplan.py`, which places the drawn blocks by abutment and writes
`build/layout/secalis.gds` and the LEF abstract `build/layout/secalis.lef`; `make test` runs it
before the rule script. `make floorplan-png` also draws `doc/floorplan.png`.
It reads every block's size from its GDS in `build/layout`, from the prBoundary of its top cell
where it has one and from its geometry otherwise, and stops while `array.gds` is missing.

- The array with its replica column and precharge row stands at the top. Below each group of four
  columns stand its column_mux, write_driver and sense_amp, in that order. The groups follow the
  array's BL and BLB labels, so they sit under their columns on either side of the replica column.
- The row drivers stand left of the array at its height. Below them, the decoders (the two
  predecoders and the column decoder) and the input latches fill a strip of the same width.
- The trim controller stands right of the column slices, level with their bottom, at the die
  area of its flow run (124.8 x 120.96 um, `flow/config.mk`), with the timing control on top of it.
- A 3 um ring holds the pins. The signal pins are on Metal3 on the bottom edge: CLK, WE and ADDR
  under the left strip, DIN and DOUT of bit b under group b, RST_N and CAL_DONE under the
  controller. VDD and VSS are Metal5 straps along the left and right edges.
- Each block not yet drawn is a marked area, an outline with its name on the TEXT layer (63/0).
  Its area is its device count times the density of the drawn slices (area over devices of
  column_mux, write_driver and sense_amp). The macro outline is on prBoundary (189/4).

The LEF abstract has `MACRO secalis`, `CLASS BLOCK`, the outline as `SIZE`, a pin for every port
of `design/secalis.spice` and one obstruction over the inside on Metal1 to TopMetal1. The script
checks its own output with `secalis/lef.py` (every port has a pin, every pin lies on an edge,
SIZE equals the GDS outline) and fails on any finding. `tests/test_lef.py` holds that check to a
small case and to broken copies of it.

### Area

`make floorplan` at commit ad6362f (drawn layouts) with the drawn array and the first drawing of the sense amplifier, which the
macro keeps:

| Block | Count | Width (um) | Height (um) | Area (um2) | Total (um2) | Source |
| --- | --- | --- | --- | --- | --- | --- |
| array with replica column | 1 | 46.40 | 48.67 | 2258 | 2258 | drawn, extent |
| column_mux | 4 | 10.40 | 22.64 | 235 | 942 | drawn, extent |
| write_driver | 4 | 10.40 | 10.23 | 106 | 426 | drawn, prBoundary |
| sense_amp | 4 | 10.40 | 144.15 | 1499 | 5997 | drawn, extent |
| row drivers | 1 | 43.23 | 48.67 | 2104 | 2104 | estimate, 160 devices (16 row_driver) |
| decoders | 1 | 43.23 | 35.90 | 1552 | 1552 | estimate, 118 devices (2 predecoder, 1 column_decoder) |
| input latches | 1 | 43.23 | 60.23 | 2604 | 2604 | estimate, 198 devices (11 input_latch) |
| timing control | 1 | 124.80 | 10.12 | 1262 | 1262 | estimate, 96 devices (1 timing_control) |
| trim controller | 1 | 124.80 | 120.96 | 15096 | 15096 | flow die area, `flow/config.mk` |
| macro | 1 | 220.43 | 231.69 | 51071 | 51071 | |

The array takes 4.4% of the macro, the trim controller's die 30% and the four sense amplifiers
12%. The column stack sets the height. The density used for the estimates is 13.15 um2 a device,
the drawn slices' area over their devices. With the compact amplifier (76.4 um) the same script
gave 203.9 x 164.0 um (33,435 um2), with the array at 6.8%.

### Seams between abutted blocks

The column_mux and sense_amp were drawn to stand alone, and their geometry reaches the edge of
their GDS extent. We ran the kit's KLayout deck by hand on the floorplan, outside CI (front end
deep and back end flat, as signoff runs them, one thread, about 9 s of CPU each). With the drawn
array and the first drawing of the amplifier it finds 105 errors, all between neighbouring sense
amplifiers. The compact amplifier left 36.

| Seam | Violations |
| --- | --- |
| sense_amp beside sense_amp | 105: Act.b, M2.b, M3.b, V1.b and V2.b, 21 each, at the row-end taps and the edge supply spines |
| array over column_mux, column_mux over write_driver, write_driver over sense_amp | none |
| column_mux beside column_mux, write_driver beside write_driver | none |

Before the write driver had its prBoundary, the floorplan abutted it on its geometry, and the
same deck found 32 errors under it (M2.b, M3.b and V2.b) and 41 above it (the same rules, and
NW.b1 once between the two NWell rows, which are not joined in the unrouted floorplan). The
sense_amp needs clearance at its left and right edges, or a frame of its own, and the errors
stand in `signoff/pending` (floorplan_seams).

## Bitcell, precharge and array

The bitcell is drawn by `layout/bitcell.tcl` in raw layers, in the tall form at the 2.6 um column
pitch. The pull-down sources sit at the left and right edges and the storage nodes inside, so each
inverter's gate reaches the opposite node on a poly branch of its own, the lower branch for QB and
the upper one for Q, and the branches never cross. The access devices hang below the storage nodes
on 0.2 um diffusion and take one poly wordline with a contact to the Metal1 wordline in the middle
of every cell. The pull-ups stand in the well at the top, with 0.15 um at the gate and 0.07 um of
narrow diffusion on either side before the contacts.

Rows mirror about their edges. The substrate tap strip and VSS rail lie on the bottom edge, and the
well tap strip and VDD rail on the top edge, each shared by two rows. Metal2 carries BL and BLB,
the VSS lines on the side edges, which neighbouring columns share, and a VDD line between BL and
BLB that joins the VDD rails down the column. Each bitline therefore has a supply line on both
sides. The same script writes the replica cell, whose QB wire is tied to the VDD rail.

`layout/precharge.tcl` draws the three PMOS devices on one strip (VDD, BL, BLB, VDD) under a PRE_N
gate bar that is strapped to a Metal1 PRE_N wire. Its top edge takes the well tap and VDD rail of
a mirrored bitcell row.

`layout/array.tcl` reads the three GDS files and places the precharge row at the foot, then 16
rows of 16 bitcells with row 0 mirrored onto the precharge's well tap, and the replica column
0.6 um to the right of column 15. The gap cuts the wordline and PRE_N wires from RWL and RPRE_N,
and the tap strips and rails are painted across it. The first three replica cells have their
wordlines on a Metal2 RWL line beyond the column. The other replica wordlines drop on the VSS line
at the column's right edge. The well tap strips run 0.5 um past both ends of the rows in a wider
well, because the P+ implants of two mirrored rows otherwise close around a strip's end in a
0.15 um sliver (pSD.a). Instances carry the schematic's names (`xcell_R_C`, `xreplica_R`,
`xprecharge_C`), and Q and QB are labelled in the bitcell, so a bench reaches
`v(xarray.xcell_0_15_q)` on the flat extracted array, where a cell instance of a bench reaches
`v(xcell_0_15.q)`.

| Cell | Pitch (um) | Pitch area (um2) | GDS box (um) | Wiring (pex) |
| --- | --- | --- | --- | --- |
| bitcell | 2.6 x 2.9 | 7.54 | 3.52 x 3.47 | 3.71 fF |
| replica_cell | 2.6 x 2.9 | 7.54 | 3.52 x 3.47 | 3.49 fF |
| precharge | 2.6 x 1.3 | 3.38 | 3.52 x 1.69 | 1.29 fF |
| array | 44.8 x 47.7 | 2137 | 46.4 x 48.67 | 916.7 fF |

The GDS boxes are larger than the pitch because the wells, tap strips and rails overhang the
edges that neighbours share.

### Array ports

| Port | Layer | Place |
| --- | --- | --- |
| WL0 to WL15 | Metal1 | across each row, labelled at the left end |
| RWL | Metal2 | line right of the replica column, over replica rows 0 to 2 |
| PRE_N, RPRE_N | Metal1 | across the precharge row, cut at the replica gap |
| BL0 to BL15, BLB0 to BLB15, RBL | Metal2 | down each column, labelled at the foot |
| VDD | Metal2 and Metal1 | line in every column, rails on the well tap edges |
| VSS | Metal2 and Metal1 | lines on the column edges, rails on the substrate tap edges |

The port order is that of `design/array.spice`. RBLB is an inner net.

### Extracted capacitance

Totals to ground and to every other net, in fF, from the extracted netlist of `signoff run
signoff/array.toml` (Magic, capacitance only, no junctions).

| Net | fF | Coupling | fF |
| --- | --- | --- | --- |
| BL0, BLB0 | 14.19, 14.27 | BL15 to BLB14 (next column) | 0.28 |
| BL15, BLB15 | 14.30, 14.19 | BL15 to BLB15 (own column) | 0.17 |
| RBL, RBLB | 14.22, 14.21 | BL15 to BL14 | 0.00 |
| WL0 to WL15 | 11.44 each | BL15 to VSS, to VDD | 8.16, 3.79 |
| RWL | 4.08 | WL0 to WL1 | 0.21 |
| PRE_N | 11.82 | BLB15 to RBL | 0.15 |

Before the VDD line went in, BL15 and BLB15 coupled by 1.59 fF and each bitline carried 12.6 fF.
The line adds about 1.6 fF to each bitline and cuts the pair's own coupling to 0.17 fF, and the
array row (far_split) moved from 293.3 to 290.3 mV. The bitline now carries 14.3 fF
of wiring, where the schematic's wire loads put 4 fF (0.25 fF a cell).

### Results

Every figure comes from the extracted layout at typical. CPU times are user plus system seconds
from `/usr/bin/time` of the whole `signoff run`.

| Run | Result | CPU time |
| --- | --- | --- |
| `signoff run signoff/bitcell.toml` | SIGNOFF PASS: DRC clean, LVS match (bitcell and replica_cell), read_current 60.03 uA, replica_current 60.03 uA (both at least 54), fault caught by lvs | 16.3 s (7.8 s wall) |
| `signoff run signoff/precharge.toml` | SIGNOFF PASS: DRC clean, LVS match, bitline_restore 197.1 ps (at most 500) | 12.2 s (5.3 s wall) |
| `signoff run signoff/array.toml` | SIGNOFF PASS: DRC clean, LVS match (1683 devices), far_split 290.3 mV (at least 150) | 34.0 s (15.6 s wall) |
| `make rules` | LU.b worst 1.47 um on bitcell, replica_cell and array; no metal wider than the wide-metal thresholds | seconds |
| `make layout` from an empty build/layout | all six drawn cells | 4.3 s |

On the schematics, at typical, the cell read 60.03 uA as well. The precharge restored BL in
197.5 ps at typical and 286.9 ps at slow_cold (286.4 ps extracted), both outside CI.

The planted fault leaves out the bitline contact of the BLB access device. lvs then finds one
more net in the layout, and BLB lacks one source or drain.

### Neighbour coupling

The array row reads column 15 with Q high in every cell of row 0, so BLB14 falls beside BL15 across
the shared VSS line. A copy of the deck with column 14's Q low, where BL14 falls and BLB14 stays
high, read 294.8 mV (12.8 CPU s, outside CI). A falling neighbour therefore costs 4.5 mV of split
at 100 ps, where 20 to 42 mV were feared for unshielded lines 0.3 um apart (design review, H1). The schematic
array, with no wire loads left, reads 1213 mV at the same time, so it is no reference for the
drawn one.

### Array in the macro

The array has its `layout` key in `signoff/secalis.toml` and the benches that read or write it
(macro, standby) simulate its extracted netlist, so the bench reads a cell whose neighbour's
bitline falls beside its high line. The other benches build their small columns from the
extracted bitcell and precharge. The array has no LEF of its own. The floorplan places the column
slices under its columns, but no wire joins the precharge row's bitlines to the column mux yet.

## Compact drawing

This drawing was made and not kept. The macro keeps the first drawing (10.4 x 144.0 um). With the
compact drawing in place, the whole CI run of commit 3006bfb (`.ci/run` in a clean clone, HOME
empty) failed on three counts. trim_dnl read 0.359 step at slow_cold (at most 0.25), because bit 2
came out 0.64 step short once the trim bench's columns held the drawn bitcell and precharge (the
runs below, on schematic columns, read 0.094). model_dl_agreement read 11.9% at fast_hot (at most
10), with the model's constants not refitted to the widened pairs. And the whole CI took 12,817
CPU s (213.6 minutes, 37:13 wall), over the 200-minute budget, with the macro's parts at 678 to
927 s. The script and schematic of this drawing are in the history at commit 96723ac.


The amplifier was redrawn to stand in the macro's floorplan. It is now 10.4 x 76.4 um (794.98 um2,
signoff's figure), from 10.4 x 144.0 um, and INT and INTB carry 16.97 and 17.66 fF of wiring, from
35.0 and 34.7 fF. The wider input and cross pair fingers of the offset fix (`doc/sense_amp.md`)
took 2.4 um of the height and 0.8 fF a side over the 74.0 um state. Neither target of the drawn macro is met yet: at most 60 um of height and at most
10 fF on INT and INTB, equal on both sides. The sections below give where the height and the
capacitance still go.

### Row generator

`layout/rows.tcl` gained these options. Each is off unless a cell script asks for it, and
column_mux comes out the same (its GDS equals the one before by KLayout's layout comparison, and
`signoff run signoff/column_mux.toml` passes as before).

| Option | Effect |
| --- | --- |
| `flip` on a row | gate contacts on top and contacts dropping to a via row below, so that two rows share one channel for their contacts, and two rows meet gate to gate without a channel |
| `over` on a row | the row's gate tracks run on Metal3 over the row itself, stepping in from the gate contacts |
| `inner`, `outer` on a device | tied gates reached by one via at the finger nearest the centre or the edge, in place of the generator's via strip along all fingers |
| `rows::spine_over NET` | the net's spine stands over the place most of its gate vias share, its partner's on the mirror, and such gates reach the spine by a via stack without a track |
| `rows::edges NETS` | a supply with spines at both cell edges takes a left and a right track in each band, and one track in its lowest band joins the two spines |
| `rows::keep_centred` | no row moves sideways to clear the row that shares its channel |
| `track_pitch`, `spine_pitch`, `via_gap`, `clear`, `pad_clear` | per-cell spacings; sense_amp takes 0.42, 0.5, 0.45, 0.3 and 0.4 um |

In a shared channel a net rising from the lower row must take a lower track than a net dropping
from the upper row near the same x, one track lower from 0.365 um apart and two tracks lower when
closer, so that the Metal2 ends keep their space. A supply gets a track of its own for the flipped
row where one track would cross other nets or where the two rows' vias would stand too close. A
channel whose rows still cross each other's nets goes back to two bands. Guarded pairs (INT and
INTB, LAT and LATB) keep the tracks below, between and above their halves empty.

### Matching

The input pair, the cross pairs and the mirrored pairs keep the rules of the first drawing. The
input pair now has four fingers a side of 1.6 um (W 6.4 um), in the same cross quad over two rows.
The NMOS cross pair has two-finger devices of 1.875 um (W 7.5 um a side).

The trim bank changed. Every row still holds both sides with dummies at its ends and mirrors onto
itself with the halves swapped, but the four-unit devices of bits 4 and 3 stand A then B in every
row, where the first drawing interleaved A(j) B(k) A(k) B(j) within a row. The outer gate of every
four-unit A device lies under the INT spine and reaches it by a via stack, INTB mirrors it, and
the two spines stand 4.65 um apart. An ABAB order would need an INT track across each bank row,
which we estimate at 0.3 fF a row on INT and on INTB. The step and DNL in `doc/sense_amp.md` come
from this bank.

### Extracted capacitance

Totals to ground and to every other net, in fF, from the extracted netlist of `signoff run
signoff/sense_amp.toml` (Magic, capacitance only).

| Net | first drawing (144.0 um) | compact (74.0 um) | compact, widened pairs (76.4 um) | merged trim fingers (72.5 um) |
| --- | --- | --- | --- | --- |
| INT | 34.96 | 16.14 | 16.97 | 13.08 |
| INTB | 34.70 | 16.82 | 17.66 | 13.82 |
| LAT | 12.91 | 13.45 | 14.15 | 13.95 |
| LATB | 12.58 | 14.19 | 14.89 | 14.86 |
| DL (amplifier) | 3.19 | 5.28 | 5.50 | 5.64 |
| DLB (amplifier) | 3.08 | 5.51 | 5.74 | 5.85 |
| all wiring | 253.0 | 212.8 | 217.7 | 206.2 |

Of INT's 16.14 fF, 4.5 fF is to VSS, 4.4 fF to the trim lines and 1.8 fF to LAT. The trim units
alone account for about 5 fF a side: an extracted test device of 0.3u/0.2u costs about 0.16 fF a
finger in the generator's poly and gate contact without its via strip (0.21 fF with it), and each
side has 32 fingers. On an earlier state of this drawing (unit 0.3u), a cut of the layout to the
inverters and trim bank gave 8.2 fF on INT, and a cut to the rows from the input pair up gave
7.8 fF, so each half must lose about a third to reach 10 fF. INTB carries 0.68 fF more than INT,
mostly to LATB (2.15 against 1.78 fF to LAT) in the channel that the NMOS cross pair and the reset
devices share.

### Height

The 21 rows take 27.7 um and the channels between them the other 46.3 um. The channels with most
tracks are the input pair's (12, split into two bands because the rows' INT and INTB cross), the
one the NMOS cross pair shares with the reset devices (12, split the same way), and the two of the
latch logic (8 and 9). INT and INTB take five tracks in each band they enter, with the empty guard tracks
below, between and above them. Mirroring the trim inverters, TRIMBk left and TRIMDk right, cut the
channel of the bit 0 to 2 inverters from 11 tracks to 6 and the cell from 76.5 to 74.0 um. The wider pair fingers of the offset fix then added 2.4 um (0.4 um in each of the two input pair rows and 0.625 um in the NMOS cross pair row, and 0.13 um in each of the eight trim bank rows for the larger unit).

### Merged trim fingers (not kept)

The units of one bit share all four terminals, and LVS merges parallel devices of one length, so
a bit can be drawn as fewer and wider fingers. On a scratch copy of the committed drawing, bit 4
was drawn as four fingers of four units (1.92 um) a side in one row, bit 3 as two such fingers
beside bit 1 as one finger of two units, and bit 2 as two fingers of two units beside bit 0 and
the rounding load, with dummies as wide as their neighbours. The bank went from eight rows to
three, and `signoff run signoff/sense_amp.toml --only lvs,drc,pex` passed (DRC no violation, LVS
match). The cell came to 10.4 x 72.5 um and INT and INTB to 13.08 and 13.82 fF, with 2.73 fF
between INT and INTB, the largest single part of either.

The trim bench at slow_cold (runs trim_slow_cold_m3_u044 and trim_slow_cold_m3_u048, 140.4 and
139.3 CPU s) gave a step of 2.31 and 2.42 mV with units of 0.44u and 0.48u and a DNL of 0.083 and
0.084 step, so about 0.35u would give 2.05 mV. The whole span moved, though: codes 0 and 31 read
-43.5 and +31.6 mV at 0.48u, centred on -6.0 mV, where the committed bank reads -34.6 and
+29.5 mV, centred on -2.6 mV. At the unit that keeps the step near 2.0 mV the span would reach
only about +24 mV, and one of trim_range's +/-30 mV cases would run out of codes at slow_cold. The drawn offset of the
merged bank was not traced, and the bank was not kept.

A smaller step merged bits 4 and 3 alone, as four fingers of two units (0.88 um at a unit of
0.44u) a side in one row for bit 3 and two rows for bit 4, and left bits 2 to 0 as drawn. The
bank went from eight rows to five, and `signoff run signoff/sense_amp.toml` passed DRC, LVS and
sae_to_dout (1075, 1831 and 774 ps at typical, slow_cold and fast_hot) at 10.4 x 72.8 um
(757.02 um2), with INT and INTB at 14.64 and 15.29 fF. The span's centre moved by only 0.5 to
0.7 mV (-3.1 mV at 0.48u, run trim_slow_cold_m1_u048, and -3.25 mV at 0.44u). At 0.44u the trim
bench at slow_cold gave a step of 2.07 mV and a DNL of 0.094 step (run trim_slow_cold_m1_u044,
175.3 CPU s; 0.45u gave 2.09 mV and 0.106 step, run trim_slow_cold_m1_u045, 153.3 CPU s).
`offset --corner typical` and `--corner slow_cold` (40 samples, runs offset_typical_m1 and
offset_slow_cold_m1, 412.6 and 423.6 CPU s) read offset_before_sigma 4.63 and 5.30 mV, means -4.41
and -2.52 mV, residual_offset worst 1.875 and 0.975 mV. The pairs are those of the committed
drawing, so the gap to its 6.53 and 7.33 mV is the scatter between two mismatch draws.
Its fault run failed, though: with the bit 4 fault of `tests/cases/faults/trim_bit4_opposite_node.patch`
moved to the merged rows, `make layout` stopped with "row 1 has no room for its gate tracks",
whichever bit 4 or bit 3 row took the fault and whether its gate, its trim line or both halves
were swapped, while the merged bank itself builds. The cause in the row generator was not traced.
With no fault for LVS to catch, and the offset row run at two corners only, this state was not
committed.

### Runs

| Run | Result | CPU time |
| --- | --- | --- |
| `signoff run signoff/sense_amp.toml` | SIGNOFF PASS: DRC no violation, LVS 113 devices and 13 ports match, pex 212.8 fF of wiring, sae_to_dout 1006 ps typical, 1691 ps slow_cold, 730 ps fast_hot, fault caught by lvs (37 NMOS classes in the layout against 36) | 34.1 s (10.7 s wall) |
| `signoff run signoff/column_mux.toml` | SIGNOFF PASS, 235.46 um2, dl_equalize 21.4, 34.9 and 9.2 ps as before | 15.1 s (5.9 s wall) |
| `make rules` | no violation; LU.b worst 12.68 um (sense_amp), 2.22 um (column_mux) | 2.2 s |
| `signoff sim signoff/secalis.toml trim --corner slow_cold`, `typical`, `fast_hot` | trim_step 2.07, 3.84 and 5.63 mV, trim_dnl 0.184, 0.057 and 0.022 steps (`doc/sense_amp.md`) | 446.4 s |
| `signoff sim signoff/secalis.toml trim_range --corner slow_cold` | 0.22 mV (+30 mV, code 30) and 0.09 mV (-30 mV, code 3) | 49.7 s |
| `signoff sim signoff/secalis.toml offset --corner typical --samples 40 -j 1` | residual_offset worst 2.925 mV (met), offset_before_sigma 8.69 mV (missed, at most 8; `doc/sense_amp.md`) | 440.2 s |
| `signoff sim signoff/secalis.toml offset --corner slow_cold --samples 40 -j 2` | residual_offset worst 0.975 mV (met), offset_before_sigma 9.12 mV (missed) | 393.1 s |
| trim bench at typical on a scratch copy with `trim_bit3_half_weight.patch` applied | trim_dnl_typical 4.71 steps (at most 0.25), caught; codes 4 and 8 read -43.31 and -43.25 mV; LVS of the patched copy matches | 151.4 s |
| `signoff run signoff/sense_amp.toml`, pairs widened, unit 0.35u | SIGNOFF PASS, 784.16 um2, sae_to_dout 1054, 1800 and 759 ps (typical, slow_cold, fast_hot) | 36.7 s (15.3 s wall) |
| `signoff run signoff/sense_amp.toml`, committed (unit 0.48u) | SIGNOFF PASS: DRC no violation, LVS match, 794.98 um2, sae_to_dout 1093 ps typical, 1861 ps slow_cold, 786 ps fast_hot, fault caught by lvs | 31.4 s (10.4 s wall) |
| `make rules`, committed | no violation; LU.b worst 14.04 um (sense_amp), 2.22 um (column_mux) | 3.6 s |
| `signoff run signoff/sense_amp.toml --only lvs,drc,pex`, merged trim fingers | LVS match, DRC no violation, 754.31 um2, INT 13.08 fF, INTB 13.82 fF | 13.7 s |
| `signoff sim signoff/secalis.toml trim --corner slow_cold`, units 0.35u, 0.40u, 0.46u, 0.48u | trim_step 1.72, 1.88, 2.02 and 2.07 mV (`doc/sense_amp.md`) | 725.0 s |
| the same, merged trim fingers, units 0.44u and 0.48u | trim_step 2.31 and 2.42 mV, span centred on -6.0 mV | 279.7 s |
| `signoff sim signoff/secalis.toml trim --corner typical`, committed | trim_step 3.90 mV, trim_dnl 0.010 step | 161.6 s |
| `signoff sim signoff/secalis.toml offset --corner typical --samples 40 -j 1`, committed | offset_before_sigma 6.53 mV, residual_offset worst 2.325 mV | 432.1 s |
| `signoff sim signoff/secalis.toml offset --corner slow_cold --samples 40 -j 1`, committed | offset_before_sigma 7.33 mV, residual_offset worst 1.275 mV | 422.9 s |
| the same at fast_hot, sf_cold and fs_hot, committed | offset_before_sigma 6.84, 7.31 and 6.42 mV, residual_offset worst 2.775, 1.425 and 2.025 mV | 1245.2 s |
| `signoff sim signoff/secalis.toml trim --corner fast_hot`, `sf_cold`, `fs_hot`, committed | trim_step 5.67, 2.39 and 3.87 mV, trim_dnl 0.042, 0.046 and 0.017 step | 445.5 s |
| trim bench at typical on a scratch copy with the regenerated `trim_bit3_half_weight.patch` | trim_dnl_typical 4.70 steps, caught; LVS of the patched copy matches | 155.2 s |
| `signoff sim signoff/secalis.toml trim_range --corner slow_cold`, committed | 0.28 mV (+30 mV, code 30) and 0.59 mV (-30 mV, code 3) | 44.6 s |
| `signoff run signoff/sense_amp.toml`, bits 4 and 3 merged, unit 0.44u | DRC, LVS, pex and spec pass, 757.02 um2, INT 14.64 fF, INTB 15.29 fF; faults failed, the bit 4 patch no longer applies | 36.5 s (9.1 s wall) |
| `signoff sim signoff/secalis.toml trim --corner slow_cold`, bits 4 and 3 merged, units 0.48u, 0.44u and 0.45u | trim_step 2.17, 2.07 and 2.09 mV, trim_dnl 0.076, 0.094 and 0.106 step | 466.6 s |
| `signoff sim signoff/secalis.toml offset --corner typical`, `slow_cold`, 40 samples, bits 4 and 3 merged | offset_before_sigma 4.63 and 5.30 mV | 836.2 s |
| `signoff run signoff/sense_amp.toml`, committed, last run | SIGNOFF PASS, 794.98 um2, sae_to_dout 1093, 1861 and 786 ps, fault caught by lvs | 33.2 s (12.4 s wall) |
