# Corner crossings: failures

- trim_step missed at slow_hot (1.66 mV), slow_fast_passives (1.28 mV), sf_hot (1.88 mV), fs_cold
  (1.83 mV) and fast_slow_passives (3.44 mV), trim bench, nominal, schematic. The step follows the
  input pair's overdrive, which the slow and cold points, the low supply and the fast and hot
  points move. It is the miss already pending at slow_cold and fast_hot, and the crossings do not
  widen it. Not mended here. The reworked amplifier's rounding search and scaled trim are the
  planned fix.
- trim_dnl read 0.261 step at fast_low (step 3-4) and 0.268 step at sf_hot (step 7-8), trim bench,
  nominal, schematic. Both lie within the reading error of those steps, up to 0.10 and 0.20 step,
  because the bench builds them from four and five readings at a search step of 0.0625 mV. Not
  mended here. Proposed: force codes 3 and 7 as well and read the two steps directly.
- The standby run at slow_fast_passives printed 0.0004 uA and was not judged, because signoff took
  the figure for one missing its prefix. The figure is right for ss at -20 C, and the standby bench
  of the crossings configuration now lists it in as_printed.
