# bipolar_core: code spread from mirror mismatch

## What failed
With the first sizing, 10 mismatch seeds at tt gave a code sigma of 17.6 at -20 C and 12.9 at 80 C. The
architecture allows about 6 codes, most of it for the npn13G2 saturation-current mismatch. The sigma of I_PTAT
alone was 4.5 %.

## Cause
Two parts of the core were far from matched:

- The base follower carried a standing current equal to IC, taken from a 1u x 2u NMOS copy. The base-current
  recovery subtracts that current again at the outputs, so its error entered I_PTAT at one half. A 1u x 2u
  sg13_hv_nmos in weak inversion has a current sigma near 10 %.
- The PMOS mirror units were 1u x 8u at about 50 nA, so they ran in weak inversion with a high gm/I. One
  percent of error in r moves the code by about 6 codes, so every mirror in the ratio must hold a few 0.1 %.

## Fix
The follower now carries IC/2 from a 2u x 40u pair (MSD, MS), so its error enters I_PTAT at one quarter. The
outputs take 3/4 of their PTAT share from the collector mirror and 1/4 from the follower's mirror, which
still adds back the base current. Every PMOS mirror unit is 0.5u x 40u. The PTAT loop's dominant capacitor grew
from 20 x 20 um to 28 x 28 um because the follower's gm halved. The code sigma is now 3.3 at -20 C and 3.6 at
80 C (10 seeds, tt).

Figures here come from schematic block benches run while the block was designed; those benches are not kept in
the repository, and the figures were not run again since.
