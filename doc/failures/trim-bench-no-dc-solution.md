# trim bench: no DC solution with the comparator as load

## What failed
The first trim deck loaded the mirrors with the whole comparator, held in reset by phi = 0. The DC sweep over
temperature found no operating point at tt: gmin stepping and source stepping both failed, and ngspice fell back
to a transient operating point that ran for minutes without an answer.

## Cause
The comparator holds an n-latch and an SR latch, each with two stable states and no input that selects one in
reset. A DC sweep has no history to pick a state, so Newton iterations wander between them.

## Fix
In reset the comparator's switch joins a and b, and both currents flow into its p-latch pair, which then acts as
two PMOS diodes on avdd. The trim deck now loads the mirrors with that pair (the same 1u x 4u devices), a resistor
for the closed reset switch, and the comparator's bias diode on the core's bias output. The sweep converges, and
the trim figures at tt come out in under a minute (signoff sim of the trim bench at tt).
