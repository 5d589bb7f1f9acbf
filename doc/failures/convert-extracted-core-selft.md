# convert and testmode: no operating point with the extracted core

## What failed
The first whole run with the drawn core stopped the convert bench at tt and 80 C with "Transient op failed,
timestep too small, trouble with xcore.x267" (one Q2 unit). The same deck had passed at 80 C before mirror A
was resized, so the failure moved with small changes elsewhere.

## Cause
The extracted netlist calls npn13G2 without the schematic's `selft=0`, so every one of the 122 HBTs (76 working
and 46 dummies) carries a self-heating thermal node. A copy of the failing deck run alone reproduced the stop.
With `alterparam npn13g2 selft=0` and a reset before the first analysis the same deck found its operating
point and converted (code 230 at 80 C). A 1 TOhm shunt on every node instead carried 80 C through but then
stopped at 27 C and at slow, -20 C.

## Fix
The whole-circuit decks switch self-heating off with alterparam before their first transient, as the schematic
does. The reset must come first, because the co-simulated logic does not run after a reset that follows a
transient. The DC benches (trim, supply) and the core's own benches found their operating points with
self-heating on and are left as they are.
