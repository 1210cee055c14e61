# Failures met on the model branch

| Failure | Cause | Fix |
|---|---|---|
| Model split 18.2% above the transistors' at typical (first model bench run, linear wordline) | A straight wordline edge through the 30% and 70% points reaches VDD about 50 ps early, while the real edge slows near its top (1.06 V at +50 ps against 1.2 V), and the split is made within about 100 ps of the edge | The model follows the wordline as the transistor read drew it; 0.79% at typical |
| The bench stopped on "no current through the selected pass gate" | The current of the DL source at 10 mV below BL was taken with the wrong sign | pass_current = i(vdl_pass), the current into the source |
| Cell read current of 2.7 uA in place of about 60 uA at full wordline | In a DC sweep the bitcell settled at its metastable point (Q and QB both at 0.52 V); the nodeset on its storage nodes did not hold it | The current is taken from a transient with the cell set by .ic and the wordline ramped over 7 ns |
| Noise of 8.3 mV input-referred | The amplifier's operating point with SAE high is the end of the decision (INT and INTB at 49 mV, the pair in triode), not integration | INT and INTB are held 0.3 V below VDD by 1 H inductors, so .noise sees the integration bias point; 0.41 mV at typical |
| .meas with a level from $& failed in ngspice | ngspice takes no vector expression as the level of a when measure | The capacitance is measured in Python from the written waveforms |
| The data-line lag 0.2% off its known answer in the tests | An explicit step of the bitline against an exact step of the data line | Both lines solved per step: the charge sets the mean fall and the gap relaxes exactly |
| With the equalizer fault at fast_hot the model bench stopped on "no trim_step_mv in the log", which is no catch | The trim run is benches/trim.sp, whose input source drives BL0 and BLB0 through 1 kohm; the faulty equalizer shorted them while the precharge was off, the search was pinned at its end, and the deck printed no step | The model bench leaves column 0's 16 cells and precharge out of its trim run, so the step is the amplifier's own; the fault then reads 23.6% at fast_hot |
