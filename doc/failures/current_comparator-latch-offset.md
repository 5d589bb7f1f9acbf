# current_comparator: threshold offset of 6.5 LSB (1 sigma)

## What failed
With the comparator in the trim bench, its threshold at tt over 17 seeds had a sigma of 6.5 LSB at -20 C and
7.2 LSB at 80 C, from -10.4 to +13.3 LSB, against about 3 LSB in the spread budget. The nominal threshold is
0.51 to 0.60 LSB at every corner and temperature, as designed.

## Cause
The p-latch pair. Scratch runs of the trim deck with the kit's mismatch switched off (mm_ok=0) on one device
pair at a time, seeds 2 and 16 at tt and -20 C:

| mismatch on | seed 2 (LSB) | seed 16 (LSB) |
|---|---|---|
| every device | 11.1 | 9.9 |
| all but the p-latch pair | 0.84 | -0.01 |
| all but the n-latch pair | 11.2 | 9.0 |

The 1u x 4u PMOS pair carries the whole input current in reset and runs at a gm/I near 3.5 per volt, so the
threshold mismatch of the pair (4.5 mV um per device, over 2 um) becomes about 20 nA.

## Tried
Lengthening the pair and the dump diodes that copy its VSG halves the threshold mismatch for each doubling of L,
but the slower regeneration hands the n-latch a smaller signal at phi2 (design review D2):

| p-latch | seed 2 | seed 2, p-latch matched | seed 16 | seed 16, p-latch matched |
|---|---|---|---|---|
| 1u x 4u | 11.1 | 0.84 | 9.9 | -0.01 |
| 1u x 8u | 5.1 | 2.2 | 8.6 | -2.7 |
| 1u x 16u | 1.6 | 4.4 | 12.7 | -8.3 |

Scaling the n-latch with the p-latch helps less than the p-latch alone suggests. With a 1u x 8u p-latch and a
2u x 2u n-latch the threshold was 5.6 and 6.6 LSB on seeds 2 and 16. With 1u x 16u and 2u x 4u it was 3.2 and
6.4 LSB, and the nominal threshold at slow and -20 C fell to -0.54 LSB, outside the threshold budget. Its cause
was not looked into.

## Status
Open. The p-latch must be sized together with the n-latch (1u x 1u now, 7 mV um over 1 um) and the phi2 delay,
and the decision time checked at every corner. Until then the comparator is one of the two largest terms of the
untrimmed spread, with mirror B. Figures come from scratch copies of the trim deck (codes 0 and 255 only, the -20 C search),
run with ngspice on the schematic; they are not kept.
