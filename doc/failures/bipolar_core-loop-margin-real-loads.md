# bipolar_core: loop margin below 55 degrees with the real loads

## What failed
With the start-up and loop benches loading the core with the comparator's input in reset, interface_mirrors
with the DAC behind it and the bias pins of both, the extracted core kept 54.6 deg of phase margin at tt (PTAT
loop) and 49.7 deg at fast (CTAT loop, PTAT loop 53.0 deg). Slow had 56.1 deg. That meets the specification's
45 deg but not the 55 deg that we design to (`signoff run signoff/tustempsar.toml` of commit a94e304 on this machine).

## Cause
Both loops cross over too close to the poles at the base and collector nodes, which the drawn wiring lowers
(747 fF on pg2, 206 fF on base, 194 fF on c2). The schematic gives about 10 deg more. The real loads moved the
margins by less than 0.1 deg against the diode stand-ins, so the shortfall was there before and the stand-ins
did not hide it.

## Tried, not in the circuit
CD1 grew from 28 x 28 um to 34 x 34 um and CD3 from 14 x 14 um to 20 x 20 um, in the schematic and in
layout/bipolar_core.py (commit 2ca2bac). The capacitors are open in DC, so no operating point moved. With the
extracted core (`signoff sim signoff/tustempsar.toml loop startup --corner tt,slow,fast --samples 0`):

| figure | tt | slow | fast |
|---|---|---|---|
| PTAT loop margin (deg), before / with the larger capacitors | 54.6 / 62.3 | 56.1 / 63.7 | 53.0 / 60.7 |
| CTAT loop margin (deg), before / with the larger capacitors | 54.9 / 68.3 | 59.8 / 72.2 | 49.7 / 63.6 |
| start-up (us), before / with the larger capacitors | 14.8 / 14.7 | 13.6 / 13.3 | 14.5 / 14.3 |

The start-up deck's 100 us ramp then stopped at slow on "timestep too small" in a cold HBT near 1.34 V of
supply, which a 1 TOhm shunt on every node carried through. In the sign-off run of that commit, two trim seeds
(fast seed 3 and slow seed 12) stopped on "timestep too small" in a Q2 unit during the threshold search's
transient, where the same seeds had solved with the smaller capacitors. The capacitors are back at 28 and 14 um,
and the 55 deg target stays open in signoff/pending until the search's transient carries every seed with them.
The search now runs each comparison as a transient of its own. With these capacitors in the start-up fix's
core (PCB 0.75u, extracted; commit 5478218, not on main), all 60 threshold searches of its `signoff run
signoff/tustempsar.toml` found both thresholds, and the loop margin was 58.2 / 56.3 deg at tt / fast; that run
lost the loop's operating point at slow, where `signoff sim signoff/tustempsar.toml loop --corner slow` on the
same circuit, with the loop bench's temperature path, gave 60.0 deg (design-failure note on the start-up fix's
operating points).

A core with twice the collector current and 48 units on pg2 instead of 77 also met both targets (start-up 9.2 us
at slow, margin at least 63.5 deg), but together with the headroom changes of the comparator and the DAC it lost
the operating points of many decks (note on the signal path's operating points).
