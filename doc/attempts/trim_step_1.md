# Trim step, attempt 1

The input pair went from W/L 7.5 to 9.6 (W 4.8u, L 0.5u) and the trim unit to W 0.3u, to narrow
the pair's overdrive spread over the corners.

- Figure: 1.60 mV at slow_cold, 2.90 mV at typical; fast_hot ran past the bench's +/-64 mV range.
- The ratio of typical to slow_cold stayed at 1.82, against 1.84 before.
- Run trim_v1: trim bench at slow_cold, typical and fast_hot, schematic amplifier
  (`doc/sense_amp.md`, Trim step attempts).
