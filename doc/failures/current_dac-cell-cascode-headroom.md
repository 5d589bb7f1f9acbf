# current_dac: cell cascodes short once the comparator's inputs were lifted

## What failed
With the comparator's Rlift at 42 bends and the dump's keep-alive unit in place, the headroom bench at the
crossing ss_passives_bcs (ss, 3.0 V, bcs passives and HBT;
`signoff sim crossings/crossings.toml headroom --corner ss_passives_bcs --samples 0`, extracted core) gave the
MSB cells' cascodes 0.093 V beyond their saturation voltage at code 0xFF and -20 C. At slow they had 0.149 V,
against 0.280 V before the lift.

## Cause
A cell's cascode has its source one VSG above dacref and its drain at the comparator's input b through the
steering switch. The lift raised input b and took the cascodes' room. In scratch copies of the slow run, the
margin went from 0.280 V at 27 bends to 0.201 V at 36 and 0.149 V at 42. The cells' sources, between avdd and
the cascodes, had 0.43 V at slow and 0.37 V at fast.

## Fix
The four reference cascodes that set dacref are 8u x 1u instead of 2u x 2u. Their smaller VSG puts dacref about
70 mV higher and hands that much of the sources' room to the cascodes. The cells' cascodes now have 0.215 V at
slow and 0.161 V at ss_passives_bcs, and the sources 0.340 V at slow and 0.284 V at fast.

The figures after the fix come from `signoff sim signoff/tustempsar.toml headroom settling supply --corner
tt,slow,fast --samples 0 -j 2` and the same at the four crossings through crossings/crossings.toml, on the
circuit of commit f8bb020 (extracted core, schematic for the other blocks).
