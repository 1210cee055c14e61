# Trim step, attempt 2

As attempt 1, with the tail at L 0.5u in place of 0.13u, for a lower overdrive.

- Figure: 1.46 mV at slow_cold, 2.41 mV at typical, a ratio of 1.65.
- fast_hot stopped on a time step too small at 206 ns, and the decision slowed, so it was not kept.
- Run trim_v2: trim bench at the same corners (`doc/sense_amp.md`, Trim step attempts).
