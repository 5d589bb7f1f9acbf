# Untrimmed spread: the hot end past 255 after the headroom changes

## What failed
After the headroom changes (comparator lift at 890 kOhm, DAC reference cascodes at 8u x 1u, one MSB unit always
feeding the dump), the trim bench's own row spread_hot_end read 256.66 codes at fast (mean 230.64 plus 3
sigma of 8.67, 20 seeds, `signoff sim signoff/tustempsar.toml trim --corner slow,fast,tt --samples 20` on
the circuit of commit a94e304 with the trim deck's gmin factor of 3), against at most 255. Before them it read 254.3 (mean 229.16, sigma 8.38, commit
e017777). The cold end moved the other way, from 0.44 to 2.25 codes at slow.

## Cause
The spread itself is thin, and the changes drew part of the seeds anew. The per-seed code at 80 C at fast moved by
-4.4 to +8.8 codes between the two runs, while the nominal codes at tt moved by 0.1 code (24.86 / 225.13 to
24.91 / 225.23). The added devices change the order in which the kit's mismatch draws fall on the netlist's
instances, so the comparator's and part of the DAC's draws of each seed are new. The mean of 20 seeds has a
standard error of about 1.9 codes, so a shift of 1.5 codes in the mean is no more than another draw. The room
between the two rows was 1.1 codes before (0.44 and 0.7) and is about 0.6 codes now, both much less than the
4 codes of room that the margin work designs for.

## Fix
None yet. The row stays in signoff/pending with its figure. The design for room (a larger HBT array, wider mirror
fingers or a smaller span, with the sigma of each source from the extracted and schematic netlists side by side)
is the next step of the margin work, and the DAC offset is not recentred for one draw of seeds.
