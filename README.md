# Secalis

Secalis is a 256-bit single-port SRAM macro (64 words of 4 bits) on IHP SG13G2, built from sg13_lv
devices at 1.2 V. The array has 16 rows and 16 columns of 6T cells. Each output bit owns four
adjacent columns, a 4:1 column mux and a decoupled StrongARM sense amplifier. Every amplifier
carries a 5-bit trim of binary-weighted MOS-capacitor loads on its latch nodes, and a small
SystemVerilog controller sets the four trims at power-up by a successive-approximation search on
the amplifiers' own decisions. A read therefore needs only a small bitline split, and a replica
column times the sense enable so that the split stays small at every corner.

```
ADDR, WE, DIN -> input_latch (open while CLK low)
  ADDR[5:2] -> predecoder -> row_driver x16 -> WL[15:0] ------------+
                                 ^ WLEN_N                            |
  CLK -> timing_control -> PRE_N RPRE_N WLEN_N WEN CAL_CLK           v
           ^ CAL   ^ replica bitline <- replica column        array 16x16 (bitcell)
           |       +-> SAE                                    precharge x16
  ADDR[1:0] -> column_decoder -> RSEL_N[3:0] WSEL[3:0]               |
  DIN -> write_driver x4 -> WD/WDB -> column_mux x4 <----------------+
                                      DL/DLB -> sense_amp x4 -> DOUT[3:0]
RST_N -> trim_calibrator (RTL) -> TRIM[19:0], CAL, CAL_DONE  <- decisions Q[3:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | 50 MHz, the rising edge starts an access |
| RST_N | in | low resets the controller, its release starts calibration |
| WE | in | 1 writes, 0 reads |
| ADDR[5:0] | in | ADDR[5:2] selects the row, ADDR[1:0] the column within each group |
| DIN[3:0] | in | write data |
| DOUT[3:0] | out | read data, held until the next read |
| CAL_DONE | out | 1 once the four trims are set |

ADDR, WE and DIN are latched while CLK is high. They need 1 ns of setup before the rising edge
and 0.5 ns of hold after it. Bit b sits on columns 4b to 4b+3. Reads during calibration are not
valid.

## Results

All figures come from the schematic netlists, since no block is drawn yet. The macro, snm,
standby and logic figures come from the CI run of commit 215a682 (`signoff run
signoff/secalis.toml` in a clean clone). The offset and trim figures come from
`signoff sim signoff/secalis.toml offset trim` on the released benches, after the SAE wire load was
added to them. Mismatch runs use the fixed seeds 1 to 40, and their figure is the worst of the 40
samples, or the mean minus 3 sigma for the SNM.

| Figure | Limit | Typical | Worst over the five corners | Samples | Status |
|---|---|---|---|---|---|
| Bits read back correctly, checkerboard and inverse at 50 MHz | 128 | 128 | 128 | nominal | met |
| Calibration cycles | at most 40 | 7 | 7 | nominal | met |
| Read access, CLK to DOUT | at most 4.0 ns at slow_cold | 1.13 ns | 1.82 ns (slow_cold) | nominal | met |
| Average supply current, read and write pattern | at most 300 uA at typical | 52.6 uA | | nominal | met |
| Bitline split at SAE (project row) | at least 60 mV | 341 mV | 293 mV (sf_cold) | nominal | met |
| Calibration cycles without SAE (project row) | 0 | 0 | 0 | nominal | met |
| Final trim codes of the nominal amplifiers | within 3 codes of mid code | 15 | 15 | nominal | met |
| Residual offset after calibration | at most 5 mV | 2.78 mV | 3.53 mV (fast_hot) | 40 a corner | met on the schematic |
| Offset before trim, standard deviation | 8 mV by design | 8.12 mV | 8.94 mV (fast_hot) | 40 a corner | above, pending |
| Trim step (project row) | 2.0 to 3.0 mV | 2.35 mV | 1.28 mV (slow_cold), 3.44 mV (fast_hot) | nominal | missed, pending |
| Trim DNL (project row) | under 0.25 step | 0.12 | 0.22 (slow_cold) | nominal | met |
| Read SNM, mean minus 3 sigma, at 1.08 V | at least 50 mV | 176.5 mV | 120.8 mV (fast_hot) | 40 a corner | met |
| Array standby current at fast_hot | at most 0.5 uA | | 0.397 uA | nominal | met |
| Controller testbench failures | 0 | 0 of 271 checks | | RTL | met |
| Model against transistors, split at SAE | at most 10% | | | | not built, pending |

The residual offset and read access rows are to be judged on the extracted sense core, which is not
drawn yet, so their figures here are from the schematic. The split at SAE is above the plan's
target of 100 to 200 mV at every corner, so the replica column fires SAE later than planned. What
is not built yet (the drawn sense core, the Python model, the reset test, the OpenROAD flow, the
planted faults, the rule script and the datasheet) is listed in `signoff/pending`, which CI
prints.

## Building and testing

    make            # netlists, controller, generated array, then the macro bench at typical
    make test       # what CI runs: every signoff configuration, the Python tests, the pending list

Both need ngspice 45, xschem, Icarus Verilog, Verilator with g++ (for the benches' search module),
Python 3 with NumPy and pytest, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff
run signoff/secalis.toml` judges every row of the specification over the corners and mismatch
samples, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which `make test` prints at the end.

`make review-cases` applies each deliberate test bug of review cases S1 and S2 (in
`tests/cases/review/`) to its own copy of the project and runs the macro bench on it at typical.
Each run is a whole macro run of about an hour of CPU, so these runs are not part of CI; their last
results are in `doc/design_review.rst`.

## Layout of the repository

| Path | Content |
|---|---|
| design/*.sch | leaf cells as xschem schematics, with estimated wire loads |
| design/sense_core.spice, design/secalis.spice | hand-written levels above the leaves |
| design/array.spice | the array with its replica column, generated by scripts/gen_array.py |
| design/calibrator.spice | the controller in ngspice, through d_cosim and kit buffers |
| rtl/ | the calibration controller in SystemVerilog |
| benches/ | ngspice decks and the controller's testbench |
| secalis/ | the stimulus generator and the measurement code of the benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code; deliberate test bugs of the review cases in tests/cases/review |
| scripts/ | the array generator and the runner of the review cases |
| doc/ | design review, design failures, run times |
