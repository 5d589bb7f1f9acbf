# trim bench: no DC solution with the comparator as load

## What failed
The first trim deck loaded the mirrors with the whole comparator, held in reset by phi = 0. The DC sweep over
temperature found no operating point at tt: gmin stepping and source stepping both failed, and ngspice fell back
to a transient operating point that ran for minutes without an answer. The deck then stood two PMOS diodes, a
20 kOhm resistor and a bias diode in for the comparator, so no mismatch run held the comparator at all.

## Cause
Open. The runs showed only that gmin and source stepping both failed at tt with the comparator as load and that
the sweep converged with the two diodes, the resistor and the bias diode in its place. The comparator holds an
n-latch and an SR latch with two stable states each, and no input selects one in reset, which we suspect but
did not show by a run. What was tried since is below: with the deck's present options the sweeps converge.

## Fix
The trim deck now holds the real comparator, fed by the mirrors' a and b outputs, with phi from a 1.2 V source
through 1 kOhm and the level shifter, as in the converter. With gear integration, a 1 TOhm shunt on every node and
a gmin of 1e-11 in the trim deck the ten DC sweeps converge at every corner and for all 60 seeds of the
three corners.

In the same run, and so on the same mismatch sample, a transient search finds the comparator's threshold at
-20 C and at 80 C. The DAC holds the code just below the ideal code, and a source through 10 MOhm into the B
mirror input sets I_B - I_A. phi rises every 200 ns as in a conversion. The run stops before each fall of phi,
reads the decision and moves the search current: outwards in doubling steps until the decision changes, then
by bisection to 1/8 LSB. The threshold is the mean of the two closest opposite decisions, with I_A and I_B read
at the comparator's ports in reset. The figures interpolate it linearly between -20 and 80 C and walk the SAR
with it, so the offset is in the codes before they are clipped.

The threshold is searched at two temperatures only, to keep a run near 2 min. Scratch copies of the deck that
searched at -20, 5, 30, 55 and 80 C (tt seed 2, slow seed 3, fast seed 1) found thresholds that move
monotonically by about 0.7 LSB over the range and stay within 0.16 LSB of the straight line between their
-20 and 80 C values, which is about 0.08 C after trim.

Three of 20 seeds at tt stopped on "timestep too small" in the core's Q1 at phi2's edge (samples 2, 8 and 16
of `signoff sim signoff/tustempsar.toml trim --corner tt --samples 20`). Tighter abstol and vntol carried
those three but failed on others. trtol=1, as the first cut's convert deck used, carried every case tried and all 60 runs
of the three corners. It makes the search about two thirds slower. One run (tt, sample 1, 16 comparisons)
takes 127 s at one thread on a quiet machine, and the 60 runs at three in parallel on a busy machine took
113 to 201 s each.

## The 80 C search with the direct signal path
With the comparator fed directly by the core and the DAC, 2 of 20 seeds at tt (samples 7 and 8 of `signoff sim
signoff/tustempsar.toml trim --corner tt --samples 20` at commit 99ad3fe) found no operating point for the
transient of the 80 C threshold search: dynamic and true gmin stepping and source stepping failed, with singular
matrix warnings on the base and collector nodes of the extracted core's HBTs, and the transient operating point
stopped on "timestep too small". The extracted core's HBTs carry self-heating, which the schematic switches off.
With `alterparam npn13g2 selft=0` at the start of the trim deck, as the whole-circuit and noise decks already
do, both seeds find their operating point and threshold in the run at commit cfa8d40. That self-heating is the
cause was not shown beyond this: the two seeds fail with it and pass without it.
