# Balanced sense amplifier: notes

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

## Extracted capacitance

Totals to ground and to every other net, from the extracted netlist of `signoff run
signoff/sense_amp.toml` (Magic, capacitance only). DL and DLB of the mux come from `signoff run
signoff/column_mux.toml`.

| Net | main | balanced, unit L 0.13u | balanced, unit L 0.2u |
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

## Trim bench on the extracted amplifier

`signoff sim signoff/secalis.toml trim --corner ...`, offsets in mV at the forced codes, from
scratch copies of the worktree at each commit.

| Corner | Layout | Code 0 | Code 15 | Code 16 | Code 31 | Step (mV) | DNL |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | main (brief's run) | -45.5 | -19.6 | -17.8 | +8.1 | 1.73 | |
| slow_cold | main | -31.56 | -16.0 | -16.0 | -2.0 | 0.95 | 1.0 |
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
to +0.25 mV at L 0.2u, where main's layout read -19.6 mV at typical. The fast_hot run at L 0.2u stopped at
56.3 ns on a time step too small, where the same corner ran through at L 0.13u.

## Trim range with the longer unit

`signoff sim signoff/secalis.toml trim_range --corner ...` at L 0.2u, residual after calibration
in mV with the code found. At main, trim_range failed at every corner for +30 mV.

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

## Runs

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
| trim, slow_cold, main's layout | table above | 116.3 s |
| trim, five corners, L 0.2u | table above | 712.6 s (374 s wall, two cores) |
| trim_range, slow_cold, L 0.2u | met | 40.7 s |
| trim_range, the other four corners, L 0.2u | met | 184.1 s (185 s wall, one core) |
| slow_cold trim deck cut to 13 cycles, with the internal nodes saved | see below | 20.7 s |

## Open

- At slow_cold the trim bench reads offsets in steps of 4 mV (code 0 reads -8.000, codes 1 and 2
  also -8.000, codes 4 and 8 -4.000), and its DNL is 4.2 steps. main's layout shows the same
  (codes 15 and 16 both at -16.0 mV). In the cut deck, with 8 mV on the input the latch splits 1.67
  ns after SAE rises, and Q0 only changes 2.64 ns into the cycle, 0.1 ns after SAE and the clock
  fall. The search then takes the previous decision, so its lower bits are stale. Either the
  bench's SAE window (tclk/2 less tsae, 1.9 ns) or the amplifier's speed at slow_cold has to
  change. The slow_cold figures above carry this error, up to about 4 mV, and the calibrator in
  the macro may see the same at the cold corners.
- sae_to_dout at slow_cold rose from 1845 ps (main) to 1909 ps with the balanced wiring and to
  1970 ps with the L 0.2u unit, against 2000 ps. The extra INT load of the guarded tracks and the
  longer units cost the margin.
- The trim bench at fast_hot with the L 0.2u unit stops on a time step too small at 56.3 ns. The
  trim_step row is pending and was not renewed with these figures. signoff/pending still holds the
  schematic figures.
- The offset, macro and trim_range rows on the extracted core at L 0.13u were not run. The macro
  bench was not run on this branch.
- INT is 0.26 fF and LAT 0.33 fF heavier than their twins. At about 0.15 fF a code that is under
  two codes at L 0.13u and about one at L 0.2u. Mirroring the latch input rows about the centre
  would remove the DRIVE coupling on LATB.
