# Controller

The trim controller is rtl/trim_calibrator.sv. Its self-checking bench (`make logic-bench`), its reset test in Icarus (`make reset-test`) and its flow through the stock OpenROAD flow (`make flow`) are command benches of signoff/secalis.toml.

## Reset test and polarity fault

The reset test (`make -s reset-test`) drives the controller as the macro does, with CAL_CLK as
CLK gated by CAL and seeded random decisions that change on the rising edge. It reads all 22
output bits (trim, cal, cal_done) 1 ps after every CLK edge and every RST_N edge, from the first
reset assertion on. The power-up cycles before that reset, with RST_N high, are not counted. The
cases are:

- the first reset, held five cycles, then a whole search
- release at -9000, -2000, -100, -10, -1, 0, 1, 10, 100, 2000 and 9000 ps from a falling edge
- a reset pulse after each of the seven steps of the search, starting 1 ps, 5 ns or 15 ns after
  a falling edge, 1 ps, 3 ns, 25 ns or 45 ns wide
- assertion at -1, 0, 1, 10 and 100 ps from either CLK edge, in mid-search and after the search

Each case ends with a whole search. The test prints `cases`, `sample_times`, `output_samples` and
`unknown_outputs`. It stops with `$fatal` (exit 1) when a search never ends and no unknown was
found, because the cases are then not exercised. A compile error also fails the make target.

| Item | Value |
|---|---|
| Command bench | `reset`, `make -s reset-test`, no corners |
| Row | logic_reset, reset.unknown_outputs at most 0 |
| Planted bugs (tests/cases/reset/) | cal_done without reset, trim code of amplifier 0 without reset, step counter without reset |
| Pytest | tests/test_reset.py, each bug on its own copy of the RTL |
| Fault | controller_polarity, tests/cases/faults/controller_polarity.patch, fails spec:logic_bench |

The polarity fault makes amplifier 2 take its last decision (trim bit 0) on the wrong polarity.
Its final code is then one step off in every case, the least visible form of the fault.

The pending rows `secalis:spec:logic_reset`, `reset_test` and `fault_controller_polarity` are
removed.

### Runs

CPU times are user plus system time from `/usr/bin/time` on the design machine, at commit 10b4ccd.

| Run | Command | Result | CPU time |
|---|---|---|---|
| reset | `signoff sim signoff/secalis.toml reset --corner typical` | RTL, 116 cases, 4026 sample times, 88,572 output samples, unknown_outputs = 0, row logic_reset met | 1.7 s |
| reset-test | `make -s reset-test` | the same figures, exit 0 | 0.4 s |
| logic | `make -s logic-bench` | checks = 271, failures = 0 | 0.3 s |
| test_reset | `python3 -m pytest -q tests/test_reset.py` | 4 passed | 1.1 s |
| polarity copy | the fault patch on a copy of the worktree, then `make -s logic-bench` and `signoff sim signoff/secalis.toml logic --corner typical` there | failures = 23 of 271 checks (code and residual of amplifier 2 in every case), row logic_bench missed | 0.3 s |

The planted reset bugs in the pytest gave these figures (RTL, on copies):

| Planted bug | Result |
|---|---|
| cal_done without reset | unknown_outputs = 24 (cal_done unknown until the first search ends) |
| trim code of amplifier 0 without reset | unknown_outputs = 118 |
| step counter without reset | unknown_outputs = 0, exit 1 with "116 of 116 cases never finished the search" |

With the reset synchroniser (commit c51b074) the runs above were made again, the planted
reset bugs on copies with their patches regenerated against the new RTL: every figure in both
tables came out the same.

The whole faults check (`signoff run signoff/secalis.toml --only faults`) was not run, because the
other faults run the longer ngspice benches. The polarity fault was checked on a copy only, as
above.

### Open

- At an offset of exactly 0 ps, Icarus raises RST_N before CAL_CLK falls (CAL_CLK follows CLK
  through the gate), so that edge already counts as the first step. Only that order is simulated
  at the same instant. The 1 ps offsets on both sides cover the two orders.
- An unknown step counter reads as no match in Icarus, so the outputs stay known and only the
  never-finished guard catches it. Any other internal register that Icarus hides the same way is
  caught only if it stops the search.
- The faults check of signoff/secalis.toml should be run once with the new fault in place.

## OpenROAD flow

The trim controller (rtl/trim_calibrator.sv) goes through the stock ORFS flow for ihp-sg13g2 by one script, flow/run_flow.sh. Yosys reads the SystemVerilog with its built-in slang frontend (SYNTH_HDL_FRONTEND = slang), and the flow then runs floorplan, placement, clock tree, routing and the final report in build/flow. The script then times the routed design with OpenROAD twice, once with the slow and once with the fast Liberty, on the flow's own 6_final.spef from OpenRCX, and prints five figures. `make flow` runs it, and the bench `flow` in signoff/secalis.toml calls `make -s flow`.

The routed controller had 25 registers and 167 cells (2346 um2) in a core of 86.4 by 83.2 um, at 33% utilisation, before the reset synchroniser; with it, synthesis gives 27 registers and 98 cells (2050 um2) in the same core (run flow_sync). The registers act on the falling edge, so the flow places an inverter beside each register after the tree. The tree has five buffers.

### Settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the platform's SLOW_LIB_FILES and FAST_LIB_FILES, so that repair sees both |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair at the fast corner |
| DIE_AREA, CORE_AREA | 124.8 x 120.96, core from (19.2, 18.9) to (105.6, 102.06) | core corners on the 0.48 um site grid and the 3.78 um rows; room for the PDN ring |
| PLACE_DENSITY | 0.35 | spread cells over the small core |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 at 0.48 in x and 0.42 in y |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 50, 100 | Liberty's fanout limit of 8 binds the tree too |
| FILL_CELLS, USE_FILL | sg13g2_fill_1 sg13g2_fill_2, 0 | no decap fillers, no metal fill |

The SDC (flow/constraint.sdc) sets cal_clk at 20 ns with 0.2 ns setup and 0.05 ns hold uncertainty, and a 5% derate early and late on cells and nets. The decisions arrive 0.2 to 6 ns after the rising edge, where SAE fires, through a sg13g2_buf_4. rst_n is asynchronous and has a false path: it clears the two stages of the reset synchroniser (rst_sync) at once, and its release reaches the other registers from the second stage on a falling edge of cal_clk, where their recovery and removal are timed. The outputs must settle 4 ns before the next rising edge, into 10 fF. The worst setup path is therefore a decision into a register on the falling edge, half a period after it was launched.

### Figures and how they are read

- route_violations is the detailed router's last "Number of violations" in 5_2_route.log. The script fails unless the markers in its DRC report (5_route_drc.rpt) number the same.
- The slack figures are sta's worst slack, max and min, over every path group, so recovery and removal from the synchroniser's second stage count too (18.331 and 0.503 ns at slow in run flow_sync).
- Each timing session fails on a missing ODB or SPEF, on an error in its log, and on any driver of a net that has no parasitics. The tree's dummy loads (clkload*) drive no net and are left out.
- Every run empties build/flow first, so no result of an earlier run is timed.

On a copy of the script without the flow, a missing DRC report, a report that disagrees with the log, a missing SPEF and a log without a violation count each stopped it with exit 1.

### Runs

CPU times are user plus system time from `/usr/bin/time`, on one thread (NUM_CORES=1, openroad -threads 1).

| Run | Command, commit | Figures | CPU time |
|---|---|---|---|
| flow_small | `flow/run_flow.sh`, first floorplan (core 76.8 x 75.6 um, 40% utilisation), before commit d927652 | 0 violations; setup 3.2135 / 3.5684 ns, hold 0.3699 / 0.1276 ns (slow / fast), timed directly after the annotation check was mended | 56.8 s |
| flow_final | `signoff sim signoff/secalis.toml flow --out build/sim/flow` at commit 0846084 | 0 violations; setup 2.8295 / 3.3989 ns, hold 0.3628 / 0.1249 ns (slow / fast); all five rows met | 56.8 s (53 s wall) |
| flow_repeat | `make -s flow`, same content | the same figures to the last digit | 55.8 s |
| flow_rc | flow_final's routed design, OpenRCX extraction scaled by 1.11 at slow and 0.89 at fast (adjust_rc), timed directly | setup 2.8126 / 3.4055 ns, hold 0.3643 / 0.1244 ns | a few seconds |
| flow_sync | `make -s flow` at commit c51b074, with the reset synchroniser and the false path from rst_n | 0 violations; setup 3.2618 / 3.5913 ns, hold 0.3647 / 0.1256 ns (slow / fast); the worst setup path is now a decision into a trim register, and rst_n's paths are gone | 58.8 s |

The bench takes about one CPU minute, well within the ten that the budget gives the logic and its flow together.

The larger core moved the ports further from the registers, which cost 0.38 ns of setup slack at slow. Hold at fast is the tightest figure (0.125 ns, a trim register onto itself through an inverter and an o21ai). The flow_rc run shows that the wires move it by less than 1 ps, because the nets are short.

### Open

- The bench times both corners on the flow's one OpenRCX extraction, which is nominal. A slow corner with maximum RC and a fast one with minimum RC would be closer to sign-off. flow_rc suggests the difference is under 20 ps here.
- rst_n's release goes through a two-stage synchroniser, so a release close to a falling edge of CAL_CLK can leave only the first stage metastable, with a cycle to resolve. No run shows that: the RTL runs have no metastability, and no transistor run of the routed controller was made.
- The port budgets count from the ideal clock edge at the cal_clk port, not from the mean arrival at the registers. With a 20 ns period and a tree of about 0.3 ns this leaves every port path with more than 2.8 ns of slack.
- The flow's own `make lvs` fails as installed and is not used. The routed controller is not yet placed in the macro's layout.
