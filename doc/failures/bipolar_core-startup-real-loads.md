# bipolar_core: start-up short of 15 us with the real loads

## What failed
With the comparator's input in reset, interface_mirrors, the DAC at code 0x80 and the bias pins of both in
place of the NMOS diode loads, the extracted core started in 16.4 us at slow and 15.5 us at tt (`signoff sim
signoff/tustempsar.toml startup --corner slow --samples 0 -j 1`, on commit 86e3524 with the new loads). That
meets the specification's 20 us but not the 15 us that we design to. The schematic gave 14.4 us at slow.

Before any figure, the bench itself stopped on the extracted core at slow with 'timestep too small' at 278 ns
into the 1 us ramp, in an npn13G2 of the fast-ramp core. Switching self-heating off with `alterparam` did not
help (it stopped at the same time). Later, with the core mended, the crossing ss_passives_bcs (`signoff sim
crossings/crossings.toml startup --corner ss_passives_bcs --samples 0`) stopped at 44.5 us in the 100 us ramp's
core, after "The temperature limiting function received NaN".

## Cause
The loads cost little. The slow mode is the collector mirror's gate pg2, which carried 77 mirror units of
0.5u x 40u and 747 fF of wiring and was charged only by P2 at IC = 0.38 uA. The 1 pF gate capacitor on the bias
node, charged at 0.43 uA, falls within that tail.

The first stop is the cold HBTs turning on while the rail rises with 20 ns steps. The second is the thermal node
of an extracted npn13G2, which comes without the schematic's `selft=0`. A copy of that run with `alterparam
npn13g2 selft=0` and a reset ahead of the transient settled in 4.1 us.

## Fix
The 1 us ramp is written in 5 ns pieces, so every corner of it is a breakpoint. The start-up and loop decks
switch self-heating off before their first analysis, as the whole-circuit decks do. That moved the start-up at
slow by 0.01 us and the margins by less than 0.01 deg.

The collector current is twice as large (R1 of 4 segments, IE = 0.76 uA at 27 C). The outputs, the cascode
bias copy P6, the Q3 copy P5 and the follower copy P7 take half as many pg2 units, so pg2 carries 48 units
instead of 77 and P2 runs at twice the current. P3 has eight units, so that the outputs' pg3 share still adds
back the base current. pg2 now has 519 fF of wiring. At tt, 27 C the currents stay within 0.1 %:

| current (uA) | before | after |
|---|---|---|
| I_PTAT | 2.00115 | 2.00093 |
| I_REF' | 0.85005 | 0.85010 |
| bias | 0.42502 | 0.42534 |
| core supply | 6.07 | 7.22 |

The bias output has two pg3 units where 1.5 pg2 units would be exact, which adds a quarter of IB (0.08 %).

The static draw of the core grows by 1.15 uA (3.8 uW at 3.3 V). The outputs now have 26 and 15 mirror units
for I_PTAT and I_REF' instead of 42 and 18. By hand, with the kit's 0.6 % width term of each finger, that
raises their share of the core's ratio sigma from about 0.17 % to 0.20 %. The spread rows were not run again here.

On the extracted core at commit baf2432 (same command at each corner) the start-up now takes 9.2 us at slow,
7.1 us at tt and 7.9 us at fast. The schematic gives 12.3 us at slow.

