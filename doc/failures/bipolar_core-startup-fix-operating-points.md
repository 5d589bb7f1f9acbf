# bipolar_core: the start-up fix loses operating points at -20 C

## What failed
The start-up fix of the design-failure note on the start-up's slow pole (collector current 0.76 uA, half as many
output units, MK1 1u x 10u, CD1 34 um and CD3 20 um; drawn, LVS clean) is not in the circuit. ngspice lost the
signal path's operating points with it: the headroom deck at tt, 80 C, code 0xFF fell back to the transient
operating point, and the trim deck's first DC point at -20 C failed for tt seeds 7 and 13 and slow seed 4
(`signoff sim signoff/tustempsar.toml trim` and `headroom` on that core). With the points found, the trim deck's
threshold search then stopped on "timestep too small" in 9 of its 60 runs (a `signoff run
signoff/tustempsar.toml` of the fix core with the earlier search; that commit did not land).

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

## In the benches
- The trim deck runs in two passes (benches/two_pass.py). Pass 1 is the deck's circuit with a DC sweep of the
  temperature in 20 steps from 27 C to the deck's temperature, and ngspice's `wrnodev` writes every node voltage
  at its end; where the gmin steps lose the sweep's first point, it starts again from 50, 0 or 80 C. Pass 2 is
  the deck as written, with those voltages as `.nodeset`. The power-up deck cannot take them: its `uic` transient
  started from the nodesets and found no crossing of 0.5 LSB at any corner.
- Each comparison of the threshold search is a transient of its own from the operating point, which has no
  resume, and the hot search loads the circuit again with the core's voltages at the end of a path to 80 C,
  because one slow seed of the fix core lost its 80 C points from the -20 C nodesets. On the circuit
  (`signoff sim signoff/tustempsar.toml trim --corner tt --samples 0`, extracted core, with the trim deck of
  commit a0a393f against that of b9b779c) the thresholds moved from -0.123 / -0.031 to -0.130 / -0.100 LSB at
  -20 / 80 C, inside the search's 1/8 LSB, the trimmed error stayed 0.106 C, and the bench took 141 s instead
  of 170 s.
- The headroom deck reads each operating point at the end of a DC sweep of the temperature from 27 C, half a
  step past its end, because ngspice's rounding dropped the last point of a sweep that ends on it (27 to -20 C
  stopped at -17.65 C). On the circuit, in bare ngspice reruns of the deck of a tt headroom run (extracted
  core), the sweep gave 0.178492 V on the core's least device at -20 C against 0.178498 V from `op` in its
  place. Gmin steps by a factor of 3, as in the trim deck.
- The loop bench and the agreement bench's threshold search start from the nodesets of such a sweep of their
  own circuits.
- The noise bench's three `.noise` decks start from the nodesets of a path of their own circuits. The headroom
  bench takes a path to 27 C for each of its codes, starting again from 50, 0 or 80 C where the first start
  fails, and runs its deck once for each code with those nodesets. The power-up deck's three operating points
  each source a circuit with the nodesets of a path at their own code, and the `uic` transient sources the
  deck's circuit without nodesets, since `uic` starts from them. On the circuit (extracted core, commit
  f031430): headroom 0.178492 V at tt, as before; power-up wait 151.963 us at tt against the datasheet's
  152.0 us (commit 98dab2a, plain operating points); noise at tt white 1.568 / 1.802 LSB (least /
  greatest), slow 0.084 LSB, resolution 0.127 K (`signoff sim signoff/tustempsar.toml headroom`, `powerup`
  and `noise --corner tt`).

## The fix core again, with PCB widened
The fix left the ptat output's cascode 0.084 V above saturation at slow (code 0xFF, 80 C) and -0.048 V at the
crossing ss_passives_bcs, against the 0.1 V of our headroom row, in a sign-off run of the fix core that did not
land. The outputs run each mirror unit and each cascode unit at twice the current, so their saturation voltages
grew by about 40 %. The cascode's margin is about pcg + |Vth| - V(ptat), and PCB, the diode that sets pcg from
MY's current, sets the split between the units and the cascodes. The headroom bench on the schematic of the fix
core (`signoff sim ... headroom --schematic`, least margin of the core, V):

| PCB width | tt | slow | ss_passives_bcs | device at ss_passives_bcs |
|---|---|---|---|---|
| 0.5u (extracted) | | 0.084 | -0.048 | ptat output cascode |
| 0.7u | 0.191 | 0.177 | 0.114 | ptat output cascode |
| 0.75u | 0.173 | 0.160 | 0.144 | ptat output cascode |
| 0.8u | 0.157 | no operating point at 27 C | 0.156 | ptat output unit on pg3 |

With PCB 0.75u, redrawn (64,297 um2, LVS clean, `signoff run signoff/core.toml` SIGNOFF PASS), a `signoff run
signoff/tustempsar.toml` of the fix core (not landed) gave: start-up 11.8 / 16.6 / 12.1 us at tt / slow / fast,
loop margin 58.2 / 56.3 deg at tt / fast, settling residue 0.043 / 0.069 / 0.056 LSB, headroom 0.173 / 0.145 V
at tt / fast, code error 0.58 LSB at worst, analog power 86.5 uW at tt, the model against the transistors 0 LSB
at every corner, and both thresholds in all 60 trim runs. It lost operating points in these:

| bench | corner | what failed |
|---|---|---|
| loop | slow | gmin and source stepping and the transient fallback, in the op of the two cores |
| noise | tt, fast | transient fallback in the -20 C deck |
| headroom | slow | transient fallback in the temperature sweep |
| power-up | slow | transient fallback in the operating point it settles against |
| testmode | fast | "timestep too small" in X205, a Q2 unit, 1.04 us into the forced-code steps transient |
| trim | slow seeds 2 and 16, fast seed 18 | transient fallback (slow), "timestep too small" (fast), after both thresholds |

The loop bench then ran at slow from the nodesets of a temperature sweep: 60.0 deg (`signoff sim
signoff/tustempsar.toml loop --corner slow` on the same circuit). The start-up bench on the schematic gave
15.4 / 20.01 us at tt / slow, just over the limit at slow; why the schematic settles later than the extracted
core has not been looked into.

## PCB and the operating points
Bare ngspice runs of two decks of that sign-off run, with only PCB's width changed in the extracted netlist:
the loop deck's operating point at slow (followers off) and the noise bench's -20 C deck at tt.

| PCB width | loop deck, slow | noise deck, tt, -20 C |
|---|---|---|
| 0.5u | found by dynamic gmin steps | found by dynamic gmin steps |
| 0.6u | not run | found by dynamic gmin steps |
| 0.7u | found by dynamic gmin steps | lost: gmin and source steps and the transient fallback failed |
| 0.75u | lost: as above, the fallback ending in NaN | lost, as in the sign-off run |

The widths that the headroom needs, about 0.7u and up for 0.1 V at ss_passives_bcs, are where the points go. A
wider PCB sets pcg higher, nearer avdd less PCB's threshold, and the output cascodes then leave less room to the
mirror units along the solver's path from zero; that this is what the homotopy meets is a guess that no run has
tested.

## The fix core on the benches' paths
With the noise, headroom and power-up benches on paths of their own (commit f031430), the fix core with PCB
0.75u found the points that it had lost there (extracted core, `signoff sim signoff/tustempsar.toml` on that
circuit): noise at tt and fast, white 1.537 to 1.884 LSB, slow 0.080 LSB, resolution 0.122 / 0.126 K; headroom
0.160 V at slow; power-up wait 187.2 us at slow (173.4 us on the circuit in the datasheet's run).

What is left are stops of transients on "timestep too small", each naming a Q2 unit. `signoff sim ... testmode
--corner fast` stopped at 1.04321 us. Bare reruns of that run's steps deck, 16 runs that differ only in the
transient's step (4.86 to 5.16 ns, which ngspice's step ceiling follows):

| netlist in the steps deck | runs that stopped |
|---|---|
| fix core | 2 of 16, at 1.0432 and 1.0435 us (Q2 units X205 and X315) |
| core before the fix (extracted, commit 8e70677) | 0 of 16 |
| fix core, CD1 and CD3 back at 28 and 14 um | 1 of 16, at 1.0435 us |
| core before the fix, CD1 and CD3 at 34 and 20 um | 0 of 16 |
| fix core, 5 fF on the comparator's pab and pbb | 0 of 16 |
| fix core, 5 fF on the comparator's q and qb | 0 of 16 |
| fix core, 2 fF on pab, pbb, q and qb | 0 of 16 |

Saved to the stop, the nodes that moved most over its last five steps were the comparator's SR latch and the
p-latch's buffers (q from 3.10 to 2.13 V, pab from 1.64 to 2.03 V, with pa at 1.60 V as the p-latch resolved);
the core's nodes moved by microvolts. Single reruns with 2 fF on rst, late or rstb, or 2 fF more on the decision
load, ran through as well, so one run says nothing about a cause. A `signoff run signoff/tustempsar.toml` of the
fix core with 2 fF wire estimates on pab, pbb, q and qb, stopped after its first benches, then showed: convert
at slow, 80 C stopped at 3.055 us on "timestep too small" (a Q2 unit named), and trim slow seed 2 fell back to
the transient operating point in its hot threshold search, whose comparisons start from the circuit sourced
with the core's nodesets at the end of a path to 80 C. In a bare rerun of that deck (stdout unbuffered, so that
ngspice's notes fall in order), six comparisons at 80 C fell back, one fallback stopped on a singular matrix at
the internal node of interface_mirrors' rref (an rppd, the kit's r3_cmc model), and one transient stopped on
"timestep too small" at its first time point; the DC sweeps and the -20 C search solved. The power-up run at
slow that lost its point had printed r3_cmc's warning that V(i1,c) exceeded vmax on the comparator's rsb and
rdio_a. The same rerun with the kit's HBT wrapper copied and its substrate node tied to bn (a test, not the
kit) fell back five times instead of six. The wire estimates are not in the circuit.

Bare reruns of that convert run's 80 C deck at slow, 16 runs with the step from 4.76 to 5.24 ns but not the
5 ns of the run itself, all ran through (0 of 16). The stops are rare events that a change anywhere in the
circuit or the step moves from one deck to another; the testmode deck's 2 of 16 against 0 of 16 says little more
than that, and the runs above do not show whether the fix core makes them more likely.

## Next
With every bench's operating points on paths, PCB can stay at 0.75u for the headroom, and a gate of its own for
the ptat output's cascode is not needed for the points. The fix waits on the transient stops and on the trim
deck's hot search. Their cause is open. Leads: the stops sit where the comparator's p-latch resolves slowly; the
hot search's comparisons start from the core's nodesets alone, while the DAC and the comparator start from zero;
and the rppd resistors' internal nodes, where a fallback met a singular matrix and r3_cmc warned of voltages past
its vmax. The kit's HBT wrapper leaves each unit's substrate node s1 unjoined to bn, but tying it did not save
the hot search's points. After that, the full sign-off run, before the fix goes in.
