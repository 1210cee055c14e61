# Drawn sense core: failures

Each entry is a failure met while drawing column_mux and sense_amp, with its cause and fix. The
DRC, LVS and extraction results come from `signoff run signoff/column_mux.toml` and `signoff run
signoff/sense_amp.toml` on the layout of that moment.

## Row generator (layout/rows.tcl)

- **Magic ran for nine minutes and stopped on a Tcl list overflow.** The track packer tried to put
  both halves of a pair (DL and DLB) on one track, and when their spans overlapped no track could
  ever hold them, so it added tracks without end. A pair now shares a track only when its spans are
  apart, and otherwise takes tracks t and t+2.
- **Half the column mux devices were missing, and LVS found BL2, BL3 and their bars shorted.** Every
  row was first generated at y = 0 and moved up afterwards. Magic drops a generated device that
  lands exactly on an equal instance, so the second read row and the second write row were never
  placed. Each row is now generated at a height of its own before it is moved into place.
- **Metal2 stubs 0.195 um wide (M2.a), Via1 and Via2 enclosures 5 nm short (V1.c, V1.c1, M3.c1).**
  Terminal positions from the generator's labels lie on a 2.5 nm grid, and both corners of a
  rectangle were rounded to 5 nm apart, which could cost one grid step. Terminals are snapped to
  5 nm first, and a rectangle is snapped as one corner and a size.
- **Metal3 tracks under the minimum area (M3.d).** A net with one terminal in a band got a track
  0.52 um long. Tracks now span at least 0.5 um between their end vias and overhang them by 0.16 um.
- **Tap pSD under the minimum area (pSD.k).** In rows of 0.15 um devices the tap's diffusion was
  sized from the row height and came out at 0.24 um2. Taps are now at least 0.6 um tall.
- **Metal1 notches of 0.17 um (M1.b) in the trim bank.** The source and drain stubs started 0.1 um
  below the contact centre, which on 0.15 um devices came within 0.17 um of the gate contact pad.
  The stubs now start at the contact centre.
- **Metal2 islands under the minimum area (M2.d).** Dummy gates tied on Metal1 kept the generator's
  Via1 and Metal2 pad. Tied dummies are now generated without the gate via.

## Column mux

- **The read row was 15 um wide, over the 10.4 um slice.** Its taps and the outer devices' wells
  fell outside the row's NWell (NW.b1, NBL.d, LU.a). The read and write pass gates now take two rows
  each, with two columns a row, and the generator stops with an error on any row wider than the
  slice.

## Sense amplifier

- **A trim inverter row overflowed and its taps fell out of the NWell.** LVS found the wells of six
  PMOS devices unconnected and DRC flagged NW.d and LU.a. The PMOS generator cell is 1.43 um wide
  with its well, and six of them did not fit. The trim inverters now take three PMOS and three NMOS
  rows, and the row gap is 0.3 um.
- **Metal1 spacing of 0.08 um (M1.b) in the SR latch.** The NOR stacks were two-finger devices with
  a gate contact a finger, and the generator places those contacts closer than the Metal1 space at
  L = 0.13 um. Each stack is now two single-finger devices with its middle node routed.
- **INT carried 61 fF of wiring and INTB 53 fF.** The trim bank sat at the top of the cell, 100 um
  from the input pair, so the INT and INTB spines ran the whole height. The bank now sits between
  the trim inverters and the input pair.
- **INT still carried 13 fF more than INTB (48 fF against 35 fF).** The ABBA input pair and latch
  pair put INT on the outer contacts, so its tracks were longer, and the VDD spine was placed next to
  the INT spine. The input pair is now a cross quad over two rows, the latch pairs and the trim rows
  are ABAB, so that each row mirrors onto itself with the halves swapped, a pair's tracks take the
  union of their mirrored spans, the supply spines run at the cell edges and SAE on the centre line.
- **INT carried 15.5 fF to VSS against 13.1 fF for INTB.** In each trim bank band the VSS track of
  the dummies was packed next to INT only. Pair halves now take tracks t and t+2, with the lower
  half alternating from band to band, and the dummies' gates are tied to their drains on Metal1, so
  no supply track is needed in the gate bands. INT and INTB now carry 28.1 and 27.5 fF.
- **The decision bench gave no value.** Its measures sat in a .control block, where `{vdd}` is not
  defined. They are now .meas lines in the deck.
- **SAE to DOUT took 0.72 to 1.62 ns on the extracted amplifier, against the 400 ps first set for
  the row.** The 400 ps had no basis: the schematic itself takes 531 ps at typical. The row now
  allows 2 ns, half of the 4 ns read access, which the extracted amplifier meets at every corner.

## Macro bench

- **The macro bench stopped at slow_cold on a time step too small at 7.84 ns** (`signoff sim
  signoff/secalis.toml macro --corner slow_cold`, extracted column_mux and sense_amp). Copies of
  its deck cut to 12 ns stopped the same way at sf_cold and ran on at typical, fast_hot and fs_hot.
  Right after the supply ramp the 256 bitcells sat at their metastable point and resolved
  together. The deck ran on with the schematic column_mux, so the extracted mux only tipped a
  fragile start. With every cell 50 mV off its metastable point (`.ic` with `uic`) the cut decks
  ran on at slow_cold and sf_cold. That change was withdrawn again, because main's bab3d5d starts
  the macro bench from an operating point with the array set, which removes the same joint
  resolution.
