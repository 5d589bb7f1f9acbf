# interface_mirrors and current_dac: untrimmed code spread three times its budget

## What failed
The trim bench with 20 mismatch seeds at tt, slow and fast gave a code sigma of about 16 at -20 C and 17 to 19
at 80 C. The architecture allows 6 codes (1 sigma) and a 20-code guard at each end, so 6 of the 60 seeds clipped
at 0 or 255 and their trimmed error reached 7.0 C (tt), 8.8 C (slow) and 5.9 C (fast) against the limit of 2.0 C.

## Cause
A DC probe of the signal path, run with the same 20 seeds at tt, split the spread by ratio (1 sigma):

| ratio | sigma | codes |
|---|---|---|
| mirror A, I_A over I_PTAT | 2.0 % | 12 |
| mirror B, I_B over I_DAC | 2.0 % | 12 |
| dacref over I_REF' | 1.9 % | 9 |
| DAC offset over its reference | 0.74 % | 4 |
| core, I_PTAT over I_REF' | 0.87 % | 5 |

The mirror devices were 8u x 4u NMOS at 2 uA and the reference units 1u x 8u at 0.21 uA, all in weak
inversion, where the threshold mismatch enters the current at gm/I of about 25 per volt. The DAC's PMOS units
(2u x 8u) were in the same state.

## Fix
The A, B, ptat and dac devices of the mirrors are now 4u x 40u, the reference and dacref units 1u x 40u, and
every PMOS unit of the DAC and NMOS unit of its split stage 1u x 40u. All run near strong inversion. The same
probe now gives 0.25 % (A), 0.29 % (B), 0.53 % (dacref) and 0.25 % (DAC offset), and the trim bench with 20
seeds gives a code sigma of 6.3 to 6.4 at -20 C and 7.1 to 7.2 at 80 C. Every seed stays inside the codes and the
worst trimmed error is 1.31 C (fast, seed 3). The probe is a scratch deck and is not kept; the trim figures come
from `make mc SEEDS=20` on the schematic.
