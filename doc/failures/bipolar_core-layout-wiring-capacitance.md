# bipolar_core layout: wiring capacitance slowed the start-up and cut the loop margin

## What failed
The first drawn core passed DRC and LVS, but the benches on its extracted netlist missed two rows at tt. The
start-up bench gave 25.5 us (row: at most 20 us, schematic 7.3 us) and the loop bench gave a phase margin of
23 deg in the CTAT loop and 41 deg in the PTAT loop (row: at least 45 deg, schematic 66 deg). Moving the array
next to the buses brought the margin to 54 deg, but the start-up then took 56 us.

## Cause
Every pin was routed up to a Metal3 track of its net above its row, at 0.5 um pitch, and every track ran to
the buses at the right edge. Nets that appear in every row of the mirror block therefore ran the whole block
width about 30 times: pg2 had 1.5 pF of wiring, pg4 0.9 pF and ptat_sum 0.9 pF. In the first floorplan the
array's nets also crossed the block twice to reach the NMOS row (base 441 fF, c2 451 fF, c3 317 fF, base3
260 fF).

Runs of the extracted decks with the wiring capacitors of chosen nets taken out located it:

| wiring removed | PTAT margin (deg) | CTAT margin (deg) | start-up (us) |
|---|---|---|---|
| none (first floorplan) | 41.4 | 23.2 | 25.5 |
| base3 | 41.7 | 53.3 | |
| c3 | 44.6 | 59.1 | |
| base | 59.7 | 24.0 | |
| c1, c2 | 55.4 | 24.2 | |
| every net | | | 9.6 |
| none (array beside the buses) | 54.0 | 54.7 | 56.4 |
| pg2, pg3, pg4, pcg | | | 20.3 |
| those and the mirror drains | | | below 1 |

Self-heating, which the extracted netlist switches on again (its npn13G2 instances lose `selft=0`), made no
difference (25.49 us with and without).

## Fix
The array sits at the right, next to the buses, with its tracks at 0.8 um pitch, and the NMOS devices on the
array's nets are placed at the right end of their row. In the mirror block every gate and drain drops onto a
Metal4 strap of its net beside its diffusion, so a net crosses the block once. The sources go to the well tap
of their row on Metal1. pg2 now has 747 fF of wiring, about 600 fF of it to avdd, mostly the 40 um gate
fingers' poly over the well. The extracted core then gives 16.4 us of start-up at tt (17.3 us at slow) and a
margin of 54.6 deg at tt (49.7 deg at fast).
