# Trim step, attempt 4

The drawn amplifier with its trim unit at L 0.2u in place of 0.13u, after the balancing of INT
and INTB.

- Figure: 2.13 mV at slow_cold, 3.91 mV at typical, 5.79 mV at fast_hot, on the extracted
  amplifier.
- At ss and -20 C the step is 2.13 mV at 1.08 V and 3.65 mV at 1.32 V, so the supply range alone
  spreads it by 1.7 against the window's 1.5, because the inputs sit at VDD and the step follows
  VDD - VT.
- Run bal_trim: trim bench at the five corners (`doc/layout.md`, `doc/runs.md`).
