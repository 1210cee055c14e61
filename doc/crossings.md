# Corner crossings

The crossings are supply, temperature and process points inside the specified ranges that are
not locked corners. They are listed in `benches/crossings.toml`, a configuration of kind models
with the cells, netlists and solver options of `signoff/secalis.toml`. CI never reads it, because
it lies outside `signoff/`.

| Crossing | Process | Supply | Temperature | res, cap | hbt | Reason |
|---|---|---|---|---|---|---|
| slow_hot | ss | 1.08 V | 85 C | wcs | wcs | the macro's data-line dip was deepest near here |
| slow_cold_high | ss | 1.32 V | -20 C | wcs | wcs | parts the supply's share of the slow_cold figures from the process's |
| fast_low | ff | 1.08 V | 85 C | bcs | bcs | the most leakage against the least drive |
| slow_fast_passives | ss | 1.08 V | -20 C | bcs | wcs | wires no longer track slow devices |
| fast_slow_passives | ff | 1.32 V | 85 C | wcs | bcs | wires no longer track fast devices |
| sf_hot | sf | 1.08 V | 85 C | typ | typ | sf_cold's skew at the other temperature |
| fs_cold | fs | 1.08 V | -20 C | typ | typ | fs_hot's skew at the other temperature |

We use no HBT, so hbt stays with the transistors in the two passive crossings.

## Running

`make -j2 crossings` runs each bench of the configuration once, nominal, at every crossing. Each
run has its own folder, `build/crossings/BENCH/CROSSING`, with its log, exit status and CPU time
beside it. `make crossings BENCHES="snm standby"` selects benches. The target then writes
`build/crossings/table.md` and fails when a run failed or a row was missed.

The benches are snm (bitcell), standby (array), trim (sense amplifier) and macro (every periphery
block). The logic bench is left out, because an RTL simulation has no process, supply or
temperature. The trim_range bench is not in the crossings configuration yet.

The rows of the configuration mirror the project's figure names and carry the specification's
limits. They judge one nominal run at the crossing's own supply. The locked read_snm row is mean
minus 3 sigma over 40 samples at 1.08 V, so the nominal SNM here is a weaker check. read_access is
judged at every crossing against its slow-corner limit. supply_current is left out, because its
limit holds at typical only.

## Results

One call, `make -j2 crossings BENCHES="snm standby trim"`, on the schematic netlists at commit
9d968b3, nominal, two ngspice threads, while other runs shared the machine. It took 977 CPU
seconds and 9 minutes of wall time.

| Crossing | Read SNM, nominal (mV) | Array standby (uA) | Trim step (mV) | Trim DNL (steps) | Trim span, codes 0 and 31 (mV) |
|---|---|---|---|---|---|
| slow_hot | 225.3 | 0.0048 | 1.66, missed | 0.132 | -25.7, +25.6 |
| slow_cold_high | 288.9 | 0.0013 | 2.28 | 0.069 | -35.4, +35.3 |
| fast_low | 160.7 | 0.340 | 2.43 | 0.261, missed | -37.7, +37.6 |
| slow_fast_passives | 256.4 | 0.0004 | 1.28, missed | 0.219 | -19.9, +19.9 |
| fast_slow_passives | 167.8 | 0.397 | 3.44, missed | 0.217 | -53.4, +53.3 |
| sf_hot | 218.0 | 0.036 | 1.88, missed | 0.268, missed | -29.2, +29.1 |
| fs_cold | 209.9 | 0.0028 | 1.83, missed | 0.128 | -28.4, +28.3 |
| Limit | at least 50 | at most 0.5 | 2.0 to 3.0 | at most 0.25 | |

CPU time a run: snm 1 to 2 s, standby 19 to 22 s, trim 107 to 126 s.

Every bench ran and printed its figures at every crossing. The bitcell and the array meet their
limits everywhere. The amplifier misses trim_step at five crossings and trim_dnl at two.

- The trim step spread over the crossings (1.28 to 3.44 mV) is that of the locked corners. The
  passives move nothing. slow_fast_passives gives slow_cold's 1.28 mV and fast_slow_passives gives
  fast_hot's 3.44 mV, because the trim capacitors are MOS gates.
- Supply moves the step more than temperature does. At ss and -20 C the step grows from 1.28 mV
  at 1.08 V to 2.28 mV at 1.32 V, while at ss and 1.08 V it only grows to 1.66 mV from -20 C to
  85 C. This is the drift after calibration of finding V6 in the Secalis design review, now at the
  slow corner. A code set at 1.08 V corrects up to 19.9 mV, and the same code corrects up to
  35.4 mV at 1.32 V. An amplifier that needed the whole range at 1.08 V is then about 15 mV off at
  1.32 V, unless its own offset scales the same way.
- The trim range at the slow crossings is short of the +/-31 mV that the plan asks for. It is
  +/-19.9 mV at slow_fast_passives (as at slow_cold) and +/-25.7 mV at slow_hot.
- The two DNL misses are within what the bench can resolve. Every reading is resolved to the
  search step of 0.0625 mV. Step 3-4 is a sum of four readings and step 7-8 of five with weights
  summing to six, so they can be off by up to 0.25 mV and 0.375 mV. That is 0.10 step at fast_low,
  where step 3-4 reads 0.261 step off the mean, and 0.20 step at sf_hot, where step 7-8 reads
  0.268 step off.
- fast_low is the locked fast_hot corner at the read_snm row's 1.08 V, so its SNM is already judged
  there over 40 samples (120.8 mV, mean minus 3 sigma). The standby current is highest at
  fast_slow_passives (0.397 uA), equal to fast_hot's.

### Proposed fixes

No circuit was changed for these runs. The proposals were:

- trim_step: the rounding search and the trim scaled to cover +/-31 mV at the slow corners, as
  planned for the new amplifier, set the slow end. The crossings add no new extreme, so they need
  no other change. slow_fast_passives and slow_hot should be among the corners where the new
  trim_range row is checked.
- trim_dnl: force codes 3 and 7 as well in the trim bench, so that steps 3-4 and 7-8 are read from
  two readings each, or halve the search step. Either makes the reading error small against the
  0.25 step limit. It has not been done.
- The datasheet's drift figure can take the slow-corner numbers above, with the advice to pulse
  RST_N after a supply change.

## Open

- The trim figures above are of the amplifier before its rework (input pair 3u/0.4u, trim unit
  0.15u, schematic). The reworked, drawn amplifier ran at every crossing later (sections below).
- The macro bench was not in this call. It ran at three crossings, then at all seven (sections
  below), and takes 28 to 31 CPU minutes a crossing in its two parts.
- The standby bench at slow_fast_passives printed 0.0004 uA, which signoff first took for a lost
  prefix and did not judge. The figure is right (ss at -20 C leaks well under a nanoampere), so the
  bench lists `as_printed = ["array_ua"]` in `benches/crossings.toml`.

## Macro bench at three crossings

`make crossing/macro/slow_hot crossing/macro/fast_low crossing/macro/slow_fast_passives`, three
runs at a time, at commit fae987a (extracted
column_mux and the first drawing of the reworked amplifier, before its INT and INTB were balanced),
nominal. The locked slow_cold corner ran beside them (`signoff sim signoff/secalis.toml macro
--corner slow_cold`, run n3_slow_cold, at commit 992cea1).

| Point | Bits | Access (ns) | DL split at SAE, least to most (mV) | Bitline dip (mV) | Cell droop (mV) | Supply (uA) | CPU time |
|---|---|---|---|---|---|---|---|
| slow_cold (locked) | 128 | 2.587 | 82.8 to 125.9 | 245.8 | 12.4 | 61.4 | 2632 s |
| slow_hot | 128 | 2.627 | 77.5 to 118.7 | 258.0 | 21.7 | 61.9 | 2625 s |
| fast_low | 128 | 1.608 | 64.1 to 100.2 | 305.4 | 60.1 | 65.3 | 2473 s |
| slow_fast_passives | 128 | 2.587 | 82.8 to 125.9 | 245.8 | 12.4 | 61.4 | 2622 s |

Every run read all 128 bits and calibrated in 7 cycles with SAE in each. The nominal amplifiers
ended on codes 23 to 29, because that drawing still loaded INTB more than INT; the balanced drawing
reads code 15 within a step of zero in the trim bench. slow_fast_passives gives exactly the figures
of slow_cold: the macro has no resistor or capacitor device of the kit, and the drawn wiring is
extracted once, so the res and cap settings change nothing. fast_low has the smallest split, 64.1
mV against the 60 mV row, because the fast cells discharge the bitlines furthest before the replica
fires while DL/DLB trail them most. The other four crossings have not been run with the macro bench.

## Reworked amplifier at every crossing

`make -j8 -k crossings` at commit 3baa700 (trim_range in the configuration), nominal,
extracted column_mux and the balanced sense_amp (trim unit L 0.2u, 7 ns bench cycle). The snm and
standby figures are those of the table above.

| Crossing | Trim step (mV) | Trim DNL (steps) | Trim span, codes 0 and 31 (mV) | trim_range, +30 and -30 mV (mV left) |
|---|---|---|---|---|
| slow_hot | 2.90 | 0.056 | -43.1, +46.8 | 1.16, 0.09 |
| slow_cold_high | 3.65, missed | 0.027 | -54.5, +58.7 | 1.47, 0.03 |
| fast_low | 4.20, missed | 0.043 | -62.8, +67.3 | 2.16, 0.78 |
| slow_fast_passives | 2.13 | 0.089 | -31.5, +34.4 | 0.22, 0.78 |
| fast_slow_passives | 5.79, missed | 0.072 | -86.9, +92.7 | 1.09, 0.16 |
| sf_hot | 3.22, missed | 0.011 | -48.2, +51.7 | 1.16, 0.03 |
| fs_cold | 3.08, missed | 0.033 | -45.8, +49.8 | 1.28, 0.59 |

The trim covers +/-31 mV at every crossing, and +/-30 mV injected ends within 2.16 mV. The step
misses its 2.0 to 3.0 mV row at five crossings, as it does at the locked corners (pending), and
the supply still moves it most: at ss and -20 C it is 2.13 mV at 1.08 V and 3.65 mV at 1.32 V,
which is the drift after calibration of review finding V6.

The macro bench ran in the same call, at every crossing, as one simulation at Gear steps with reltol
1e-4. It has since been split into two parts at reltol 2e-4 (`doc/runs.md`), and that form ran at
every crossing in the call of the next section.

| Crossing | Bits | Access (ns) | DL split at SAE, least to most (mV) | Bitline dip (mV) | Cell droop (mV) | Trim off mid (codes) | Supply (uA) | CPU time |
|---|---|---|---|---|---|---|---|---|
| slow_hot | 128 | 2.750 | 79.3 to 121.3 | 249.4 | 21.0 | 0 | 64.3 | 2504 s |
| slow_cold_high | 128 | 1.603 | 86.9 to 136.0 | 322.6 | 43.1 | 0 | 78.7 | 2536 s |
| fast_low | 128 | 1.691 | 66.2 to 103.3 | 297.2 | 59.1 | 0 | 68.0 | 2270 s |
| slow_fast_passives | 128 | 2.701 | 84.4 to 128.3 | 235.1 | 12.0 | 1 | 63.7 | 2475 s |
| fast_slow_passives | 128 | 1.205 | 77.5 to 122.4 | 379.2 | 81.5 | 0 | 84.4 | 2403 s |
| sf_hot | 128 | 2.164 | 71.0 to 108.4 | 267.8 | 41.1 | 0 | 65.6 | 2331 s |
| fs_cold | 128 | 2.071 | 72.3 to 114.0 | 268.9 | 41.3 | 0 | 65.0 | 2437 s |

Every crossing reads all 128 bits, calibrates in 7 cycles with SAE in each, and keeps the split
between 60 and 200 mV. fast_low has the least split (66.2 mV). The passive crossings give exactly
the figures of the locked corner with the same transistors (slow_cold and fast_hot in the CI run of
commit c90d3d9), because the macro uses no resistor or capacitor device of the kit. The whole call
took 18,309 CPU s of user time and 45 minutes of wall time on eight cores.

## Two-part macro bench at every crossing

`make -j4 -k crossings` in a clean clone of commit 43b1012, nominal, extracted column_mux and
sense_amp, with the macro bench in its two parts (checkerboard with the row walk, inverse with the
column walk, Gear steps at reltol 2e-4). The snm, standby, trim and trim_range figures came out
the same as in the call at commit 3baa700 above, the trim benches again missing trim_step at
slow_cold_high, fast_low, fast_slow_passives, sf_hot and fs_cold. The whole call took 13,322 CPU s
and 63 minutes of wall time on four cores.

| Crossing | Bits | Access (ns) | DL split at SAE, least to most (mV) | Bitline split at SAE, least to most (mV) | Bitline dip (mV) | Cell droop (mV) | Trim off mid (codes) | Supply (uA) | CPU time, both parts |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 128 | 2.758 | 84.8 to 94.9 | 172.2 to 199.1 | 245.8 | 22.1 | 0 | 64.7 | 1694 s |
| slow_cold_high | 128 | 1.607 | 93.3 to 104.3 | 204.6 to 236.5 | 322.6 | 44.1 | 0 | 79.3 | 1865 s |
| fast_low | 128 | 1.699 | 70.9 to 79.5 | 155.2 to 179.3 | 294.8 | 61.9 | 0 | 68.6 | 1653 s |
| slow_fast_passives | 128 | 2.704 | 90.0 to 100.4 | 176.9 to 203.1 | 232.1 | 13.4 | 1 | 64.2 | 1801 s |
| fast_slow_passives | 128 | 1.208 | 81.8 to 91.7 | 187.4 to 218.0 | 378.2 | 83.1 | 0 | 85.1 | 1697 s |
| sf_hot | 128 | 2.174 | 75.9 to 85.0 | 148.2 to 171.2 | 262.2 | 44.2 | 0 | 66.1 | 1699 s |
| fs_cold | 128 | 2.079 | 76.6 to 86.2 | 182.7 to 211.6 | 268.8 | 41.6 | 0 | 65.5 | 1703 s |

Every crossing reads all 128 bits, calibrates in 7 cycles with SAE in each, ends both parts on the
same codes, and keeps the data-line split between 60 and 200 mV: fast_low has the least (70.9 mV)
and slow_cold_high the most (104.3 mV). As in the one-part bench, the splits are narrower than
there, because every read now sees the whole pattern around it. The two passive crossings give the
figures of the locked corner with the same transistors in the CI run of commit c709fa4 (slow_cold:
2.704 ns, 90.0 to 100.4 mV; fast_hot: 1.208 ns, 81.8 to 91.7 mV), because the macro uses no
resistor or capacitor device of the kit. The deepest bitline dip is at fast_slow_passives, as at
fast_hot (378 mV, with the selected cell's high node 83 mV down), and every read there returned
its data. Each crossing took 1653 to 1865 CPU s in its two parts, four runs sharing the machine.
