# Sense amplifier branch: failures

- **The trim span was lopsided at slow_cold.** With the rounding load on INTB and nothing on INT,
  the trim bench (CAL low) gave -31.8 mV at code 0 and +27.1 mV at code 31 at slow_cold (run
  trim_v3). The off state of the rounding load still loads INTB. A unit of the same size on INT,
  held off with its channel at VDD, now balances it, and the span is -32.1 to +32.1 mV (run
  final).
- **A weaker tail stopped the fast_hot trim run.** With the tail at L 0.5u the trim bench at
  fast_hot stopped on a time step too small at 206 ns (run trim_v2). The tail went back to L 0.13u.
- **The trim bench's search pinned at fast_hot.** Once the step reached about 5 mV, the offset at
  codes 0 and 31 passed the 11-bit search's +/-64 mV, and no step was printed (run trim_v1). The
  trim bench and trim_range now search with 12 bits (+/-128 mV) at the same 0.0625 mV step.
- **Removing the controller's unused buffers drew new samples.** Mismatch is drawn in instance
  order, and the controller comes before the slice in the offset deck. Without its 16 unused
  buffers every sample had other draws on the amplifier (fast_hot sample 1 on the amplifier of
  main went from 5.5 to -22.6 mV, runs cmp_A and cmp_B), so the bench could not be compared sample
  by sample with its old form. The buffers stay.
- **A 2 ns print step stopped an offset sample.** slow_cold sample 5 stopped on a time step too
  small at 31.7 ns (run final). The offset bench keeps its 1 ns print step, with which a hand rerun
  of that sample ran through.
- **The cells as a capacitor left a sample on a time step too small.** With the 16 cells of column
  0 replaced by 6.8 fF a bitline, typical sample 17 of the offset bench stopped at 46.3 ns (run
  final_offset), and a hand rerun of that sample with the cells ran through. The cells are back,
  and all 200 samples ran (run final2).
