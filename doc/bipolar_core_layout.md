# bipolar_core layout

layout/bipolar_core.py draws the core with klayout.db and the kit's PCells (`make core-gds` writes
build/bipolar_core.gds, `make core` then runs its sign-off). Every device is the kit's PCell with the schematic's
w, l and ng. The drawing is 263 um x 290 um (76,300 um2), far above the 6,500 um2 planned for the core, because
the 119 mirror units of 0.5u x 40u and the 0.5u x 200u start-up pull-up set the width of their rows.

![bipolar_core layout](bipolar_core_layout.png)

The picture is drawn by doc/plot_layout.py from the GDS.

## Floorplan

From the bottom up:

- The PMOS mirror block, 30 rows of pmosHV units (0.5u x 40u) above their own n-well taps.
- The start-up pull-up PW, then the cascodes and PCB in one row.
- The bipolar array at the right, with R1, R2 and the two MIM capacitors hanging from one line above its left.
- The NMOS devices in one row at the top, right-aligned.

Every pin rises on Metal2 to a Metal3 track of its own net above its row, and every track ends on a Metal4
bus of its net at the right edge, where the ports avdd, vss, ptat, ref and bias are labelled.

## Bipolar array

Q1 and Q2 are 72 single-emitter npn13G2 in a 9 x 8 array, all in one orientation, at 7.1 um x 8.3 um pitch.
The eight Q1 units sit at columns and rows (1,1), (7,1), (1,6), (7,6), (3,3), (5,3), (3,4) and (5,4) of the
array, counted from 0. This set is symmetric about the array's centre, so Q1 and Q2 have one centroid and a
linear gradient in either direction cancels. A ring of 38 dummy units, with collector, base and emitter on vss,
surrounds the array. Q3 (four units) is a column beside the array with eight dummies around it. The array's
tracks run at 0.8 um pitch, because base, c1, c2, c3 and base3 carry the fast poles of the two loops.

## Resistors

R1 (8 segments of 34.85 um) and R2 (40 segments of 62.7 um) are each one rppd serpentine with the schematic's
w, l and b, both ends facing up. Each is flanked by a dummy segment of its own length on either side, with both
ends on vss, 0.9 um from its outer segment. R1 and R2 are not interleaved. They carry different currents, and
an error in their ratio moves the slope of I_REF, which the two-point trim takes out.

## Mirror units

Two units share each drain diffusion (S D S D S), so the 119 units go in 59 pairs of one drain, plus the single
unit of Pbias_ib beside the last pair. The pairs of all fifteen mirror devices are interleaved through the
block in one order that spaces the units of each device evenly, so every device's centroid lies near the
block's centre and P1, P2 and the outputs see the same gradient. Gates and drains drop onto Metal4 straps of
their net beside the finger or drain diffusion, so each net crosses the block once. The sources go to the well
tap of their row.

## Extracted core

Figures from the extracted netlist of this layout (`signoff extract signoff/core.toml bipolar_core` and the
runs named below).

| figure | slow | tt | fast | run |
|---|---|---|---|---|
| working npn13G2 instances (Q1 + Q2 + Q3) | | 8 + 64 + 4 | | tests/test_core_layout.py |
| supply shift over 3.0 to 3.6 V, 27 C (C) | 0.0013 | 0.0017 | 0.0032 | `signoff sim signoff/core.toml supply` (core alone, mirror inputs as bench load) |
| loop phase margin, least of the PTAT and CTAT loops (deg) | 56.1 | 54.6 | 49.7 | `signoff run signoff/tustempsar.toml`, commit a94e304 |
| start-up, worst of 1 us and 100 us ramps, against its own final value (us) | 33.9 | 32.5 | 31.6 | `signoff sim signoff/tustempsar.toml startup`, core of commit 5cfd0fe |
| wiring on pg2 / base / c2 (fF) | | 747 / 206 / 194 | | the extracted netlist |

Both benches load the core with what it drives in the converter: the comparator's input in reset,
interface_mirrors with the DAC behind it, and the bias pins of both. The loop capacitors are CD1 28 x 28 um and
CD3 14 x 14 um. The margin meets the specification's 45 deg but not the 55 deg we design to at tt and fast
(design-failure note on the loop margin with the real loads). The start-up misses the specification's 20 us at
every corner: the pole of pg2, the gate of 96 mirror units and 0.75 pF of wiring, settles the core's current
with a time constant near 5.4 us (design-failure note on the start-up's slow pole). The extracted npn13G2 instances lose the schematic's `selft=0`,
so every deck that holds the extracted core switches self-heating off with `alterparam` before its first
analysis.
