# interface_mirrors: a larger mirror A moved the comparator threshold

## What failed
Mirror A's input is static, so its devices were made larger for matching while B stayed at 2u x 8u. With
4u x 40u the nominal comparator threshold at 80 C fell from 0.56 to -0.02 LSB at tt and from 0.51 to -0.43 LSB
at slow, outside the 0.4 to 0.6 LSB that the code-error budget allows. With 8u x 32u it stayed at tt and fast
but fell to 0.43 and 0.38 LSB at slow.

| A devices | tt -20 / 80 C | slow -20 / 80 C | fast -20 / 80 C |
|---|---|---|---|
| 2u x 8u (as B) | 0.58 / 0.56 | 0.56 / 0.51 | 0.60 / 0.60 |
| 4u x 40u | 0.58 / -0.02 | 0.43 / -0.43 | 0.71 / 0.38 |
| 8u x 32u | 0.58 / 0.53 | 0.43 / 0.38 | 0.59 / 0.57 |
| 4u x 16u | 0.58 / 0.54 | 0.56 / 0.50 | 0.59 / 0.57 |

Thresholds in LSB, nominal, from the trim bench at `--samples 0`.

## Cause
Open. The runs in the table show that the shift grows with L at the same current and is largest where the A
device has the least saturation margin (80 C, and 3.0 V at slow), and that giving A the W/L of B removes it.
We suspect that the A output leaves saturation earlier than B while the p-latch swings node a, but no run has
shown that yet.

## Fix
Mirror A is 4u x 16u: four times B's gate area at B's W/L, so the same overdrive and saturation margin. The
threshold stays within 0.03 LSB of the 2u x 8u figures at every corner, and the nominal codes move by less
than 0.1 code. Its ratio sigma is given with the other sources in the design review.

Mirror A has since been removed: the core's PTAT output drives the comparator's input a directly.
