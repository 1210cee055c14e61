# Drawn sense core: notes

column_mux and sense_amp are drawn by Magic Tcl scripts at the pitch of four bitcell columns,
10.4 um (the bitcell is 2.6 um wide). Both scripts share a row generator. Devices stand in rows
from the kit's Magic generators, gate contacts below and source and drain contacts above. Gates
drop on Metal2 and contacts rise on Metal1 and Metal2 to Metal3 tracks in the channel between
rows, and a net in more than one channel gets a Metal4 spine. Pairs of nets (DL/DLB, INT/INTB,
LAT/LATB, the trim lines of one bit) get spines mirrored about the slice centre and tracks of
mirrored span. Every port is labelled on its Metal4 spine or Metal3 track in the top cell.

`make layout` runs both scripts headless with the kit's magicrc and writes
`build/layout/column_mux.gds` and `build/layout/sense_amp.gds`. `make layout-png` draws
`doc/layout_column_mux.png` and `doc/layout_sense_amp.png` with `scripts/layout_png.py` in
KLayout's batch mode, through $PYTHON_EXE. `make test` now
builds the layout first and loops over the two new configurations with the others.

## Files

| File | Contents |
| --- | --- |
| `layout/rows.tcl` | row placement, track packing, spines, wells, taps and port labels |
| `layout/column_mux.tcl` | column mux slice, sizes at the top |
| `layout/sense_amp.tcl` | sense amplifier, sizes at the top |
| `signoff/column_mux.toml`, `signoff/sense_amp.toml` | kind analog, kit ihp-sg13g2, one row each |
| `benches/column_mux.sp` | DL/DLB equalization after PRE_N falls, from a full-swing split |
| `benches/sense_amp.sp` | SAE to DOUT at a 60 mV split, trim at mid code |
| `tests/cases/faults/trim_bit4_opposite_node.patch` | planted fault, caught by lvs |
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
twin on INT, input pair 4.8u/0.5u, trim unit 0.6u) without its wire loads. The rounding load sits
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
