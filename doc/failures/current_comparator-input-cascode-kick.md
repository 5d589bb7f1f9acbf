# current_comparator: threshold moved by the inputs' unequal capacitance

## What failed
The first version of the comparator for the direct signal path, with the input cascodes' gates on the bias
node and no filter, gave a nominal threshold of +7.5 LSB at -20 C and -5.2 LSB at 80 C at tt, where +0.6 LSB
(the half-LSB current) was expected.

## Cause
The transient of the threshold search showed the port current of input b dipping by 73 nA and that of input a
by 13 nA for about 1 ns at the rise of phi. The ramp and detector copies that start at phi kick the bias node,
the cascodes' gates followed it, and both input nodes moved by about 1 mV. Input b carries the DAC's output
capacitance (40 to 76 fF with the code) and input a the core's (17 fF), so the same voltage step drew unequal
currents in the first nanoseconds of the window. The ratio of the two dips is the ratio of the capacitances.

With the gate filtered, 0.4 to 0.5 LSB remained. A scratch copy of the search deck with 60 fF added on input a
moved the threshold from 0.96 to 0.30 LSB at -20 C and from 1.00 to 0.47 LSB at 80 C, so the rest also came
from the unequal capacitance: the latch's common mode drifts by about 30 mV after the reset switch opens, and
the cascodes pass a part of it (their gds over gm) to their sources.

Making the NMOS half of the reset switch smaller, to cut its charge, moved the threshold the other way (1.19
and 1.43 LSB, and 1.20 and 1.79 LSB with a wider PMOS half).

## Fix
- The bias current enters at the cascodes' gate node and crosses a 600 kOhm rppd (Rlift) before the bias
  diode, and a 1 pF MIM holds that node. Rlift also lifts the gates 0.3 V, which the cascodes need at fast.
- A 40 fF MIM on input a (XCbalance) makes up most of the difference in capacitance.
- The cascodes are 8u x 2u, which raised their gain.

The nominal threshold is then 0.47 LSB at -20 C and 0.39 LSB at 80 C at tt. The figures come from scratch copies
of the trim deck that keep only codes 0 and 255 and the threshold search, run with `signoff sim ... --schematic`
at tt; they are not kept.
