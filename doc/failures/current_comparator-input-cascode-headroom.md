# current_comparator: input cascodes short of headroom, hot at code 0xFF

## What failed
The headroom bench of commit 419b10e on the circuit of 86e3524 (extracted core, schematic for the other blocks,
`signoff sim signoff/tustempsar.toml headroom --corner CORNER --samples 0 -j 1`) gave the input cascodes less
than 0.1 V beyond their saturation voltage at every corner, always at code 0xFF and 80 C.

| corner | cascode a (V) | cascode b (V) |
|---|---|---|
| tt | 0.051 | 0.053 |
| slow | 0.087 | 0.089 |
| fast | 0.014 | 0.016 |

## Cause
A cascode's drain sits at the latch's input node, which the input current lifts through the degeneration
resistors, and its source sits one VSG above its gate. Both work against the margin at code 0xFF and 80 C, where
the currents are largest and the VSG smallest. The gate stood only 0.3 V above the bias gate. In scratch copies of
the fast run with Rlift at 36 and 42 bends, the margin of cascode a went from 0.014 to 0.093 and 0.145 V, so
the lift sets it at about 9 mV a bend.

## Fix
Rlift has 42 bends instead of 27, which is 889 kOhm instead of 579 kOhm at tt and 27 C, and the lift is about
0.45 V. The input cascodes' least margin is now 0.183 V at tt, 0.220 V at slow and 0.145 V at fast, and 0.130 V
at the crossings (ff_passives_wcs). The higher input node takes the same amount from the core's PTAT output
cascode (0.48 to 0.35 V at slow) and from the DAC's cell cascodes, which then needed the fix in the note on the
DAC's cell cascodes. The settling residue moved from 0.074, 0.066 and 0.076 LSB to 0.050, 0.051 and 0.055 LSB at
tt, slow and fast with all three fixes. The trim bench at tt without mismatch
(`signoff sim signoff/tustempsar.toml trim --corner tt --samples 0 -j 1`) moved little between the circuits of
86e3524 and f8bb020: unclipped codes 24.86 and 225.13 to 24.91 and 225.23 at -20 and 80 C, comparator offsets
-0.133 and -0.038 LSB to -0.123 and -0.031 LSB, and trimmed error 0.104 to 0.106 C.

The figures after the fix come from `signoff sim signoff/tustempsar.toml headroom settling supply --corner
tt,slow,fast --samples 0 -j 2` and the same at the four crossings through crossings/crossings.toml, on the
circuit of commit f8bb020 (extracted core, schematic for the other blocks).
