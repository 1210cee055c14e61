# Controller flow

The trim controller (rtl/trim_calibrator.sv) goes through the stock ORFS flow for ihp-sg13g2 by one script, flow/run_flow.sh. Yosys reads the SystemVerilog with its built-in slang frontend (SYNTH_HDL_FRONTEND = slang), and the flow then runs floorplan, placement, clock tree, routing and the final report in build/flow. The script then times the routed design with OpenROAD twice, once with the slow and once with the fast Liberty, on the flow's own 6_final.spef from OpenRCX, and prints five figures. `make flow` runs it, and the bench `flow` in signoff/secalis.toml calls `make -s flow`.

The routed controller has 25 registers and 167 cells (2346 um2) in a core of 86.4 by 83.2 um, at 33% utilisation. The registers act on the falling edge, so the flow places an inverter beside each register after the tree. The tree has five buffers.

## Settings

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

The SDC (flow/constraint.sdc) sets cal_clk at 20 ns with 0.2 ns setup and 0.05 ns hold uncertainty, and a 5% derate early and late on cells and nets. The decisions and rst_n arrive 0.2 to 6 ns after the rising edge, where SAE fires, through a sg13g2_buf_4. The outputs must settle 4 ns before the next rising edge, into 10 fF. The worst setup path is therefore a decision into a register on the falling edge, half a period after it was launched.

## Figures and how they are read

- route_violations is the detailed router's last "Number of violations" in 5_2_route.log. The script fails unless the markers in its DRC report (5_route_drc.rpt) number the same.
- The slack figures are sta's worst slack, max and min, over every path group, so recovery and removal on rst_n count too.
- Each timing session fails on a missing ODB or SPEF, on an error in its log, and on any driver of a net that has no parasitics. The tree's dummy loads (clkload*) drive no net and are left out.
- Every run empties build/flow first, so no result of an earlier run is timed.

We checked by hand, on a copy of the script without the flow, that a missing DRC report, a report that disagrees with the log, a missing SPEF and a log without a violation count each stop it with exit 1.

## Runs

CPU times are user plus system time from `/usr/bin/time`, on one thread (NUM_CORES=1, openroad -threads 1).

| Run | Command, commit | Figures | CPU time |
|---|---|---|---|
| flow_small | `flow/run_flow.sh`, first floorplan (core 76.8 x 75.6 um, 40% utilisation), before commit d927652 | 0 violations; setup 3.2135 / 3.5684 ns, hold 0.3699 / 0.1276 ns (slow / fast), timed by hand after the annotation check was mended | 56.8 s |
| flow_final | `signoff sim signoff/secalis.toml flow --out build/sim/flow` at commit 0846084 | 0 violations; setup 2.8295 / 3.3989 ns, hold 0.3628 / 0.1249 ns (slow / fast); all five rows met | 56.8 s (53 s wall) |
| flow_repeat | `make -s flow`, same content | the same figures to the last digit | 55.8 s |
| flow_rc | flow_final's routed design, OpenRCX extraction scaled by 1.11 at slow and 0.89 at fast (adjust_rc), by hand | setup 2.8126 / 3.4055 ns, hold 0.3643 / 0.1244 ns | a few seconds |

The bench takes about one CPU minute, well within the ten that the budget gives the logic and its flow together.

The larger core moved the ports further from the registers, which cost 0.38 ns of setup slack at slow. Hold at fast is the tightest figure (0.125 ns, a trim register onto itself through an inverter and an o21ai). The flow_rc run shows that the wires move it by less than 1 ps, because the nets are short.

## Open

- The bench times both corners on the flow's one OpenRCX extraction, which is nominal. A slow corner with maximum RC and a fast one with minimum RC would be closer to sign-off. flow_rc suggests the difference is under 20 ps here.
- rst_n is timed as an input synchronous to CLK, released at most 6 ns after a rising edge. The macro's RST_N comes from outside and the controller has no synchroniser of its own, so a release close to a falling edge of CAL_CLK is not covered by these figures.
- The port budgets count from the ideal clock edge at the cal_clk port, not from the mean arrival at the registers. With a 20 ns period and a tree of about 0.3 ns this leaves every port path with more than 2.8 ns of slack.
- The flow's own `make lvs` fails as installed and is not used. The routed controller is not yet placed in the macro's layout.
