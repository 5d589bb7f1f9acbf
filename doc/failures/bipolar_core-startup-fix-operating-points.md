# bipolar_core: the start-up fix loses operating points at -20 C

## What failed
The start-up fix of the design-failure note on the start-up's slow pole (collector current 0.76 uA, half as many
output units, MK1 1u x 10u, CD1 34 um and CD3 20 um; drawn, LVS clean, start-up within 13.6 us on its extracted
layout) is not in the circuit, because ngspice lost the signal path's operating point with it: the headroom deck
at tt, 80 C, code 0xFF fell back to the transient operating point, and the trim deck's first DC point at -20 C
failed for tt seeds 7 and 13 and slow seed 4 (`signoff sim signoff/tustempsar.toml trim` and `headroom` on that
core).

## What the runs showed
Bare ngspice runs of op-only decks: the trim deck's circuit and options (KLU, gear, 1 TOhm shunt, gmin 1e-11, gmin
steps by 3), mismatch seeds at tt, operating points at -20 C with codes 0 and 255 (the extracted cores also at 80
C). The decks were written for these runs and are not kept in the repository. A point counts as lost when gmin and
source stepping both fail, whatever ngspice's transient fallback does after them.

| core in the decks | seeds with a lost point |
|---|---|
| extracted core of the circuit | 0 of 20 |
| extracted core with the fix | 5 of 20 (all at -20 C) |
| extracted core with the fix, Sparse in place of KLU | 2 of 20 |
| schematic core of the circuit | 0 of 16 |
| schematic core with the fix | 5 of 16 |
| schematic core, only the Q3 bias at half the units | 0 of 16 |
| schematic core, only R1 in 4 segments (twice the current) | 0 of 16 |
| schematic core, only the three outputs at half the units | 5 of 16 |
| schematic core, only the ptat output at half the units | 2 of 8 |
| schematic core, only the ref output, or only the bias output, at half the units | 0 of 8 each |
| schematic core with the fix, PCptat back at 42 units | 4 of 16 |
| extracted core with the fix, MK1 back at 1u x 1u | 3 of the 4 failing seeds tried |
| extracted core with the fix, R1 back at 8 segments | 4 of the 4 failing seeds tried |

In the dump of a lost point (tt seed 7, extracted core with the fix) every node voltage was NaN; the fallback
stopped on "timestep too small" in Q1 or a dummy HBT of the core. On four failing seeds of the schematic core with
the fix, 1000 iterations a step (itl1, itl6), gmin at its default, the deck without noinit, or abstol 1e-13 and
vntol 1e-5 lost the same four points; without the 1 TOhm shunt the steps solved one, the transient fallback two,
and one was lost. In earlier runs gmin steps by 2 or 5 solved tt seed 13 of the extracted core with the fix. On
the same four seeds an operating point at 27 C was found by the gmin steps, an operating point at -20 C right
after it (no reset) was lost again, and a DC sweep of the temperature from 27 C down to -20 C reached -20 C on
each (pg2 2.00 V), so the point exists and a path in temperature finds it. The sweep leaves nothing to the next
analysis: an operating point at -20 C and code 0 right after it was lost again on all four seeds, as each
operating point starts afresh.

## Cause
Open. The runs tie the lost points to the ptat output's mirror units drawn 21 in place of 42 (Pptat_ic 16,
Pptat_ib 5; its cascode at 42 units lost points too) at -20 C, on the schematic as on the extracted core, with the
gmin steps' solution path as fragile as the design-failure note on the signal path's operating points found it.
Why that output moves the path is not known: with the whole fix its current and its units' current density are the
circuit's, with that output alone halved its current halves, and both lose points.

## Next
The fix needs operating points that hold for all 60 trim seeds and every deck before it can go in: either a way to
the operating point that does not hang on the gmin steps' path, such as the sweep in temperature from 27 C with
its solution written out (ngspice's wric) and given to the transients as their initial condition, or that output
drawn so that the points hold.
