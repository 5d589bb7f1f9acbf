# Crossings

The sign-off holds the converter at three corners: tt, slow (ss, 3.0 V, -20 C, wcs passives and HBT) and fast
(ff, 3.6 V, 80 C, bcs). We also run each block's shortest bench once at the crossings that the specification's
ranges allow, outside CI. `make crossings` runs them from crossings/crossings.toml, which includes the sign-off
configuration and adds four corners.

| corner | MOS | avdd (V) | dvdd (V) | temperature (C) | passives and HBT |
|---|---|---|---|---|---|
| slow_cold_high | ss | 3.6 | 1.32 | -20 | wcs |
| fast_hot_low | ff | 3.0 | 1.08 | 80 | bcs |
| ss_passives_bcs | ss | 3.0 | 1.08 | -20 | bcs |
| ff_passives_wcs | ff | 3.6 | 1.32 | 80 | wcs |

The core benches cover bipolar_core, settling covers the mirrors, the DAC and the level shifters, trim
covers the signal path with the comparator's threshold search, and headroom covers the saturation margins of the
signal path with the comparator in reset. The whole-circuit benches are left out, because
the blocks they hold are each in one of these.

## Results

One `make crossings` at commit bbaacb5 on 2026-12-23, extracted core and schematic for the other blocks, no
mismatch (4.4 min on 8 cores).

| row (limit) | slow_cold_high | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| core loop phase margin (at least 45 deg) | 56.3 | 49.7 | 53.3 | 54.2 |
| core start-up (at most 20 us) | 17.2 | 15.6 | 16.0 | 16.7 |
| supply shift, 27 C (at most 0.5 C) | 0.0012 | 0.0032 | 0.0012 | 0.0062 |
| largest VCE (at most 1.2 V) | 0.75 | 0.63 | 0.76 | 0.61 |
| I_B residue after a 64 LSB step (at most 0.2 LSB) | 0.086 | 0.055 | 0.108 | **0.216** |
| trimmed error, one nominal sample (C) | 0.58 | 0.55 | 0.58 | 0.60 |
| codes at -20 / 80 C, trim bench | 27 / 225 | 30 / 232 | 31 / 232 | 26 / 224 |

The start-up row of that run settled each core against a second, force-started core with the same slow tail.
Against its own final value the core takes over 30 us at the sign-off corners (design-failure note on the
start-up's slow pole); the row was not run again at the crossings.

The settling residue missed its limit at ff MOS with wcs passives in that run (0.216 LSB 95 ns after the 0x80
to 0x40 step), when mirror B still sat between the DAC and the comparator. With the DAC driving the comparator's
input cascode directly, the settling bench was run again at the four crossings (`signoff sim
crossings/crossings.toml settling --corner NAME --samples 0`, schematic of the signal path, on the circuit of
commit cfa8d40):

| corner | slow_cold_high | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| I_B residue after a 64 LSB step (at most 0.2 LSB) | 0.066 | 0.077 | 0.051 | 0.085 |

The other rows of the table above were not run again after that change.

The headroom bench joined the crossings later. On the circuit of commit f8bb020, with the comparator's lift, the
dump's keep-alive unit and the wider DAC reference cascodes, `signoff sim crossings/crossings.toml headroom settling --corner
slow_cold_high,fast_hot_low,ss_passives_bcs,ff_passives_wcs --samples 0 -j 2` (extracted core, schematic for the
other blocks) gave:

| corner | slow_cold_high | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| least Vds - Vdsat, codes 0x00 and 0xFF, -20 and 80 C (at least 0.1 V) | 0.170 | 0.143 | 0.161 | 0.130 |
| device that sets it | core ref output unit | comparator input cascode a | DAC bit 4 cascode | comparator input cascode a |
| I_B residue after a 64 LSB step, phi held low (at most 0.2 LSB) | 0.043 | 0.057 | 0.059 | 0.078 |

The settling bench is now clocked as in a conversion: phi runs at 5 MHz, and I_B is read where phi rises
in the first cycle after each SAR step against the same instant in the fifth cycle of that code. We ran it at
the four crossings (`signoff sim crossings/crossings.toml settling --corner NAME --samples 0 -j 1` on the deck
of commit 8842d5f, on the circuit before the headroom changes, extracted core and schematic for the other blocks):

| corner | slow_cold_high | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| I_B residue where phi rises after a SAR step (at most 0.2 LSB) | 0.072 | 0.153 | 0.061 | 0.121 |
