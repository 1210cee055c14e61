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
| RST_N | in | low resets the controller at once, its release (synchronised on the falling CLK edge) starts calibration |
| WE | in | 1 writes, 0 reads |
| ADDR[5:0] | in | ADDR[5:2] selects the row, ADDR[1:0] the column within each group |
| DIN[3:0] | in | write data |
| DOUT[3:0] | out | read data, held until the next read |
| CAL_DONE | out | 1 once the four trims are set |

ADDR, WE and DIN are latched while CLK is high. They need 1 ns of setup before the rising edge
and 0.5 ns of hold after it. Bit b sits on columns 4b to 4b+3. Reads during calibration are not
valid.

## Results

The column is drawn: the bitcell and replica cell, the precharge, the array tiled from them with
its replica column, and the column_mux, write_driver and sense_amp of each output bit
(`layout/`). Every bench simulates their extracted netlists in place of their schematics, and the
macro bench reads the array extracted whole. Mismatch runs use the fixed seeds 1 to 40, and their
figure is the worst of the 40 samples, the mean, the standard deviation, or the mean minus 3 sigma
for the SNM and the write margin, as the row asks. The offset bench calibrates each amplifier on
floating bitlines through the column decoder, as the macro does, and searches its residual in
reads.

| Figure | Limit | Typical | Worst over the five corners | Netlist | Samples | Status |
|---|---|---|---|---|---|---|
| Bits read back correctly, checkerboard and inverse at 50 MHz | 128 | 128 | 128 | extracted column | nominal | met |
| Calibration cycles | at most 40 | 7 | 7 | extracted column | nominal | met |
| Read access, CLK to DOUT | at most 4.0 ns at slow_cold | 1.72 ns | 2.83 ns (slow_cold) | extracted column | nominal | met |
| Average supply current, read and write pattern | at most 300 uA at typical | 87.2 uA | | extracted column | nominal | met |
| Energy a cycle, read and write pattern (printed) | | 2.09 pJ | 2.64 pJ (fast_hot) | extracted column | nominal | printed |
| Data-line split at SAE, least (project row) | at least 60 mV | 138.1 mV | 130.6 mV (sf_cold) | extracted column | nominal | met |
| Data-line split at SAE, most (project row) | at most 200 mV | 148.8 mV | 156.2 mV (slow_cold) | extracted column | nominal | met |
| Selected bitline split at SAE, least (printed) | | 232.4 mV | 193.4 mV (sf_cold) | extracted column | nominal | printed |
| Bitline dip after SAE, and the selected cell's high node | | 230 mV, 50 mV | 280 mV, 73 mV (fast_hot) | extracted column | nominal | printed |
| Calibration cycles without SAE (project row) | 0 | 0 | 0 | extracted column | nominal | met |
| Final trim codes of the nominal amplifiers (project row) | within 3 codes of mid code | 15 and 16 | 15 or 16 at every corner | extracted column | nominal | met |
| Residual offset after calibration, in a read | at most 5 mV | 3.98 mV | 4.88 mV (fast_hot) | extracted column slice | 40 a corner | met |
| Mean residual offset in a read (project row) | -1 to 1 mV | +0.13 mV | -0.39 mV (fs_hot) | extracted column slice | 40 a corner | met |
| Offset before trim, standard deviation (project row) | at most 8 mV | 5.53 mV | 6.26 mV (fast_hot) | extracted column slice | 40 a corner | met |
| Trim range, +/-30 mV injected (project row) | at most 5 mV left | 3.03 mV | 3.78 mV (sf_cold) | extracted column slice | nominal | met |
| Trim step (project row) | 2.0 to 3.0 mV | 3.75 mV | 2.03 mV (slow_cold), 5.49 mV (fast_hot) | extracted column slice | nominal | out of reach, printed unmet |
| Trim DNL (project row, and at typical alone) | at most 0.25 step | 0.017 | 0.066 (fast_hot) | extracted column slice | nominal | met |
| Read SNM, mean minus 3 sigma, at 1.08 V | at least 50 mV | 177.6 mV | 121.5 mV (fast_hot) | extracted bitcell | 40 a corner | met |
| Write margin, mean minus 3 sigma, at 1.08 V (project row) | at least 100 mV | 240.1 mV | 196.2 mV (sf_cold) | extracted column slice | 40 a corner | met |
| Write margin bench's edges against the macro's (project row) | at least 0 ps | 25.4 ps | 1.3 ps (fast_hot) | extracted column slice, schematic timing chain | nominal | met |
| Flips of a cell at the 1e-6 read-stability point through the amplifier's dip (project row) | 0 | | 0 at fast_hot and fs_hot | extracted column, shifted cell | shifted cell | met |
| Array standby current at fast_hot | at most 0.5 uA | | 0.394 uA | extracted array | nominal | met |
| Controller testbench failures | 0 | 0 | | RTL | | met |
| Controller outputs unknown from the first reset on | 0 | 0 | | RTL | | met; the polarity fault is caught by the logic bench |
| Controller through the stock OpenROAD flow: route violations, setup and hold slack at slow and fast with 5% derate | 0 violations, no negative slack | | 0; setup 3.26 and 3.59 ns, hold 0.365 and 0.126 ns (slow, fast) | routed netlist | | met |
| Drawn cells: DRC, LVS, extraction, own rows, LU.b and wide-metal spacing | clean | | | layout | | met; the bitcell contact and trim bit 4 faults are caught by lvs |
| sense_amp: INT and INTB wiring, height (project rows) | at most 10 fF each, at most 60 um | 35.9 and 35.7 fF, 144.2 um | | extracted sense_amp | | not met, pending |
| Model against transistors, selected bitline split at SAE | at most 10% | 3.27% | 4.04% (sf_cold) | extracted column, model | nominal | met; the equalizer fault is a listed miss |
| Model against transistors, data-line split at SAE (project row) | at most 10% | 6.13% | 7.20% (slow_cold) | extracted column, model | nominal | met |
| Read-failure probability, model (stretch) | below 1e-6 at slow_cold | | 8.2e-18 (slow_cold) | extracted column, model | nominal, with 40 mismatch draws | met, printed |

All rows come from the whole CI run of commit 37cbbd5 (`.ci/run` in a clean clone with an empty
HOME): `signoff run` on every configuration in `signoff/`, the floorplan and `make rules`. It ended
SIGNOFF OPEN for the macro and the sense amplifier, every failure standing in `signoff/pending`,
and SIGNOFF PASS for the bitcell, precharge, array, column_mux and write_driver. "Extracted column"
means the drawn array (extracted whole), column_mux, write_driver and sense_amp, with the row
drivers, decoders, input latches and timing control from their schematics and the controller in
RTL. "Extracted column slice" means the benches' own small columns built from the extracted
bitcell, precharge, column_mux, write_driver and sense_amp. The data-line split rose from 80 to
137 mV at typical once the drawn bitlines (14.3 fF of wiring each) replaced the schematic's wire
loads, because the replica bitline carries the same load (`doc/runs.md`). The macro keeps the
first drawing of the sense amplifier, 144.15 um tall. A compact drawing (76 um) was made and
withdrawn after it failed trim_dnl and model_dl_agreement in the whole CI (`doc/layout.md`). The
trim step is out of reach with its four recorded attempts (`doc/attempts/`). The beta-ratio and
equalizer faults are listed misses; the trim bit 3 and controller faults and both layout faults
are caught. The column decoder releases column 0 at SAE in calibration as it does in a read, and
the worst residual in a read, 4.88 mV at fast_hot, lies 0.13 mV inside the limit
(`doc/sense_amp.md`). The datasheet (`doc/datasheet.md`) is generated from the
same run.

Every figure still missed is listed in `signoff/pending`, which CI prints. The design review
(`doc/design_review.rst`) gives each finding with its fix and the run that covers it,
`doc/failures.md` the failures met on the way, and `doc/runs.md` the CPU time of every bench and
its budget line.

## Building and testing

    make            # netlists, controller, generated array, then the macro bench at typical
    make test       # what CI runs: every signoff configuration, the floorplan, the rule script,
                    # the Python tests, the pending list

Both need ngspice 45, xschem, Magic, Icarus Verilog, Verilator with g++ (for the benches' search
module), OpenROAD, Yosys and KLayout with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with
NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff
run signoff/secalis.toml` judges every row of the specification over the corners and mismatch
samples, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which `make test` prints at the end.

The macro bench (`make macro`) runs in two parts, each a simulation of its own from power-up with
calibration: one writes and reads the checkerboard, the other its inverse, and at typical each
carries half of the walk, which checks the address and data wiring. `secalis/macro_bench.py` runs
both on trapezoidal steps, runs a part again on Gear's steps where it stops on a time step too
small (`gear_parts` counts them), and prints their figures together, with the supply current of
each group of blocks and the energy a cycle. Outside CI, `signoff sim benches/macro_mismatch.toml
macro --seed 29 -j 2` runs it with two mismatch samples at sf_cold, and `make recalibration` runs
the macro through a RST_N pulse that falls inside a write at typical and slow_cold (about 20 CPU
minutes a corner).

The kickback bench (`secalis/kickback.py`) reads a cell moved to the 1e-6 read-stability point
through the amplifier's dip, and the write margin bench (`benches/write_margin.sp`) writes a
column slice as the macro does with its low side held at a swept level (`doc/write.md`).

`make layout` draws the column with Magic into `build/layout/`: the bitcell and replica cell,
the precharge, the array tiled from them with its replica column and precharge row, and the
column_mux, write_driver and sense_amp of each output bit. Each drawn cell has its own
configuration of kind analog (DRC, LVS, extraction and one short row), and the macro's benches
simulate the extracted netlists, the array extracted whole. `make floorplan` places the drawn
blocks by abutment with marked areas for the blocks not yet drawn, and writes the macro's GDS and
LEF abstract (`doc/layout.md`). `make rules` measures LU.b and the wide-metal spacing on every
drawn cell and on the floorplan with our own script (`secalis/rules.py`). `make -j2
crossings` runs each block's shortest bench at the supply, temperature and process crossings of
`benches/crossings.toml`, outside CI.

`make reset-test` runs the controller's RTL in Icarus through reset held, released and pulsed
at every step of the search and near the clock's falling edge, and counts every output bit found
unknown from the first reset on. `tests/test_reset.py` shows that it catches a register left out
of the reset (deliberate test bugs in `tests/cases/reset/`).

`make flow` takes the controller through the kit's stock OpenROAD flow and times the routed
design at the slow and fast corners (`doc/controller.md`). The model bench (`signoff sim
signoff/secalis.toml model`) fits the Python model of the read path to block runs at a corner and
compares it with a transistor read (`doc/model.md`). Outside CI, `make drift` calibrates mismatch
samples at one end of the supply or temperature range and reads them at the other, beside the
model's prediction, `make read-variation` runs the model bench's transistor read with 40
mismatch samples at slow_cold and fs_hot beside the model's mean and sigma of the data-line split
(read-path model page), and `make datasheet RUN=... DRIFT=...` writes the
datasheet's table and plots (`doc/datasheet.md`) from a finished sign-off run and drift run;
it needs matplotlib.

`make review-cases` applies each deliberate test bug of review cases S1 and S2 (in
`tests/cases/review/`) to its own copy of the project and runs the macro bench on it at typical.
Each run is a whole macro run of about half an hour of CPU, so these runs are not part of CI; their last
results are in `doc/design_review.rst`.

## Layout of the repository

| Path | Content |
|---|---|
| design/*.sch | leaf cells as xschem schematics; the undrawn ones carry estimated wire loads |
| layout/ | Magic Tcl scripts of the drawn cells (bitcell and replica cell, precharge, array, column_mux, write_driver, sense_amp) and the row generator of the last three |
| design/sense_core.spice, design/secalis.spice | hand-written levels above the leaves |
| design/array.spice | the array with its replica column and precharge row, generated by scripts/gen_array.py; the drawn array is matched against it |
| design/calibrator.spice | the controller in ngspice, through d_cosim and kit buffers |
| rtl/ | the calibration controller in SystemVerilog |
| benches/ | ngspice decks, the controller's testbench and its reset test |
| secalis/ | the stimulus generator, the macro bench's runner and the measurement code of the benches |
| signoff/ | the sign-off configurations (the macro, and one for each drawn cell), the locked limits and the pending list |
| tests/ | tests of the measurement code and of the reset test; deliberate test bugs in tests/cases/ |
| scripts/ | the array generator, the floorplan and LEF writer, the layout plots and the runner of the review cases |
| doc/ | design review, design failures, run times, layout, amplifier, write, controller, model, rule-script and crossing notes, layout plots; doc/attempts/ holds the records of trim_step's attempts |
