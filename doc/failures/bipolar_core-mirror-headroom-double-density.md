# bipolar_core: mirror headroom at twice the pg2 current density

## What failed
With the collector current doubled and half as many pg2 units, each pg2 unit carries twice its old current
and its VSG rose by about 0.21 V at tt. With PCB at 0.5u x 28u the pg2 units kept only 0.13 V beyond saturation
at tt, 27 C (schematic operating point, core with its real loads), against 0.28 V before. Lowering pcg with PCB
at 0.5u x 40u gave the mirror units 0.18 V at slow, but then PC4 sat 12 mV inside saturation at fast.

## Cause
The cascodes share one gate, pcg. The pg2 units now need a lower pcg than the pg4 side, where P4 still runs at
the old density. PC4's drain is the diode gate pg4, so a lower pcg brings its source p4d down onto pg4.

## Fix
PCB is 0.5u x 34u, between the two, and PC4 has 1u x 4u units, which lifts p4d above pg4. The least margin
of any mirror unit or cascode is now 0.135 V at slow (the pg2 units), 0.19 V at tt and 0.12 V at fast (PC4),
0.13 V at fast with avdd at 3.0 V. The output units keep at least 0.14 V at slow.

These margins are the PSP model's vsat from `op` of a scratch deck of the schematic core with its real loads,
which is not kept in the repository.
