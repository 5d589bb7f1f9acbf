# current_dac: dump cascode in triode at code 0xFF

## What failed
The headroom bench of commit 419b10e on the circuit of 86e3524 (extracted core, schematic for the other blocks)
gave the dump cascode -0.014 V beyond its saturation voltage at tt and -0.082 V at slow, both at code 0xFF and
-20 C. At fast its least margin was 0.61 V.

## Cause
At code 0xFF every cell is steered to the output, so no current flows in the dump. The dump node then floats
and the cascode carries nothing, so its drain and source come together. The margin was short only at 0xFF; at
0x00, with every cell in the dump, it was 0.6 V or more at every corner. At fast the floating node happened to
leave 0.64 V at 0xFF, which leakage sets and nothing holds.

## Fix
One MSB unit with its cascode (XMkeep_src, XMkeep_cas) always feeds the dump, about 53 nA at tt. The dump
cascode's least margin is now 0.79 V at tt, 0.84 V at slow and 0.74 V at fast, and the keep-alive unit's own
cascode has 0.22 V at slow and 0.16 V at ss_passives_bcs.

The figures after the fix come from `signoff sim signoff/tustempsar.toml headroom settling supply --corner
tt,slow,fast --samples 0 -j 2` and the same at the four crossings through crossings/crossings.toml, on the
circuit of commit f8bb020 (extracted core, schematic for the other blocks).
