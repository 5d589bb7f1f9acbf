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
seed 11, first DC sweep at -20 C).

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
- The trim deck steps gmin by a factor of 3 (`gminfactor=3`). With it all 60 runs of `signoff sim
  signoff/tustempsar.toml trim --corner slow,fast,tt --samples 20 -j 7` (circuit of commit a94e304) found their
  operating points.
- The start-up deck stopped only with the larger loop capacitors, which are not in the circuit (note on the loop
  margin with the real loads). A 1 TOhm shunt on every node carried it through the ramp there, and the
  signal-path decks' gmin of 1e-11 beside the shunt did not.
- No figure may rest on the transient fallback. The whole-circuit, noise and loop benches treat "transient op"
  in ngspice's output as a failure, as the headroom bench does, and `measure.py` refuses a trim, settling or
  supply log that shows it. Applied to the logs of the 44be7bb run, the check fails 9 of the 11 lost trim
  runs, the convert, agreement, testmode and noise runs at tt and the settling run at slow, and none of the runs
  that passed.
- The redesigned core is not in the circuit. The drawn core meets the start-up target with its real loads, and
  the margin target stays open (note on the loop margin with the real loads).

The gmin factor is a setting for these seeds and this circuit, not a cure. Earlier work on the trim deck saw
factors of 2, 3, 1.5 and 10 each fail on some seed where another solved, so a change of the circuit can again
move a seed onto a failing path. A deck that solves its own starting point first is the open remedy.
