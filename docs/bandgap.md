# kc_bandgap: rules for parts not built yet

kc_bandgap (the current-mode sub-1 V reference of the thesis on sizing this
circuit with a geometric program) is not built yet. These rules come from
the second review of the plan (docs/review.md, R2-1 and R2-3) and hold for
the parts when they are built; each has its row in `signoff/pending`.

## Start-up (R2-1)

- The start-up stage releases only once the PNPs conduct (for example when
  N3, the emitter node of Q1, nears VEB), never on the current of a leg:
  with 4 uA a leg, Ra + Rb is about 310 kOhm, and at 1 uA a leg the taps
  sit near 0.31 V with the PNPs off; both taps are then equal and the OTA's
  offset alone sets the loop's direction.
- The start-up bench runs, besides the corner rows, the transient over the
  mismatch samples and with a forced OTA offset of each sign (of the order
  of the sigma budget, 6.5 mV / 17.8 = 0.37 mV at the input), at 0 and
  100 C; a run that settles with VREF out of its window voids, as a dead
  reference does (design review L3).

## Hand-over model (R2-3)

- VREF is the tap of the divider R3 = R3a + R3b fed by M3, so the block
  has an output resistance of the order of R3a || R3b (35 kOhm if M3 took
  the whole 17 uA, 150 kOhm at 4 uA). The Verilog-A model carries a fitted
  output resistance for each corner and temperature, not an ideal source.
- A test compares model and extracted netlist under a small DC load at the
  VREF pin, besides the unloaded 5 x 5 grid of model_err.
- The datasheet states the output resistance and the load that VREF may
  carry (and that it needs a buffer to drive a bias tree).
