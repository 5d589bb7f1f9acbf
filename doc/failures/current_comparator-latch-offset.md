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

The figures above come from scratch copies of the trim deck (codes 0 and 255 only, the -20 C search), run with
ngspice on the schematic; they are not kept.

## Phi2 from the p-latch's regeneration
We tried to let phi2 fall as soon as the p-latch has resolved, with the ramp kept as a time-out (design review,
finding D2). A 0.5u x 2u PMOS on each of pa and pb fed a 1:1 bias copy, and a small PMOS on each sense node
pulled det high when either latch node had risen about 0.5 V, so the existing det chain ended phi2.

The detector never fired before the time-out. With the 1u x 8u pair below, the p-latch nodes were only 0.31 V
apart 20 ns after phi with 300 LSB on the inputs, and phi2 still fell from the ramp at 32 ns. Near the threshold
the p-latch cannot resolve on its own in any case, because the threshold is the input at which the p-latch
hands the n-latch just the n-latch's own offset. phi2 then always comes from the time-out, so the n-latch's share
of the offset is set by the p-latch gain reached at the time-out and not by a detector. With the 1u x 4u pair the
detector only added load on det and delayed phi2 by 2.4 ns. It is not kept.

## Longer pair, larger n-latch, longer time-out
What does move the offset is the pair's length, the n-latch's area and the time-out. The sizes tried were:

| device | was | now |
|---|---|---|
| p-latch pair and dump diodes | 1u x 4u | 1u x 8u |
| n-latch pair | 1u x 1u | 2u x 2u |
| ramp capacitor | 3.3u x 3.3u | 3.6u x 3.6u |

A longer pair lowers the threshold mismatch as 1/L at the same W/L, but headroom on nodes a and b limits W/L,
and the regeneration time constant grows with the gate area. At 1u x 8u the pair moves 0.5 V only after about
30 ns even with 300 LSB on the inputs. The time-out can grow only as far as the decision time at slow allows.

Scratch block bench of the comparator alone, ideal input currents through NMOS mirrors, 425 nA bias, tt, 27 C,
nine seeds each, threshold found to 0.25 LSB:

| p-latch | n-latch | ramp | sigma (LSB) |
|---|---|---|---|
| 1u x 4u | 1u x 1u | 3.3u | 4.6 |
| 1u x 4u, with detector | 1u x 1u | 3.3u | 6.3 |
| 1u x 8u, with detector | 2u x 2u | 4.0u | 3.2 |
| 1u x 8u, with detector, pair matched | 2u x 2u | 4.0u | 1.5 |
| 1.5u x 8u, with detector | 2u x 2u | 4.0u | 3.1 |

The seeds draw different devices in each variant, so nine seeds separate only large steps. With the 4.0u ramp
the n-latch decided 67 ns after phi at slow (ss, 3.0 V, -20 C, 0.5 LSB from the threshold), too close to the
70 ns the cycle allows, so the ramp is 3.6u. With it, and without the detector, phi2 falls 30 ns after phi at
tt and 38 ns at slow, and the n-latch decides at 55 ns in the slow case above.

The trim bench at tt over 20 seeds, with these sizes, gives:

| | -20 C | 80 C |
|---|---|---|
| sigma of the offset (LSB) | 3.86 | 4.86 |
| mean of the offset (LSB) | -0.10 | -0.07 |
| range (LSB) | -7.27 to 7.31 | -9.38 to 9.58 |

Seed 6 stopped at 80 C with "timestep too small" in the transient operating point, so the 80 C figures hold 19
seeds. It was not rerun, and whether the earlier sizes stop on it too was not checked. The nominal threshold,
in LSB, stays within 0.1 LSB of +0.5 LSB at tt and slow and reaches the edge at fast:

| corner | -20 C | 80 C |
|---|---|---|
| tt | 0.58 | 0.57 |
| slow | 0.56 | 0.52 |
| fast | 0.60 | 0.60 |

The convert bench gives a code error of 0.45 LSB at tt (0.47 before), 0.44 LSB at slow and 0.39 LSB at fast.
The testmode bench gives a decision step of 1 at tt and slow.

## Status
Open. With the sizes tried the offset sigma fell from 6.9 and 7.4 LSB to 3.9 and 4.9 LSB, but it is still above
the 3 LSB of the spread budget. The block keeps its 1u x 4u p-latch, 1u x 1u n-latch and 3.3u ramp for now,
because the new sizes were not yet run with mismatch at slow and fast, nor in the settling, noise and agreement
benches, and one seed stopped in the trim search. The hot end is worse, for a reason not looked into. Within this
topology the p-latch mismatch and its regeneration time trade against each other through the gate area, so a
further step needs a time-out that follows the latch's own time constant across corners, or a preamplifier
ahead of the latch. Until then the comparator and mirror B remain the two largest terms of the untrimmed spread.

The 20-seed figures come from `signoff sim signoff/tustempsar.toml trim --corner tt --samples 20 -j 3` on the
schematic (extracted bipolar core). The nominal thresholds come from copies of that deck with the
kit's mismatch switched off and the corner's models, supply and temperature. The block-bench figures come from
scratch decks that are not kept. Slow and fast were not run with mismatch, and the convert and testmode
benches only at the corners named.

## Later
The p-latch at the input is gone. The comparator now takes the core's and the DAC's currents directly, through
input cascodes, into a cross-coupled NMOS pair with 250 kOhm rppd in its sources, and a PMOS latch follows it
(design review, cases of the direct signal path). A scratch copy of the trim deck holding only codes 0 and 255
and the search, 16 seeds at tt on the schematic, gave a threshold sigma of 3.04 LSB at -20 C and 3.14 LSB at
80 C with the first sizes of that comparator; the trim bench's figures for the final sizes are in the design
review's spread by source.
