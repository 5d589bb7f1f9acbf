# bipolar_core: the start-up fix loses operating points at -20 C

## What failed
The start-up fix of the design-failure note on the start-up's slow pole (collector current 0.76 uA, half as many
output units, MK1 1u x 10u, CD1 34 um and CD3 20 um; drawn, LVS clean) is not in the circuit. ngspice lost the
signal path's operating points with it: the headroom deck at tt, 80 C, code 0xFF fell back to the transient operating point, and the
trim deck's first DC point at -20 C failed for tt seeds 7 and 13 and slow seed 4 (`signoff sim
signoff/tustempsar.toml trim` and `headroom` on that core). With the points found, the trim deck's threshold
search then stopped on "timestep too small" in 9 of its 60 runs.

## What the runs showed
Bare ngspice runs of op-only decks: the trim deck's circuit and options (KLU, gear, 1 TOhm shunt, gmin 1e-11, gmin
steps by 3), mismatch seeds at tt, operating points at -20 C with codes 0 and 255 (the extracted cores also at 80
C). The decks were written for these runs and are not kept in the repository. A point counts as lost when gmin and
source stepping both fail, whatever ngspice's transient fallback does after them.

| core in the decks | seeds with a lost point |
|---|---|
| extracted core before the fix | 0 of 20 |
| extracted core with the fix | 5 of 20 (all at -20 C) |
| extracted core with the fix, Sparse in place of KLU | 2 of 20 |
| schematic core before the fix | 0 of 16 |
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
stopped on "timestep too small" in X205 of the extracted netlist, a Q2 unit. On four failing seeds of the
schematic core with the fix, 1000 iterations a step (itl1, itl6), gmin at its default, the deck without noinit, or
abstol 1e-13 and vntol 1e-5 lost the same four points; without the 1 TOhm shunt the steps solved one, the
transient fallback two, and one was lost. On the same four seeds an operating point at 27 C was found by the gmin
steps, an operating point at -20 C right after it was lost again, and a DC sweep of the temperature from 27 C
down to -20 C reached -20 C on each (pg2 2.00 V), so the point exists and a path in temperature finds it. The
sweep leaves nothing to the next analysis: each operating point starts afresh.

The threshold search ran its comparisons in one transient that stopped before each fall of phi and resumed with
the next search current. On the extracted core with the fix, 9 of 60 runs stopped on "timestep too small" in
the Q2 array at the first step after a resume (tt seeds 4, 9, 10, fast seeds 3, 5, 9, 11, 12, 16), with ngspice
cutting the step to 1e-21 s without converging. Bare reruns of tt seed 4 (stopped at 317 ns): the same stop with
Sparse in place of KLU, abstol 1e-11, maxord 1, or an RC filter on the search source stopped too; a resume
without a change of the search current at that stop stopped too; the search current changed by a pulse 1 ns
after the resume in place of at it stopped too; trapezoidal integration ran through with thresholds of -51 and
-29 LSB. Stops 2 ns earlier, a 0.5 ns step ceiling, or reltol 1e-4 ran tt seed 4 through (thresholds -2.1228,
-2.1229 and -2.1230 LSB at -20 C), but reltol 1e-4 stopped tt seed 10 at its second resume: such changes move
the stops, they do not remove them.

## Cause
Open, for both. The op runs tie the lost points to the ptat output's mirror units drawn 21 in place of 42 (Pptat_ic
16, Pptat_ib 5; its cascode at 42 units lost points too) at -20 C, on the schematic as on the extracted core,
with the gmin steps' solution path as fragile as the design-failure note on the signal path's operating points
found it. Why that output moves the path is not known. The stalls after a resume need nothing but the resume
itself in the state of those runs, and why the Q2 array stops converging there is not known either.

## Tried, not in the circuit yet
- A deck run in two passes. Pass 1 is the deck's circuit with a DC sweep of the temperature in 20 steps from
  27 C to the deck's temperature, and ngspice's `wrnodev` writes every node voltage at its end; where the gmin
  steps lose the sweep's first point (2 of 60 trim seeds at 27 C), it starts again from 50 C. Pass 2 is the deck
  as written, with those voltages as `.nodeset`, and its first operating point then solves by direct Newton. The
  power-up deck cannot take them: its `uic` transient started from the nodesets and found no crossing of 0.5 LSB
  at any corner.
- The headroom deck with each operating point as the last point of a DC sweep of the temperature from 27 C. On
  the core of the circuit it gave 0.17849 V at tt against 0.17850 V from its `op`, the same device setting it.
  With the fix, at the crossings slow_cold_high and ss_passives_bcs, the sweep's first point needed gmin steps by
  a factor of 3, as in the trim deck; with the default factor both runs passed 30 minutes.
- The threshold search with each comparison a transient of its own from the operating point, which has no
  resume. On tt seed 1 the thresholds moved from -0.2229 / -0.1721 to -0.2344 / -0.2234 LSB at -20 / 80 C, inside
  the search's 1/8 LSB, and the trimmed error stayed 0.560 C. The 80 C comparisons lost their operating points
  for slow seed 2 when they started from the -20 C nodesets, and ran through when the hot search loaded the circuit
  again with the core's nodesets of a path to 80 C.
- With these, `signoff run signoff/tustempsar.toml` of the circuit with the fix found the operating points of
  the convert, testmode, loop, supply, settling (tt, slow), noise (slow, fast) and headroom benches, of the
  agreement bench at fast, and of 59 of the 60 trim runs (slow seed 2, before the hot search loaded its own
  nodesets). Its figures: start-up 12.56 us at tt (12.56 / 16.78 / 12.81 us at tt / slow / fast in an earlier
  run of the same core), loop margin 58.2 / 60.0 / 56.2 deg at tt / slow / fast, settling residue 0.043 / 0.068
  LSB at tt / slow, code error 0.58 LSB at worst, analog power 86.5 uW at tt, and the model against the
  transistors 0 LSB at fast. The run was stopped before its power-up and fault benches ended.

## Why it is not in the circuit
The same run's headroom bench found the ptat output's cascode at 0.084 V above saturation at slow (code 0xFF,
80 C), against the 0.1 V of our headroom row, which the circuit meets with 0.165 V; at the crossing
ss_passives_bcs (bcs passives and HBT, so more I_PTAT) the same cascode sat at -0.048 V, in triode. The
outputs now run each mirror unit and each cascode unit at twice the current, so their saturation voltages grew by
about 40 %, while the cascode gate pcg still leaves 0.6 to 1.1 V across the mirror units.

## Next
Move that room from the mirror units to the output cascodes (the cascode gate's diode PCB, or the outputs'
cascode widths), then run the headroom bench at the sign-off corners and the crossings, and the trim bench with
its 60 seeds, before the fix and the bench changes go in together.
