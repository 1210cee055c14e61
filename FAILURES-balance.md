# Balanced sense amplifier: failures

Each entry is a failure met while balancing INT/INTB and LAT/LATB in the drawn sense amplifier,
with its cause and fix. Capacitances are totals from the extracted netlist of `signoff run
signoff/sense_amp.toml` on the layout of that moment.

## Layout

- **INTB carried 1.1 fF more coupling to TAIL than INT.** The centre spine slot was held by SAE and
  CALB, so the TAIL spine went to the first free slot at 6.6 um, beside the INTB spine, and in the
  upper input pair band the TAIL track was packed straight above the INTB track. TAIL now has a
  second spine mirrored about the centre (`rows::twin`), and INT/INTB are a guarded pair whose
  tracks keep an empty track on their outer sides. TAIL then couples 1.32 fF to INT and 1.50 fF to
  INTB.
- **With the guard on the upper side only, INTB still saw 0.46 fF more VSS, and LATB 0.6 fF more
  than LAT.** The lower half of a guarded pair kept its neighbour below, and in the input pair and
  cross pair bands that neighbour was TAIL or VSS for one half only. The guard now keeps the tracks
  below and above the pair empty.
- **Moving INT and INTB to alternate bands by the band index left INTB's riser across the VSS
  track in both the input pair band and the cross pair band.** The band index gives the same flip to
  the contact and gate bands of one channel, and which half came first in a band depended on the
  x order of its terminals. A guarded pair now alternates on a count of its own bands, in the order
  the pair is given, so each half lies above the other equally often. INT and INTB then carry 34.13
  and 33.87 fF.

## Simulation set-up

- **The first trim run stopped at once on `d_cosim failed to load simulation binary`.** The
  worktree had no `build/rtl`, and the trim search is co-simulated. `make netlists rtl generated
  layout` must run before the secalis benches.
- **A comparison run of main's layout gave the same figures as the balanced one.** The scratch
  copy took the worktree's build folder, whose GDS was newer than main's layout scripts, so `make
  layout` kept the balanced GDS. The GDS was removed and rebuilt, and the run repeated.
