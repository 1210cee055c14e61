# Notes of branch logic

## What was built

We added a reset test of the trim controller in Icarus and a planted controller polarity fault
on the logic bench. The RTL and its ports are unchanged.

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

## Runs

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

The whole faults check (`signoff run signoff/secalis.toml --only faults`) was not run, because the
other faults run the longer ngspice benches. The polarity fault was checked on a copy only, as
above.

## Open

- At an offset of exactly 0 ps, Icarus raises RST_N before CAL_CLK falls (CAL_CLK follows CLK
  through the gate), so that edge already counts as the first step. Only that order is simulated
  at the same instant. The 1 ps offsets on both sides cover the two orders.
- An unknown step counter reads as no match in Icarus, so the outputs stay known and only the
  never-finished guard catches it. Any other internal register that Icarus hides the same way is
  caught only if it stops the search.
- The faults check of signoff/secalis.toml should be run once with the new fault in place.
