# Failures: datasheet and drift

- Residual offset after a supply move: calibrated at 1.08 V and read at 1.32 V, 3 of 10 samples
  kept more than 5 mV (worst 5.63 mV, run drift). The trim capacitors are MOS gates, so a code is
  worth more at a higher supply, and a trim far from mid code leaves the difference. Not mended in
  the circuit. The datasheet asks for a RST_N pulse after a supply move of more than 80 mV.
- The first split plot showed a 400 mV bitline split at SAE. The generator took the pair with the
  largest split as the selected one, but every pair on the open row splits, and the selected one
  splits least because the data lines load it. The selected pair is now the one that matches the
  data lines at SAE.
