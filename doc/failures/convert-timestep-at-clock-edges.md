# convert and testmode: "timestep too small" at clock edges

## What failed
The whole-circuit runs stopped with "Timestep too small" within a nanosecond of a clock, reset or phi edge,
and printed no figure. The first run stopped at 100.57 ns, when rst_n rose, at tt and -20 C. Later runs stopped
at other edges for other corners and temperatures (0.2003 us fast 27 C, 1.018 us fast -20 C, 0.835 us slow in
forced-code mode, among others), and each change of a block moved the failure to another edge. The node named
changed from run to run: the comparator's bias, the core's ref and c1 nodes, a DAC switch gate, Q1's first unit.

## Cause
Not isolated. Newton's iterations fail at every step size at those instants, which points at the edge itself
and not at one node: a bypass capacitor of 1 pF on bias or on ref in the bench changed nothing. The likely
reason is a nearly singular Jacobian while the logic, the level shifters and the comparator's latches switch
together and the analog nodes beside them carry tens of nanoamps.

## Fix
The decks now set, with the failing cases of the fast and slow corners rerun after each change:

| option | effect |
|---|---|
| `method=gear` | damps the latch edges |
| `rshunt=1e12` | 1 TOhm from every node to ground, at most 3.6 pA |
| `gmin=1e-11` | junction conductance, 7 pA at 0.7 V, 0.1 % of a Q2 unit's current |
| `itl4=100`, step ceiling 1 ns | more iterations and a shorter step at each time point |
| `trtol=1` | a tighter truncation-error bound, so the step entering an edge is small |
| `klu` | the faster sparse solver at this size |

Only `trtol=1` cured every failing case tried, at a cost of about 75 % more CPU time. Removing the shunt, a looser
reltol, more iterations (itl4=500) or trapezoidal integration each left at least one case failing. A 0.1 ns
step ceiling also passed, but took three times as long.
