# bipolar_core: start-up settles 31 to 34 us after the ramp

## What failed
Settled against its own final value, I_PTAT of the extracted core with its real loads enters the 1 % band for
the last time 32.5 / 33.9 / 31.6 us after the end of a 1 us supply ramp at tt / slow / fast
(`signoff sim signoff/tustempsar.toml startup --corner tt` and `--corner slow,fast` on the core of commit
5cfd0fe), against the 20 us of the specification. After the 100 us ramp it settles within 0.6 us of its end. After
the kick I_PTAT rises to about 12 uA, six times its final 2.0 uA, and falls back with a time constant near 5.4 us.

## Why the bench had passed
The bench settled each ramped core against a second core that bench sources force-start, and that reference
overshot and decayed in the same way. The ratio of the two entered 1 % after 14.8 us while each current alone
took 32.5 us. The bench now settles each core against its own current at the end of a 160 us run, and the row
core_startup_final holds that final current within 1 % of the reference core's, so a core that never starts
fails it.

## Cause
The slow pole of pg2, the gate of every PMOS mirror unit on the PTAT side. Its load is 96 units of 0.5u x 40u
(0.56 pF per eight units at tt) and 0.75 pF of drawn wiring, about 6 pF. Only P2 restores it: a change of pg2
moves P1 and P2 alike, the loop through the follower makes Q1 take P1's change, and Q2 with R1 takes only
1/(1 + ln 8) of it, so the net current on pg2 is 0.675 gm of P2 (1.47 uS at 0.38 uA). 6 pF over 1.0 uS is about
6 us. Schematic runs of the 1 us ramp at tt (bare ngspice, the bench's loads, time from the start of the ramp)
showed it: 2 pF more on pg2 moved the settling from 29.6 to 37.6 us, 2 pF on pg3 to 31.8 us, 2 pF on d1 not at
all, and holding the cascode gate pcg at its final value from 2.5 us on moved it by 0.3 us, so the slow
recharge of pcg through PCB is not what holds I_PTAT. The 1u x 1u kick on pg2 adds the overshoot that the slow
pole then takes back.

## Tried, not in the circuit yet
- Collector current 0.76 uA (R1 in 4 segments instead of 8), and the outputs, the Q3 bias and the bias output
  at half as many units of twice the current, so that pg2 carries 53 units instead of 96 and ptat, ref and bias
  keep their currents; P2's gm is then 2.1 uS. MK1 1u x 10u, so that the kick no longer drives pg2 to ground.
- Schematic, 1 us ramp, from the start of the ramp: 29.6 / 30.5 us at tt / slow before, 14.6 / 15.1 us at twice
  the current, 9.6 / 12.7 us (fast 10.0) with the long MK1, where I_PTAT peaks at 3.6 uA instead of 20.8 uA.
- Drawn by layout/bipolar_core.py (88 mirror units in 22 rows, LVS clean), the extracted core gave 12.6 / 13.6 /
  4.9 us at tt / slow / fast and final currents within 1e-6 % of the reference (`signoff sim
  signoff/tustempsar.toml startup --corner tt,slow,fast`). The loops' crossover rose with the current: 50.8 /
  52.6 / 48.8 deg of margin, and 58.2 / 60.0 / 56.2 deg with CD1 34 x 34 um and CD3 20 x 20 um.
- It is not in the circuit because ngspice then lost operating points of the extracted core: the headroom deck
  at tt, 80 C, code 0xFF fell back to its transient operating point (3.7 mV off on pg2, refused by our
  benches), and the trim deck's first operating point failed for tt seeds 7 and 13 and slow seed 4. For seed 13
  at -20 C the failure turns on solver details alone: gmin steps by 2 or 5 instead of 3, or Sparse instead of
  KLU, each find the solution. The benches need an operating-point search that does not rest on one homotopy
  path before the core can change.
- With PCB widened to 0.75u for the output cascodes' headroom and the benches' operating-point paths in place
  (design-failure note on the start-up fix's operating points), the extracted core settled within 11.8 / 16.6 /
  12.1 us at tt / slow / fast in a `signoff run signoff/tustempsar.toml` of that circuit, which did not land;
  the schematic (`--schematic`) took 15.4 / 20.01 us at tt / slow. The 15 us we design to is missed at slow
  because the larger CD1 slows the recovery. A bare schematic run at slow, the 1 us ramp alone, shows it: I_PTAT
  overshoots to 3.4 uA 1 us after the ramp while d1, the node of CD1, is still at 0.2 V; nb is up by then, so
  MKILL ends the kick, and the core climbs on its own loop from 0.65 uA (57 % below its final 1.54 uA) 5 to 7 us
  after the ramp, with a time constant near 2.9 us. A kick that holds until d1 is charged would shorten that.
