# Trim step, attempt 3

Tail back at L 0.13u, trim unit W 0.6u, with a dummy unit (M163) so that both latch nodes carry
the same trim load.

- Figure: 2.07 mV at slow_cold, 3.66 mV at typical, 5.33 mV at fast_hot.
- The trim was then sized for the slow corners, and the rounding search holds the residual at
  half a step plus DNL at the fast ones.
- Run final: trim bench at the five corners (`doc/sense_amp.md`, Trim step attempts).
