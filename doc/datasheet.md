# Secalis SRAM macro datasheet

Secalis is a 256-bit single-port SRAM macro (64 words of 4 bits) for IHP SG13G2, built from
sg13_lv devices at 1.2 V. The array has 16 rows and 16 columns of 6T cells, and each output bit
reads one of its four columns through a 4:1 column mux into a StrongARM sense amplifier. Every
amplifier trims its own offset with a 5-bit capacitive trim, which a small controller sets at
power-up by a successive-approximation search. The macro ships no Liberty view, and its figures
come from transistor-level benches.

Unless a caption says otherwise, figures come from the whole CI run of commit 37cbbd5 (`signoff
run signoff/secalis.toml` in a clean clone, see the run table in the run notes). "Extracted" means
that the drawn array, bitcell, precharge, column_mux, write_driver and sense_amp are simulated from
their Magic extraction and every other block from its schematic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | the rising edge starts an access, up to 50 MHz |
| RST_N | in | low resets the controller at once; its release, synchronised on the falling CLK edge, starts calibration |
| WE | in | 1 writes, 0 reads |
| ADDR[5:0] | in | ADDR[5:2] selects the row, ADDR[1:0] the column within each group of four |
| DIN[3:0] | in | write data |
| DOUT[3:0] | out | read data, held until the next read |
| CAL_DONE | out | 1 once the four trims are set |

Bit b sits on columns 4b to 4b+3.

## Outline and pin positions

The macro is a block of 220.43 x 231.69 um (51,071 um2), origin at the lower left, with its LEF
abstract in `build/layout/secalis.lef` (`make floorplan` at commit ad6362f, drawn layouts). The drawn blocks
(array, column_mux, write_driver, sense_amp) stand at their drawn size, the sense amplifier in its
first drawing, 144.15 um tall. The blocks not yet drawn
(row drivers, decoders, input latches, timing control and the trim controller) are outlines whose
area is estimated (`doc/layout.md`), so the outline and the pin positions will move once they are
drawn.

The signal pins are 0.4 x 1.0 um rectangles on Metal3 at the bottom edge (y from 0 to 1 um). VDD
and VSS are Metal5 straps, 2 um wide, over the whole height of the left and right edges. The rest
of the outline is obstructed on Metal1 to TopMetal1, apart from the 3 um ring that holds the pins.

| Pin | Layer | x from (um) | x to (um) |
|---|---|---|---|
| CLK | Metal3 | 4.00 | 4.40 |
| WE | Metal3 | 6.00 | 6.40 |
| ADDRk (k = 0 to 5) | Metal3 | 8.00 + 2k | 8.40 + 2k |
| DINb (b = 0 to 3) | Metal3 | 49.03 + 10.4b | 49.43 + 10.4b |
| DOUTb (b = 0 to 3) | Metal3 | 55.03 + 10.4b | 55.43 + 10.4b |
| RST_N | Metal3 | 96.63 | 97.03 |
| CAL_DONE | Metal3 | 98.63 | 99.03 |
| VDD | Metal5 | 0 | 2.00 |
| VSS | Metal5 | 218.43 | 220.43 |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -20 | 27 | 85 | C |
| Clock frequency | | | 50 | MHz |

The figures hold at the five corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C),
fast_hot (ff, 1.32 V, 85 C), sf_cold (sf, 1.08 V, -20 C) and fs_hot (fs, 1.08 V, 85 C). The
slow and fast corners also take the worst- and best-case resistors and capacitors.

## Timing

ADDR, WE and DIN pass through a latch that is open while CLK is low and holds while CLK is high.

```
            setup  hold
           |<---->|<->|
CLK        ________/~~~~~~~~~~~~~~~~~~~~\____________________/~~~~~~
ADDR, WE,  XXXXX[ valid ]XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX
DIN
SAE (int.) ___________/~~~~~\___________________________________
DOUT       ==previous read=====X=========== new data =================
                  |<- access ->|
```

| Parameter | Typical | Worst (corner) | Unit |
|---|---|---|---|
| Setup of ADDR, WE, DIN before the CLK rise | | 1.0 | ns |
| Hold of ADDR, WE, DIN after the CLK rise | | 0.5 | ns |
| CLK rise to SAE | 0.63 | 1.05 (slow_cold) | ns |
| Read access, CLK rise to DOUT | 1.72 | 2.83 (slow_cold) | ns |

SAE is internal and is given as a guide. The SAE times are read from the first read after
calibration in the macro bench at typical and slow_cold, and the access is the longest over every checked read bit.
DOUT changes only on a read and is held through writes.

## Power-up and calibration

RST_N resets the controller asynchronously. It is released with CLK running once the supply is
up, and the controller then spends 7 cycles (140 ns at 50 MHz) on calibration at every corner
before CAL_DONE rises. The limit for calibration is 40 cycles. While it runs, every wordline is
held low and writes are blocked, and reads before CAL_DONE are not valid. Each amplifier decides
on its own floating, equalized bitlines, and the column decoder releases them at SAE as it does in
a read, so the trim is set on the data-line load of a read.

RST_N may be released at any time while CLK runs. A two-stage synchroniser takes the release on
the falling CLK edges, and those two cycles are the first two of the seven; a release within the
first stage's setup and hold window at a falling edge may add one cycle (`doc/controller.md`).

A new RST_N pulse recalibrates all four amplifiers at any time. The array keeps its content,
because no wordline rises during calibration, and writes asked for while CAL_DONE is low are
blocked. A write in whose cycle RST_N falls may still complete. In `make recalibration`
(`benches/recalibration.toml`, commit 985328e, typical and slow_cold, the macro bench's circuit
with the extracted sense core) the checkerboard was written and read back, RST_N fell 1 ns into a
write of the inverse word at address 5 and rose a cycle later, and writes of the inverse data were
asked for at eight other addresses through the recalibration. At both corners calibration took 7
cycles again, every other word read back unchanged, and address 5 read back the word written as
RST_N fell, all four bits of it. Only a fall 1 ns after the rising edge was run, and a fall that
cuts the wordline pulse short could leave that word undefined, so a write in the cycle where RST_N
falls should be repeated after CAL_DONE.

## Characteristics

The full table of the specification's rows and the project's rows, with their limits, typical
and worst figures, the netlist and the bench, is generated into [datasheet_table.md](datasheet_table.md)
by `scripts/datasheet.py` (`make datasheet`). The main figures from it:

| Figure | Limit | Typical | Worst (corner) | Netlist |
|---|---|---|---|---|
| Bits read back, checkerboard and inverse at 50 MHz | 128 | 128 | 128 | extracted |
| Read access, CLK to DOUT | at most 4.0 ns at slow_cold | 1.72 ns | 2.83 ns (slow_cold) | extracted |
| Average supply current, read and write pattern at 50 MHz | at most 300 uA at typical | 87.2 uA | | extracted |
| Array standby current | at most 0.5 uA at fast_hot | | 0.394 uA (fast_hot) | extracted |
| Residual offset after calibration in a read, worst of 40 samples | at most 5 mV | 3.98 mV | 4.88 mV (fast_hot) | extracted |
| Mean residual offset in a read, 40 samples | -1 to 1 mV | +0.13 mV | -0.39 mV (fs_hot) | extracted |
| Offset before trim, sigma of 40 samples | at most 8 mV | 5.53 mV | 6.26 mV (fast_hot) | extracted |
| Read SNM at 1.08 V, mean minus 3 sigma of 40 samples | at least 50 mV | 177.6 mV | 121.5 mV (fast_hot) | extracted |
| Write margin at 1.08 V, mean minus 3 sigma of 40 samples | at least 100 mV | 240.1 mV | 196.2 mV (sf_cold) | extracted |
| Data-line split at SAE, least | at least 60 mV | 138.1 mV | 130.6 mV (sf_cold) | extracted |
| Data-line split at SAE, most | at most 200 mV | 148.8 mV | 156.2 mV (slow_cold) | extracted |
| Model against transistors, bitline split at SAE | at most 10% | 3.27% | 4.04% (sf_cold) | model |
| Model against transistors, data-line split at SAE | at most 10% | 6.13% | 7.20% (slow_cold) | model |

One project row is missed. The trim step is 2.03 to 5.49 mV over the corners against 2.0 to 3.0
mV, and it is out of reach in this architecture, because the supply range alone spreads it past
the window. At a fixed supply the rounding search holds the residual within half a step plus DNL,
but at fast_hot a step of 5.49 mV leaves the worst of 40 samples 0.13 mV inside the 5 mV limit.

## Energy

The hand-written macro gives each group of blocks its own supply branch, and the macro bench
averages each over the read and write pattern at 50 MHz. Macro bench, extracted, nominal,
energy a cycle:

| Branch | Blocks | typical | fast_hot |
|---|---|---|---|
| array | cells, replica column, bitline precharge | 0.554 pJ | 0.669 pJ |
| column | column mux, write drivers, column decoder | 0.155 pJ | 0.200 pJ |
| amplifiers | four sense amplifiers with their output latches and DOUT drivers | 0.682 pJ | 0.870 pJ |
| periphery | input latches, predecoders, row drivers, timing control | 0.691 pJ | 0.888 pJ |
| controller | the controller's output buffers | under 0.01 pJ | under 0.01 pJ |
| whole macro with its pin loads | | 2.093 pJ | 2.645 pJ |

The amplifiers and the periphery take two thirds of it. The controller draws only leakage
once CAL_DONE has risen. The other corners are in the generated table.

## Plots

![Read split](datasheet_split.png)

Split of the selected bitline pair and of the data lines (bit 0) against time through the first
read after calibration, at typical (solid) and slow_cold (dashed). Grey lines mark SAE, where the
bitline pair carries 238 and 230 mV and the data lines 143 and 149 mV. Macro
bench (its checkerboard part, the read of row 14 that comes before the checked reads), extracted,
nominal. The model's curve is not drawn: the model bench
computes its split for its own one-column read (`doc/model.md`), not for this read.

![Offset](datasheet_offset.png)

Sense amplifier offset before and after calibration, 40 mismatch samples (seeds 1 to 40) at each
of the five corners. Offset bench, extracted sense core. The amplifier is calibrated on floating
bitlines through the column decoder, and its residual is searched in reads. Before calibration
the search reads the offset to the centre of a bin of 4.8 mV, after it to 0.15 mV. The red lines
are the 5 mV limit on the residual.

![Read butterfly](datasheet_snm.png)

Read butterfly of the bitcell at typical and 1.08 V, mismatch sample 1, with its SNM. Snm bench,
extracted bitcell.

![Read access](datasheet_access.png)

Read access at the five corners, the longest over the checked reads. Macro bench, extracted,
nominal. The limit applies at slow_cold.

The drawn sense core is shown in [layout_sense_amp.png](layout_sense_amp.png) (sense amplifier)
and [layout_column_mux.png](layout_column_mux.png) (column mux), one slice each at the pitch of
four bitcell columns (10.4 um).

## Supply and temperature drift, and recalibration

The trim capacitors are MOS gates, so one trim code is worth more at a higher supply or
temperature, and a trim set at one point leaves a residual at another. The supply drift runs
calibrate the amplifier at one end of the supply range, move the supply by 0.24 V over 7 ns with
the clock running, and then search the residual offset. ngspice holds one temperature through a
run, so the temperature drift runs calibrate the amplifier at one end of the temperature range
and then search its residual at the other in a second run of the same deck, with the same
mismatch draw and the trim held at the code that the first run ended on
(`secalis/temperature_drift.py`). The same ten mismatch samples were also calibrated and read at
one point for reference.

| Calibrated at | Read at | Worst residual | Mean | Sigma | Samples over 5 mV | Model, worst |
|---|---|---|---|---|---|---|
| 1.08 V | 1.32 V | 4.58 mV | 0.12 mV | 3.09 mV | 0 of 10 | 4.85 mV |
| 1.32 V | 1.08 V | 4.58 mV | -0.09 mV | 2.32 mV | 0 of 10 | 4.71 mV |
| 1.08 V | 1.08 V | 1.73 mV | -0.11 mV | 1.20 mV | 0 of 10 | |
| 1.32 V | 1.32 V | 1.73 mV | 0.15 mV | 0.92 mV | 0 of 10 | |
| -20 C | 85 C | 4.73 mV | 1.77 mV | 1.84 mV | 0 of 10 | 4.03 mV |
| 85 C | -20 C | 3.83 mV | 0.29 mV | 2.11 mV | 0 of 10 | 5.08 mV |
| -20 C | -20 C | 3.83 mV | 0.96 mV | 1.68 mV | 0 of 10 | |
| 85 C | 85 C | 4.43 mV | 0.95 mV | 1.81 mV | 0 of 10 | |

Run drift: `make drift DRIFT_CORES=4` (benches/drift.toml: benches/drift.sp, the temperature bench
and the trim bench) at commit 4532654, typical process, the supply rows at 27 C and the
temperature rows at 1.2 V, seeds 1 to 10, extracted sense core, 2065 CPU s. Both drift benches
calibrate on floating bitlines through the column decoder and search the residual in reads, as
the offset bench does. The temperature bench's two runs carry `.option rshunt=1e12`, without which
one sample calibrated at 85 C once stopped on a time step too small (`doc/failures.md`).

The model column is the Python model's prediction (`secalis/model.py`, drift_residual): each
sample's residual at the calibration point, with only the trim's correction at its code moved
from the nominal amplifier's trim at that point to the one at the read point (trim bench of the
same run: step 3.00 mV at 1.08 V, 4.49 mV at 1.32 V, 3.40 mV at -20 C and 4.18 mV at 85 C). It
keeps the amplifier's own offset fixed, and comes within 1.78 mV of each supply sample and 1.25 mV
of each temperature sample. The rest is the amplifier's own offset moving with the supply or the
temperature, which the model leaves out.

A supply move of 0.24 V shifted a sample's residual by up to 5.7 mV, and a temperature move of
105 C by up to 3.15 mV. The worst residual at a fixed point is 4.875 mV (fast_hot, over the 200
samples of the offset bench), which leaves 0.125 mV for drift. Taking the shift as proportional
to the move, the residual of every amplifier stays under 5 mV only for a supply move of up to
about 5 mV and a temperature move of up to about 4 C. At typical process, where the drift was
run, the worst residual at a fixed point is 3.98 mV, which would leave room for about 40 mV and
30 C. We recommend:

- a RST_N pulse after every power-up,
- a RST_N pulse once the supply has moved by more than 5 mV, or the temperature by more than
  4 C, from the point at which the macro was last calibrated.

Each shift was measured at the two ends of its range only, at typical process, so both rules rest
on the shift being linear in between and on the other corners shifting alike.

## Read-failure probability and model agreement

The Python model of the read path (`doc/model.md`) takes its parameters from block runs of the
model bench at each corner and compares its split at SAE with a transistor read of one column with
the replica. It agrees on the selected bitline pair within 3.27% at typical and 4.04% at worst
(sf_cold), and on the data lines within 6.13% at typical and 7.20% at worst (slow_cold), against
10%. It takes the data-line split as a distribution, whose spread comes from 40 mismatch
draws at the corner of the cell, the replica cells, the detect inverter and the wordline and
replica wordline drivers, and sets it against the residual offset, uniform over one trim step, the
drift allowed before a recalibration and the amplifier's noise. It predicts a read-failure
probability of 8.2e-18 at slow_cold. The noise is an estimate from an ngspice .noise run at the
integration bias point, since ngspice has no periodic noise analysis. The model's spread is 8 to
20% below that of 40 transistor samples (`make read-variation`), because the detect inverter's
drive, the read pass gate and the high data line's own spread are not drawn, so the probability
is optimistic. With the samples' own mean and sigma at slow_cold the same formula gave 1.2e-7 to
4.1e-7 with the earlier drift allowance of 80 mV and 40 C, still under the stretch goal of 1e-6.

## Regenerating

`make datasheet RUN=<run folder> DRIFT=<drift run folder>` rewrites the four plots and
datasheet_table.md from a finished `signoff run signoff/secalis.toml` and a finished `make drift`.
It fails when an input is missing. The table and plots in this folder come from the CI run of
commit 37cbbd5 and the drift run of commit 4532654.
