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
Every PMOS unit of the DAC and NMOS unit of its split stage is now 1u x 40u, and the reference and dacref units
of the mirrors 1u x 40u, all near strong inversion. They carry DC bias only, so their gate area costs no speed.
The same probe gives 0.53 % for dacref and 0.25 % for the DAC offset.

The A, B, ptat and dac devices of the mirrors were first made 4u x 40u (0.25 % and 0.29 %), but node dac then
settled far too slowly: the settling bench left 42 LSB of a 64 LSB step after 95 ns. At 2u x 20u it still
left 10.6 LSB. They are now 2u x 8u, with a residue of 0.08 LSB at tt and slow and 1.26 % mismatch (B, probe at
tt). The trim bench with 20 seeds then gives a code sigma of 10.6 at -20 C and 10.9 to 11.3 at 80 C at the three
corners. Every seed meets the trimmed-error limit, the worst at 1.02 C (tt, seed 8), but the lowest code at
-20 C is 0 to 3 in the worst seed of each corner, so the guard is used up. A faster mirror input (a follower or
regulated diode on node dac) would let the A and B devices grow again.

The probe is a scratch deck and is not kept. The trim figures come from `make mc SEEDS=20` on the schematic, the
residues from the settling bench at tt.

Mirror A has since grown to 4u x 16u, because its input is static. Larger A devices moved the comparator's
threshold, as the note on the mirror A threshold shift records.

Mirrors A and B have since been removed from the signal path: the comparator takes the core's PTAT output and
the DAC's output directly (design review, cases of the direct signal path). The reference and dacref units are
now 2u x 80u.
