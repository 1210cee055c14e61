Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by arithmetic on kit data, and a
second reading of the plan added S1 and S2. B1 to B3 were found later by the offset bench, and B1
and B3 change the plan's calibration timing. Those changes have not had a review of their own. Each finding
below is closed in the plan or in the circuit, or stays open on the pending list, and the last
column names the bench or run that covers it. Rows are named as in ``signoff/secalis.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Active-low predecode into a NOR and a single inverter selects a wordline by driving it low,
       and raises every other wordline whenever WLEN_N is high, against the precharge.
     - serious
     - ``row_driver`` is a NOR3 followed by two inverters, so only the selected wordline rises.
     - macro bench, rows ``function_typical`` and ``function_corners``
   * - R2
     - With inputs free to change at the falling edge, the next row's predecode moves before WLEN_N
       rises, and a wordline opens on a bitline still held low by the last access.
     - serious
     - Input latches are open only while CLK is low, and WLEN_N rises a fixed delay after SAE.
     - macro bench, every input changing 0.5 ns after the rising edge (the hold limit)
   * - R3
     - A delay chain from wordline to SAE gives about 0.56 V of split at slow_cold and does not track
       the cell across sf_cold and fs_hot.
     - serious
     - SAE is timed by a replica column pulled down by several replica cells.
     - macro bench figure ``split_mv``, row ``bitline_split``
   * - R4
     - The offset budget counted only the threshold term, while the kit also spreads length, width
       and current factor.
     - serious
     - Input pair at L 0.4 um or more and 1 um2 or more, cross-coupled pair 0.5 um2 or more.
     - offset bench, figure ``offset_before_mv`` over 40 samples
   * - R5
     - A 1.6 mV step covers only +/-24.8 mV, so about one sample in 40 falls outside the trim range.
     - serious
     - Trim step 2.0 to 3.0 mV at every corner, DNL under 0.25 step.
     - trim bench, rows ``trim_step`` and ``trim_dnl``; offset bench
   * - R6
     - In the first address order some reads expect the word already on DOUT, so a dead read path
       passes seven of 32 reads.
     - serious
     - Every checked read flips all four bits, must cross 50% inside the high phase of CLK, and the
       first one follows a read of its complement.
     - macro bench (``secalis/macro.py``), and its tests in ``tests/test_macro_figures.py``
   * - R7
     - The first set of benches added up to about 240 CPU minutes, past the CI budget.
     - serious
     - Budget per bench; the offset bench searches its stepped input by successive approximation.
     - CPU time of each bench, recorded in ``doc/runs.md``
   * - R8
     - WD and WDB are only pulled down, so after opposite writes both float low and share charge with
       the bitline that must stay high.
     - minor
     - ``write_driver`` precharges WD and WDB on PRE_N.
     - macro bench, writes after opposite writes in every pass
   * - R9
     - CAL did not reach the column decoder, so the calibration column followed the address pins.
     - minor
     - CAL forces RSEL_N0 low in ``column_decoder``, until SAE since B3.
     - macro bench, calibration with row 9, column 3 and a write requested on the pins
   * - R10
     - The search ends on one side of the offset, so the residual spreads over a whole step.
     - minor
     - Residual target is one step plus DNL, 3.75 mV.
     - offset bench, row ``residual_offset``
   * - R11
     - A wordline open for the whole high phase discharges every bitline of the row fully.
     - minor
     - The wordline pulse ends a fixed delay after SAE.
     - macro bench, row ``supply_current``
   * - S1
     - If the replica bitline stays precharged during calibration, SAE never fires, every search
       ends at code 0 or 31, CAL_DONE still rises after its count, and nominal amplifiers still read
       all 128 bits, so no row notices a dead calibration.
     - serious
     - ``timing_control`` precharges the replica bitline from CLK on its own line, RPRE_N, in every
       mode.
     - macro bench, rows ``calibration_sae`` (an SAE pulse in every calibration cycle) and
       ``calibration_centre`` (nominal trims within 3 codes of mid code); the three S1 runs of
       ``make review-cases`` below
   * - S2
     - Address k is row k at column k div 4, so a dead address bit or DOUT wired in reverse order
       against DIN still stores and returns every checkerboard word.
     - serious
     - The bench also writes 0001, 0010, 0100 and 1000 across the four columns of row 5 and down
       column 2 of rows 0, 4, 8 and 12, and reads them back.
     - macro bench, figure ``walk_errors``, which is taken off ``bits_correct``; the three S2 runs
       of ``make review-cases`` below
   * - B1
     - With CAL holding PRE_N low all cycle, the amplifier decides with the precharge and
       equalizers on during calibration and with them off in a read. In the offset bench on the
       schematic at typical the two offsets differed by up to about 4.5 mV, and sample 2 was left
       with 6.1 mV of residual.
     - serious
     - ``timing_control`` releases PRE_N in the high phase of CLK in calibration too. The
       wordlines stay off, so the bitlines float at the precharge level as in a read.
     - offset bench, row ``residual_offset``; macro bench, rows ``calibration_sae`` and
       ``calibration_centre``
   * - B2
     - The NAND SR latch loaded LAT and LATB by its stored state, which gave the amplifier more
       than 8 mV of hysteresis in the offset bench on the schematic at typical.
     - serious
     - LAT and LATB drive two inverters, which set a NOR SR latch.
     - offset bench, before and after searches in one transient
   * - B3
     - Calibration held column 0 through SAE, which a read releases; reads sat 2 to 3 mV off
       centre, 6.98 mV worst (run read_a, extracted).
     - serious
     - CAL selects column 0 only until SAE; rounding load 1.25 units.
     - rows ``residual_offset``, ``residual_centre``

Review after the first cut
--------------------------

The first cut was run outside CI at corners and inputs that CI does not use (V1 to V6), and read
against the specification and the revised plan (D1 to D5). Later work added E1 to E7. Figures
name the run that gave them; "extracted" means the drawn column_mux and sense_amp in place of
their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1, D4
     - CI took 23,757 CPU s, and the macro bench about 60 CPU minutes a corner, past a 2-core
       machine's 120 minutes.
     - serious
     - Macro bench: supply on from the operating point with the array set (E1), KLU and a 1 ns
       largest step. At typical on the schematic this took 2024 CPU s against 2506 s, with the
       same 128 bits, codes and cycles, and access, split and current within 0.7%. The bench then
       runs in two simulations from power-up, one for the checkerboard and one for its inverse,
       each with half of the walk (``secalis/macro_bench.py``), at Gear steps with reltol 2e-4
       (32% less CPU at typical, figures within 1.3%, run gear2 of ``doc/runs.md``).
       Trapezoidal steps halved the CPU time but moved the split by up to 4.0% and, like Gear at
       3e-4 and 5e-4, stopped some part where a write flips its cell. Offset bench: shorter
       searches and no DOUT load, 17 to 19 s a sample against 20.6 s; then the slice's own
       controller buffers in place of all 22 and six decisions before calibration in place of
       nine, 13.1 s a sample in the CI run of commit 5156fdf (12.8 s in run off_all), within the
       15 s budget. Trapezoidal steps and Gear at 2e-4 stopped samples (``doc/failures.md``).
       Every simulation is under 20 CPU minutes (853 to 934 s a macro part in the CI run of
       commit 5156fdf), and that whole CI took 233 CPU minutes, within 240. Open: a macro corner
       takes 28.5 to 30.4 CPU minutes against 15.
     - ``doc/runs.md``; pending row ``macro_cpu_budget``
   * - V2, D1
     - SAE fired at 293 to 361 mV of split, which an untrimmed amplifier reads anyway; the fixed
       path through the detect inverter, the NAND3 and the SAE driver set most of it.
     - serious
     - RWL is gated by the read and CAL conditions (``timing_control``), so SAE is one sized
       inverter from the replica bitline. Writes have their own delay chain, and the wordline
       pulse still ends before the precharge returns. Three replica cells give 72 to 128 mV on
       DL/DLB over all checked reads at the five corners (CI run of commit c90d3d9, extracted
       sense core).
     - rows ``bitline_split`` and ``bitline_split_max``, every corner
   * - D3
     - The split was measured on DL/DLB, which trail the bitlines through the read pass gate.
     - serious
     - The macro bench prints both: ``split_mv`` and ``split_max_mv`` on DL/DLB for the rows, and
       ``bl_split_mv`` on the selected bitline pair for the model. On the extracted core the
       bitlines split about twice as far as the data lines at SAE.
     - rows ``bitline_split``, ``bitline_split_max``; figure ``macro.bl_split_mv``
   * - V3, D2
     - The trim covered about +/-21 mV at slow_cold and sf_cold; the step window of 2.0 to 3.0 mV
       and the residual row could not both hold over a 2.7-times step spread.
     - serious
     - A half-unit load on INTB, switched in only while CAL is high, makes the search round, so
       the residual is half a step plus DNL. The trim unit is W 0.6u. On the schematic the
       trim spans +/-32 mV at slow_cold and +/-30 mV injected ends within 2.72 mV at every
       corner. trim_step stays missed after three recorded attempts (2.07 to 5.33 mV on the
       schematic). On the extracted amplifier see E2.
     - rows ``trim_range``, ``trim_step``, ``trim_dnl``, ``residual_offset``
   * - V4
     - Offset sigma 8.12 mV at typical and 8.94 mV at fast_hot against 8 mV.
     - serious
     - Input pair W 4.8u L 0.5u (twice the area). On the schematic sigma is 5.79 to 7.65 mV over
       40 samples a corner, above the 6.5 mV aimed at, at fast_hot. On the extracted amplifier it
       was 7.78 to 8.49 mV (CI of commit c709fa4), and 8.24 to 8.68 mV in the draw that the offset
       bench makes since its unused controller buffers went (run off_all, CI of commit 5156fdf); a
       sigma of 40 samples
       carries about 11% of standard error. Still open.
     - row ``offset_before_sigma`` (pending)
   * - V5
     - At SAE the tail's fall couples through the input pair onto DL/DLB and through the open pass
       gate onto the selected bitline while the wordline is high.
     - serious until shown harmless
     - The column decoder drops the read select when SAE rises (``read`` is NOR3 of CAL, WE and
       SAE), so the pass gate opens within a few gate delays. The dip still reaches the bitline
       before that. The macro bench now saves the storage nodes of row 5, which is read in every
       pass, and prints ``cell_droop_mv``, the largest fall of a selected cell's high node within
       1 ns of SAE. In the CI run of commit c90d3d9 (extracted sense core) the dip is deepest at
       fast_hot, 379 mV on the bitline that stays high, and that cell's high node falls by 82 mV;
       at the other corners 235 to 309 mV and 12 to 54 mV. Every read of the run
       returned its data, so the dip is shown harmless at these corners. The access device of
       the high node sees only the dip as its gate drive, which is why the node moves so little.
     - macro bench figures ``bl_dip_mv`` and ``cell_droop_mv`` at every corner
   * - V6
     - Calibration drifts with the supply: calibrated at 1.08 V and read at 1.32 V, 3 of 10
       samples kept more than 5 mV.
     - minor for the rows, serious for the product
     - Not mended. The crossings show the same cause at the slow corner: on the drawn amplifier
       the trim step at ss, -20 C is 2.13 mV at 1.08 V and 3.65 mV at 1.32 V (``make -j8 -k
       crossings`` at commit 3baa700). The drift runs (``make drift``, run drift of the run
       notes, extracted, typical, 10 samples) keep 3 of 10 samples over 5 mV calibrated at
       1.08 V and read at 1.32 V (worst 5.63 mV), and none the other way (worst 3.98 mV). The
       temperature drift runs (same call, commit c8ddbac) keep 1 of 10 over 5 mV calibrated at
       -20 C and read at 85 C (worst 6.08 mV), and none the other way (worst 2.78 mV). The model's
       drift_residual, which moves only the trim's correction, comes within 1.63 mV of every
       sample. The datasheet asks for a RST_N pulse after a supply move of more than 80 mV or a
       temperature move of more than 40 C.
     - open; ``make drift`` (supply, temperature and the model's prediction), ``make crossings``
   * - D5
     - The plan described calibration with the precharge on all cycle.
     - minor
     - The plan follows B1; the circuit releases PRE_N in the high phase of calibration cycles.
     - rows ``calibration_sae``, ``calibration_centre``
   * - E1
     - Ramped from zero, all 256 cells left their metastable point together and the macro bench
       stopped at 6.88 ns at sf_cold.
     - serious for CI
     - The bench starts from an operating point at full supply with the array set to a
       checkerboard; RST_N still holds the controller in reset for the first cycle.
     - macro bench at every corner
   * - E2
     - On the extracted amplifier INT and INTB carry about 30 fF of wiring against the 4 fF that
       the schematic estimated, and INTB about 1.6 fF more than INT. The trim step fell to 0.95 to
       2.67 mV and the nominal amplifier sat about 19 mV off at mid code (trim bench at
       typical), so the trim no longer reached zero at slow_cold.
     - serious
     - INT/INTB and LAT/LATB are routed as guarded pairs and TAIL has a mirrored twin spine, so
       INT and INTB carry 34.96 and 34.70 fF. The trim unit is L 0.2u. In the CI run of commit
       c90d3d9 the nominal amplifiers calibrate to code 15 (14 at slow_cold) and +/-30 mV injected
       ends within 1.41 mV at every corner.
     - trim, trim_range and offset benches on the extracted amplifier
   * - E3
     - The drawn data lines and the larger input pair make DL/DLB trail the bitlines, so with
       eight replica cells the data-line split on the schematic was 42 to 62 mV.
     - serious
     - Three replica cells; 72.3 mV at fs_hot is the least split of the CI run.
     - row ``bitline_split``
   * - E4
     - The planted cell with both pull-downs at the access width still meets read_snm at every
       corner (77 mV at fast_hot), so the row cannot catch that fault.
     - minor
     - None: the cell is not weakened to make the fault show. The fault stays in CI as a listed
       miss.
     - ``[[fault]] cell_beta_ratio``; pending row ``secalis:faults:cell_beta_ratio``
   * - E5
     - With the macro bench in two parts, each first started from the inverse of its pattern in
       every cell, so each read saw its own data in the columns beside it and the least split
       came out 25 to 30 mV high (103 to 117 mV).
     - serious for the bench
     - Each part starts with its pattern in the array, inverted only in the 64 cells that it
       writes (``secalis/pattern.py``), so every write flips its cell and every read sees the
       whole pattern.
     - macro bench, rows ``bitline_split`` (76.9 mV at fs_hot) and ``bitline_split_max``
   * - E6
     - Where a write flips its cell, trapezoidal steps and Gear at reltol 3e-4 or looser stop the
       macro bench on a time step too small, so the settings that would meet the CPU budget are
       not robust.
     - serious for CI time
     - Gear at reltol 2e-4, which ran every part at all five corners.
     - ``doc/failures.md``; pending row ``macro_cpu_budget``
   * - E7
     - RST_N reached the controller's asynchronous reset with no synchroniser, so a release close
       to a falling CAL_CLK edge could start calibration a cycle early or late, or metastable. The
       flow timed rst_n only as an input released within 6 ns of a rising edge.
     - minor
     - A two-stage reset synchroniser on the falling CAL_CLK edge (``rst_sync`` in
       ``rtl/trim_calibrator.sv``) takes the place of the two settling cycles, so calibration
       still takes 7 cycles and every bench keeps its timing. RST_N clears it at once; its release
       reaches the other registers from the second stage, where the flow times recovery and
       removal, and the SDC has a false path from rst_n (run flow_sync of ``doc/controller.md``).
       The RTL runs cannot show metastability, and no transistor run of a release inside the
       first stage's window was made.
     - ``make reset-test`` (row ``logic_reset``), logic bench, flow rows

Review after the drawn core
---------------------------

The drawn core was read netlist by netlist, and the macro bench was run outside CI with mismatch
samples and with a reset in operation (F1 to F8). One reviewer then read the revised plan (G1 to
G5), and a second reading of it added H1 to H4. H1 and H4 were closed with the drawn array, whose
own findings follow in the next section.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The read-failure figure set the least nominal data-line split against the residual and the
       noise, and left out the spread of the split from cell to cell (48.96 mV least split in a
       sf_cold mismatch sample against 77.3 mV nominal).
     - serious
     - The model takes the split as a distribution. Its sigma comes from 40 mismatch draws at the
       corner: the cell's read current and three replica cells, weighted over the read's own
       wordline edge, the detect inverter's threshold (``benches/model_draws.sp``), and the
       wordline and replica wordline drivers (``benches/model_drivers.sp``). The residual, the
       drift allowed before a recalibration and the noise are set against it. Against
       ``make read-variation`` (40 samples of the transistor read at slow_cold and fs_hot) the
       model's sigma is 8 to 20% low, because the detect inverter's drive, the read pass gate and
       the high line's own spread are not drawn, so the figure (1.6e-9 at slow_cold) is still
       optimistic (``doc/model.md``).
     - model bench, stretch row ``read_failure_probability``; ``make read-variation``
       (``doc/runs.md``)
   * - F2
     - The model's data-line split sat 21 to 26 mV above the transistors' at every corner.
     - serious
     - The model takes in the high data line's fall after the precharge kick, read from the
       transistor read.
     - row ``model_dl_agreement`` (1.7 to 5.6%)
   * - F3
     - The amplifier's kick dips the bitline that stays high by up to 378 mV at fast_hot, and the
       selected cell's high node by 83 mV, with the wordline open.
     - serious until shown
     - Shown harmless. ``secalis/kickback.py`` moves the selected cell of the model's transistor
       read to the 1e-6 read-stability point (each device's threshold moved along the direction in
       which the cell's margin falls fastest, 4.75 sigma in all, from the cell's own butterflies
       at the corner) and reads it twice through the dip. The read pass gates turn off only after
       SAE (B3), so the dip reaches the bitline while the wordline is open.
     - row ``kickback_flips`` at fast_hot and fs_hot (no flip; droop 81 and 58 mV)
   * - F4
     - Offset sigma before trim is 8.24 to 8.68 mV, and the main contributor is missing from the
       sizing and the model.
     - serious
     - The offset bench measured each group's share with mm_ok=0 on the others (40 samples at
       typical and slow_cold): the NMOS cross pair 6.8 to 7.3 mV, the input pair 3.4 mV, the rest
       under 1.5 mV. The NMOS cross pair went from 2u to 5u a side (L 0.25u) in the schematic and
       the layout, which left 6.24 to 6.83 mV over the corners; 6u would leave the slowest
       decision no margin (``doc/sense_amp.md``). The model's estimate takes in the cross pair. Since
       B3 the bench reads 5.35 to 6.26 mV (run read_e, extracted), and the model runs from 3% low
       to 10% high against it.
     - row ``offset_before_sigma``
   * - F5
     - The trim step cannot meet 2.0 to 3.0 mV at every corner, because the supply range alone
       spreads it by 1.7 against the window's 1.5.
     - minor for the product
     - ``trim_step`` carries ``out_of_reach`` with its four recorded attempts and stays printed as
       unmet. The corner crossings missed only this row, so their pending row is gone.
     - row ``trim_step`` (out of reach)
   * - F6
     - A sf_cold mismatch sample stopped the macro bench on a time step too small at the end of a
       write, and the write itself may run with little margin there.
     - serious
     - Traced with every node saved (run f6trace): the written cells had flipped, and the stop came
       as write_done, the output of the write delay chain's last long-channel inverter, rose into
       the NOR that ends the wordline pulse, after its own gate-drain capacitance had kicked it
       0.14 V below ground. A PMOS capacitor on write_done and a short last stage each moved the
       stop to another write, so both were withdrawn (``doc/failures.md``), and the stop is not
       mended at its cause. The bench now takes trapezoidal steps and runs a stopped part again
       with Gear's (``doc/runs.md``), and both seed-29 samples at sf_cold then read all 128 bits
       with no part falling back (run mm29b; least data-line split 63.6 and 51.2 mV). The write
       itself is not thin: write_margin is 194 to 274 mV, mean minus
       3 sigma over 40 samples at every corner, so it was not strengthened.
     - row ``write_margin`` (40 samples, every corner); ``benches/macro_mismatch.toml``
   * - F7
     - Two reasons beside devices no longer held: the read pass gate's 50 mV drop and the input
       pair's 6.5 mV of sigma.
     - minor
     - The input pair's reason now gives its 3.4 mV share of the 6.2 to 6.8 mV sigma, and the read
       pass gate's that the data lines carry 42 to 52% of the bitline split at SAE.
     - reading ``design/column_mux.sch`` and ``design/sense_amp.sch``
   * - F8, G1, H3
     - The whole CI took 233 CPU minutes, about 117 minutes on a 2-core machine, and the planned
       new rows, draws and faults would bring it back to 225 to 230 minutes unless the macro gets
       faster.
     - serious
     - The offset bench went from 13.1 to 8.7 CPU s a sample (a lighter column load), the model
       bench's trim search became two short step searches (137 to 50 s a corner), the equalizer
       and trim bit 3 faults aim at rows at typical alone, the macro bench's walks run at typical
       alone, and the macro bench takes trapezoidal steps, which read the splits within 1.3% of a
       reference at reltol 1e-5 where the old setting read them 4.7% high. The whole CI of commit
       b0706de took 9,708 CPU s (162 minutes), and each bench has a budget line that leaves the
       drawn array about 14 minutes (``doc/runs.md``). With the drawn column, the whole CI of
       commit 356756c took 11,322 CPU s (188.7 minutes); the compact amplifier, which took it to
       213.6 minutes, was withdrawn (J7).
     - CPU time of the whole CI in ``doc/runs.md``
   * - G2
     - Cutting the read pass gate before SAE would make the bitline split run away and the model
       read 18 to 24% low.
     - serious if the cut is chosen
     - No cut before SAE was chosen. The read pass gates turn off 0.23 to 0.51 ns after SAE (run
       release, extracted), so the split up to SAE is unchanged.
     - row ``model_agreement``
   * - G3
     - With a cut in reads only, calibration decides on another data-line load.
     - serious
     - Reads turn the read pass gates off after SAE, and calibration does too since B3.
     - rows ``residual_offset``, ``residual_centre`` and ``trim_range``
   * - G4
     - The reviewer held that mm_ok=0 makes the kit's agauss divide by zero.
     - not a fault
     - None. A run gave the nominal device with mm_ok=0 at two seeds.
     - the offset shares of ``doc/sense_amp.md`` use it
   * - G5
     - The wordline cannot close by SAE, because its path through WLEN_N and the row driver is
       longer than wordline to SAE.
     - serious if chosen
     - The wordline option was dropped.
     - none needed
   * - H1
     - A cell extracted alone loses the far column's wordline delay and the coupling between
       adjacent bitlines.
     - serious
     - The drawn array is extracted whole, and its wordline runs in Metal1 with a poly contact in
       every cell. A VSS line on every column edge lies between neighbouring columns, so a falling
       neighbour costs 4.5 mV of a 290 mV split at 100 ps (0.28 fF of coupling), where 20 to 42 mV
       were feared (J2).
     - row ``far_split`` of ``signoff/array.toml``; the macro bench reads the extracted array
   * - H2
     - A write-margin sweep that holds the other bitline at VDD cannot see F6.
     - serious
     - ``benches/write_margin.sp`` writes as the macro does: the side written high floats from VDD
       through the column's own bitline, pass gate and write line, the low side is held at a swept
       level through the write driver, and a draw that is never written fails the run.
     - row ``write_margin``, and row ``write_edges`` for its fixed control edges
   * - H4
     - Swapped bitline contacts in the bitcell layout cannot fail lvs.
     - minor
     - The bitcell fault leaves out the bitline contact of one access device
       (``tests/cases/faults/bitcell_access_contact.patch``). lvs finds one more net in the layout.
     - lvs of ``signoff/bitcell.toml``

Review of the drawn column
--------------------------

The column was drawn and the sense amplifier redrawn compactly, and each step was read against
the runs that it changed (J1 to J7). Figures name their run in ``doc/layout.md`` and
``doc/runs.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The schematic's wire loads put 4 fF on a bitline (0.25 fF a cell). The drawn array carries
       14.2 to 14.3 fF of wiring on each bitline and on the replica bitline.
     - minor
     - None needed in the circuit. The replica bitline carries the same load, so the sense enable
       comes later by about as much as the bitlines slow down, and the data lines trail the
       bitlines by less. The data-line split at typical rose from 80.3 to 137.0 mV, the supply
       from 75.6 to 87.0 uA, and the macro bench's CPU time by 2.7% (runs macro_before and
       macro_after).
     - every macro row on the extracted array
   * - J2
     - H1 feared 20 to 42 mV off the split from a falling neighbour.
     - minor
     - A VSS line on each column edge shields the neighbours, and a VDD line between BL and BLB
       cut their own coupling from 1.59 to 0.17 fF. A falling neighbour costs 4.5 mV of a 290 mV
       split at 100 ps (0.28 fF of coupling).
     - row ``far_split`` of ``signoff/array.toml``
   * - J3
     - The equalizer fault patched the precharge schematic alone. Once the precharge was drawn,
       the patch no longer applied, and the drawn precharge has no ground for the fault's inverter.
     - serious for the fault
     - The fault moved to the data-line equalizer of the drawn column mux, in its schematic and its
       layout. It is not caught: with DL and DLB joined during the access the model bench's step
       search ends out of range, so ``model_agreement_typical`` is not measured, and signoff counts
       only a row that goes from pass to fail (whole CI run of commit 3006bfb). It stays as a listed
       miss, and no circuit fault now moves a figure of the model.
     - fault ``equalizer_phase``, pending
   * - J4
     - The beta-ratio fault patched the bitcell schematic alone, so the drawn cell no longer
       matched it.
     - serious for the fault
     - The patch draws the narrow pull-downs in the layout too. read_snm at fast_hot still reads
       79.95 mV (at least 50), so the fault stays a listed miss.
     - fault ``cell_beta_ratio``
   * - J5
     - The kickback bench found the cell's devices by their schematic names, which the extracted
       cell does not keep.
     - serious for the bench
     - Devices are named by their place in the cell (access, pull-down, pull-up, on Q or QB).
     - row ``kickback_flips``; ``tests/test_kickback.py``
   * - J6
     - The compact amplifier first read 8.69 mV of offset before trim at typical and 9.12 mV at
       slow_cold (row at most 8 mV), on the same devices that read 6.13 mV in another draw.
     - serious
     - Group shares put that drawing near 6.5 mV, so the rise was the draw, and the row had no
       margin. Widening the input pair to 6.4 um and the NMOS cross pair to 7.5 um a side brought
       it to 6.42 to 7.33 mV over the corners.
     - row ``offset_before_sigma``
   * - J7
     - The compact amplifier (76.4 um tall, 16.97 and 17.66 fF on INT and INTB) failed the whole
       CI run of commit 3006bfb: trim_dnl 0.359 step at slow_cold once the trim bench's columns held
       the drawn cells, model_dl_agreement 11.9% at fast_hot, and 213.6 CPU minutes.
     - open
     - The compact drawing was not kept, and the macro keeps the first drawing (144 um, 35.9 and
       35.7 fF). The targets of at most 60 um and 10 fF stay open. The abutted amplifiers also break
       spacing rules at each side seam in the floorplan.
     - rows ``int_wiring``, ``intb_wiring`` and ``height`` of ``signoff/sense_amp.toml``, pending

Runs of the review cases
------------------------

Each case of S1 and S2 was planted as a deliberate test bug (``tests/cases/review/``) in its own
copy of the project, and the macro bench ran on each copy at typical, on the schematic, with
``make review-cases``. These runs are outside CI, since each is a whole macro run of about an hour
of CPU. The figures below are what each run printed; the unpatched macro bench at typical in the CI
run of commit d59017a gave 128 bits, 0 walk errors, 7 calibration cycles, 0 cycles without SAE and
code 15 on all four amplifiers.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Planted bug
     - What the macro bench printed
     - Rows missed
   * - ``s1_replica_precharge_on_pre_n``: the replica precharge takes PRE_N with the real bitlines
     - 128 bits, 0 walk errors, 7 calibration cycles, 0 without SAE, codes 15, 15, 15, 15
     - none
   * - ``s1_replica_precharge_held_in_calibration``: the replica precharge held on through
       calibration, as the plan first wired it
     - 128 bits, 0 walk errors, 7 calibration cycles, 0 without SAE, codes 15, 15, 15, 15
     - none
   * - ``s1_replica_wordline_off_in_calibration``: the replica wordline held off through
       calibration, so that the replica bitline cannot fall
     - 128 bits, 0 walk errors, 7 calibration cycles, 7 without SAE, codes 31, 31, 31, 31
     - ``calibration_sae``, ``calibration_centre``
   * - ``s2_dout_reversed``: DOUT[3:0] in reverse order against DIN[3:0]
     - 104 bits, 0 checkerboard errors, 24 walk errors
     - ``function_typical``, ``function_corners``
   * - ``s2_column_address_dead``: the column decoder sees ADDR[1:0] = 00 always
     - 118 bits, 0 checkerboard errors, 10 walk errors
     - ``function_typical``, ``function_corners``
   * - ``s2_row_address_high_dead``: the row decoder ignores ADDR[5:4]
     - 118 bits, 0 checkerboard errors, 10 walk errors
     - ``function_typical``, ``function_corners``

The S2 runs bear the case out: the checkerboard and its inverse read back without an error under
each of the three bugs, and only the walk patterns fail them. The walks now run at typical alone,
to save CPU, so these bugs fail ``function_typical`` and no longer ``function_corners``. The first two S1 runs did not bear the
case out in this circuit. PRE_N is released in the high phase of every calibration cycle since B1,
so a replica precharge on PRE_N is released there too. With the precharge held on, SAE still fired
in every calibration cycle, so the three replica cells on RWL pulled the replica bitline past the
detect inverter of ``timing_control`` against the replica column's precharge pair (0.4 um PMOS
each). That fight is ratioed, and it was run at typical only; RPRE_N follows CLK, so the replica
precharge is off through the high phase in which RWL rises, and the circuit does not rely on that
fight. The third S1 run shows the dead calibration that the case describes: SAE never fired while
CAL was high, every search ended at code 31, CAL_DONE still rose after 7 cycles, and all 128 bits
still read back, so only ``calibration_sae`` and ``calibration_centre`` failed it.
