# Signal path: operating points lost after the headroom changes

## What failed
The headroom changes (the comparator's lift at 890 kOhm, the DAC's 8u x 1u reference cascodes and the unit that
always feeds the dump) were first run together with a redesigned core (twice the collector current, 48 units on
pg2). A full `signoff run signoff/tustempsar.toml` of that circuit (commit 44be7bb) lost the operating point in
convert, agreement, testmode and noise at tt and 27 C, in settling and start-up at slow, and in 11 of the 60
trim seeds. In each lost DC point ngspice's dynamic gmin, true gmin and source stepping all failed, and its
transient fallback either stopped on "timestep too small" in the core's HBTs or, in the settling deck at slow,
"finished successfully" at a point whose dacref was 0.29 V off and still drifting, which read as a 42 LSB
residue.

With the core as drawn and the same headroom changes (commit a94e304) the same run lost one trim seed (slow
seed 11, first DC sweep at -20 C) and the start-up deck stopped at slow on "timestep too small" in a cold HBT of
the 100 us ramp's core, near 1.34 V of supply, once the loop capacitors had grown.

## Cause
Numerical, as far as the runs show. Op-only copies of the failing settling deck found one DC solution from
different starts (all nets from either working variant as a nodeset: direct Newton to the same point, ina within
12 uV), no floating node, and every DAC device saturated. Whether gmin stepping reached that point turned on
changes that do not touch the signal path: a nodeset on four nets of the phi2 delay, the SR latch's initial
state, the 46 dummy HBTs taken out, node damping or 300 iterations a step each decided it one way or the other.
The three changes only moved the homotopy's path. For slow seed 11 of the trim deck, an op at -20 C failed with
ngspice's gmin factor of 10 and solved with factors of 3 and 1.5. Why the HBT model stalls in the start-up ramp
without a shunt is open.

## Fix
- The trim deck steps gmin by a factor of 3 (`gminfactor=3`). RESULT_TRIM
- The start-up deck carries the 1 TOhm shunt and the 1e-11 gmin of the settling and trim decks. Its slow run then
  went through the ramp (13.3 us at slow on the core with the larger loop capacitors).
- The redesigned core is not in the circuit. Its start-up and margin targets are met by the drawn core with
  larger loop capacitors (note on the loop margin with the real loads), and its operating-point study, with a
  check that refuses any figure from ngspice's transient fallback, is kept for the next core change.

The gmin factor is a setting for these seeds and this circuit, not a cure. Earlier work on the trim deck saw
factors of 2, 3, 1.5 and 10 each fail on some seed where another solved, so a change of the circuit can again
move a seed onto a failing path. A deck that solves its own starting point first is the open remedy.
