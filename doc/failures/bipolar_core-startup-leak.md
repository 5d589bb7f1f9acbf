# bipolar_core: start-up pull-up disturbed the running core

## What failed
The first core showed a kink in I_PTAT below about 10 C at tt. Between -20 and 10 C the code rose by about
1.1 codes per degree instead of 2, and I_PTAT at -20 C was 1.98 uA instead of 1.69 uA.

## Cause
The weak pull-up of the start-up node (PMOS, 0.5u x 50u, gate on vss) drew about 1 uA. When cold, MKILL could
not hold the kick node low against it, so kick sat at 0.56 V. MK1 and MK2 then pulled about 20 nA out of the
mirror gate and the cascode gate of the running core, which moved the collector current ratio.

## Fix
The pull-up is now 0.5u x 200u and MKILL 4 um wide. The kick node now stays within a few tens of mV of
ground at every corner, and MK1 leaks a few pA. The static start-up current is now 0.23 uA at 27 C (0.26 uA at -20 C).

Figures here come from schematic block benches run while the block was designed; those benches are not kept in
the repository, and the figures were not run again since.
