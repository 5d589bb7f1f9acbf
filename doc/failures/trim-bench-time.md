# trim bench: four minutes a run, most of CI's time

## What failed
The trim bench runs 20 seeds at each of three corners, and each run took 205 to 276 s at one thread (one run at
tt, timed in the deck: 276 s). The 60 runs were about 250 of the 346 CPU-minutes of a whole CI run, and CI took
51 min on 8 cores against the 30 min that the specification aims at.

## Cause
Timed in the deck and in scratch copies of it at tt, nominal:
- The deck read its DAC weights in ten DC sweeps over temperature, one for each code (0, each bit alone, 255).
  Each sweep followed a reset and solved its first operating point from zero, 5 to 9 s each, about 107 s of the
  ten sweeps' time; the 21 temperature steps after it took about 2 s.
- The threshold search's 200 ns segments ran at reltol=1e-4 and trtol=1, about 11 s a comparison, and its two
  transient operating points about 6 s each.

What was tried on the way, with what each run showed:
- One sweep with the code as an inner DC source over an outer temperature sweep: ngspice solves the operating
  point of every outer step again, and the run took 127 s.
- A larger DC iteration limit (itl2=200) to avoid gmin stepping: slower, not faster.
- One sweep over temperature with the code following the temperature through B-sources: each temperature
  step costs about 0.17 s whatever the code. A step to or from bit 7 alone found no operating point by Newton
  at some temperatures and fell back to gmin stepping (about 6 s each); so did every step out of code 255,
  whose dump node carries no current.

## Fix
One DC sweep from -20 to 82.5 C in 2.5 C steps reads code 0 on the 5 C grid and one code between two grid
points: bits 0 to 6 alone, then code 127, from -20 to 20 C and again from 40 to 80 C. The figures take each
reading's share of the full span I_B(255) - I_B(0) linearly between its two grid temperatures, and bit 7 as the
span less code 127's share; DC superposition holds to 5 digits (at -20 C, tt: I_B(127) + I_B(128) - I_B(0) =
I_B(255) = 2.45558 uA). Code 255 has a sweep of its own on the 5 C grid. Two operating points from zero
remain instead of ten.

The search aims in the measured I_B - I_A: each comparison shows how far the measured difference lay from the
aimed one (the DC estimate of the B input's voltage is off by up to a quarter LSB), and the next aim takes it
out. The cold search starts with a 1 LSB step, the hot one, which starts at the cold threshold, with a quarter
LSB. The search runs at reltol=3e-4 with trtol=1, and the deck solves with KLU.

`signoff sim signoff/tustempsar.toml trim --corner slow,fast,tt --samples 20 -j 8` at commit e017777: all 60
seeds found both thresholds, in 12.2 comparisons a run on average; a run took 100 to 174 s, mean 139 s, eight
at a time on 8 cores (about 250 s before). The rows of that run: worst trimmed error 0.79 C (slow, seed 14),
mean less 3 sigma of the -20 C code 0.44 at slow, mean plus 3 sigma of the 80 C code 254.3 at fast.
The worst trimmed error of the old deck's CI run, 1.07 C at fast seed 5, reads 0.57 C here. The old deck,
run on that seed, gives 1.07 C again: the bit weights of the two decks differ by at most 0.006 LSB at -20, 0,
25, 60 and 80 C, but that seed's -20 C code sits 0.009 LSB from an edge in the old deck's figures and 0.007
LSB on the other side in the new one's, so the walk gives 45 against 44, and one code at -20 C is 0.5 C of
trimmed error. The old deck took 469 s on that seed, on the same shared machine.

## Two failures on the way
- The first cut of the search ran at the default trtol. A nominal run at tt passed, but 18 of 20 seeds at
  slow (`signoff sim signoff/tustempsar.toml trim --corner slow --samples 20`) stopped on "timestep too small"
  in the extracted core's HBTs (ngspice named X267 or X377, the first instance of the Q2 and of the Q1 array),
  4.5 to 5.3 ns after phi fell or about 35 ns after it rose, where phi2 falls. trtol=1, as the old deck had, carried seeds 1, 2, 10 and 13; with it,
  seed 10 at 80 C still stopped once with the SPARSE solver and passed with KLU and with a 0.5 ns step
  ceiling. A larger transient iteration limit (itl4=100) with the default trtol passed seed 10 but failed
  seed 2 at -20 C, with or without a 4 ns step ceiling. Why the core's HBTs stall there is open.
- The DAC's code came from a B-source on a node named code. The control section's vectors share the
  namespace of the transient's node voltages, so the search's held code became the waveform v(code) and the
  search level a vector of a few hundred equal values; `alter` took it while it was short and refused it
  ("alter: too many args") once it was long, so the search stopped moving its current. The node is now
  dac_code.

## Search settings against each other
Slow seed 10, KLU, trtol=1 in the search: reltol=1e-4 finds the thresholds at 1.3868 and 1.2229 LSB in 184 s;
reltol=1e-3 at 1.3526 and 1.1888 LSB in 134 s. Over 60 seeds reltol=1e-3 lost 6 runs to "timestep too small",
and tt seed 5 and fast seed 4 moved by 0.25 and 0.17 LSB against reltol=1e-4; reltol=3e-4 moved them by less
than 0.001 LSB and took 172 and 208 s against 211 and 252 s (all on a shared 8-core machine).
