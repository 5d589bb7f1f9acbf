# convert and testmode: "timestep too small" at clock edges

## What failed
The whole-circuit runs stopped with "Timestep too small" within a nanosecond of a clock, reset or phi edge,
and printed no figure. The first run stopped at 100.57 ns, when rst_n rose, at tt and -20 C. Later runs stopped
at other edges for other corners and temperatures, and each change of a block moved the failure to another edge.
The element named changed from run to run: the comparator's bias, the core's ref and c1 nodes, a DAC switch gate,
Q1's first unit. The first cut carried the decks through with `trtol=1`, a 1 ns step ceiling, a 1 TOhm shunt on
every node and a junction gmin of 1e-11, at about 75 % more CPU time.

## Cause
The step control entered the comparator's phi2 delay detector with steps of 1 to 3 ns. As the ramp falls, det
rises through the threshold of the inverter behind it, and that inverter's output, detb, carried only the gate
and junction capacitance of two small devices. From the last accepted point Newton did not converge at any step
that ngspice tried, down to 6e-21 s. The element named in the message is the one whose convergence test failed
last, not the node that set the step. With the present blocks it was Q1's or Q3's first unit, or the decision
node. Every failure of the present blocks sat where phi2 falls; the early failures at rst_n and clock edges were
met with earlier versions of the blocks and were not run again.

Each run below is one temperature of the convert deck with the logic co-simulated, ngspice's default
truncation-error tolerance (`xtrtol=7`) and no step ceiling, so a failure shows within seconds. Every failure
sat 17 to 33 ns after phi rose, where phi2 falls at that corner.

| change, on top of the first cut's shunt and gmin | tt 27 C | other cases |
|---|---|---|
| none | stops at 424 ns | tt -20 C at 824 ns, slow 27 C at 2.43 us, fast -20 C at 218 ns; five of nine pass |
| 1 GOhm on each of the 15 nodes of the dummy stack on B | stops at 223 ns | |
| 1 GOhm on da and db | stops at 424 ns | |
| dummy stack removed, or dump switches and diodes removed | stop at 2.02 us | |
| comparator on its own ideal bias | stops at 421 ns | |
| comparator replaced by resistive loads | passes | |
| core replaced by ideal output currents | passes | |
| 5 fF on det, or on late | stop at 227 and 424 ns | |
| 5 fF on det, detb and late | passes | |
| 5 fF on detb alone | passes | all nine corner and temperature cases pass |
| 5 fF MIM on detb, shunt and gmin removed | passes | the four failing cases pass |

The runs rule out the nodes with no DC path that were suspected (the dummy stack, da and db). The DAC's dump
node at 0xFF was not the cause either, because the failures above come at code 0x80 and during conversions. A
looser abstol (1e-10) or backward Euler also carried the run through, but they hide the problem and cost
accuracy or three times the CPU time.

## Fix
detb gets a 5 fF MIM capacitor (cap_cmim, 1.8 x 1.8 um) in current_comparator. It lengthens the delay from phi
to phi2 by 0.17 ns (25.15 to 25.32 ns at tt and 27 C). The decks now run with
`method=gear reltol=1e-4 klu xtrtol=7`, without trtol=1, the step ceiling, the shunt or the larger gmin.
`xtrtol=7` is needed because XSPICE devices otherwise drop trtol to 1.

## With the logic as transistors
The benches now co-simulate the logic, but the convert deck was also run at tt with the gate netlist as the kit's
transistors, the detb capacitor in, and neither trtol=1 nor the step ceiling. With the first cut's shunt and
gmin, -20 and 27 C converted (codes 29 and 123) and 80 C stopped at 100.58 ns. Without them, 27 and 80 C
converted (codes 123 and 229) and -20 C stopped at 100.57 ns. Both stops are at the rise of rst_n, where no
comparator edge falls. In a one-temperature rerun of the -20 C case, 1 TOhm on the internal stack nodes of every
sg13g2_dfrbpq_1 removed the stop, and either half of those nodes was enough, so nodes inside the flip-flops that
float while RESET_B is low are involved. The cause of this stop is still open. We did not take it further,
because no bench runs the logic as transistors now.
