# tustempsar datasheet

tustempsar converts die temperature to an 8-bit code every 2 us (ten cycles of a 5 MHz clock) in IHP SG13G2.
It runs from a 3.0 to 3.6 V analog rail and a 1.2 V logic rail over -20 to 80 C. The mean of 32 codes, taken
off-chip in 64 us, is the temperature reading. Thermal noise at the comparator dithers the last decisions of
each conversion, so the mean resolves well below one code.

## Design

A bipolar core makes a PTAT current from the difference of two base-emitter voltages (a 1:8 npn13G2 pair, drawn
as 8 and 64 single-emitter devices in common centroid) and a reference current I_REF with a slightly positive
slope. The core's PTAT output drives the comparator's input a (I_A) and the DAC's output drives its input b
(I_B) directly, with no mirror between them. An NMOS cascode mirror gives the DAC its reference I_REF''. The DAC
is a PMOS cascode current-steering array, split 4 + 4 through a 4:1 mirror, with an offset branch I_OFF, and
every weight is a fixed fraction of I_REF. A reset-then-latch current comparator decides whether I_A or I_B is
larger, and a SAR register in sg13g2 standard cells walks the DAC to I_A in eight decisions. Nine level shifters
take the trial code and the latch phase from 1.2 V to 3.3 V. There is no operational amplifier. Every signal
between the blocks is a current.

The comparator's inputs enter common-gate PMOS cascodes, which keep the unequal output capacitances of the core
and the DAC off the latch. Its input latch is a cross-coupled NMOS pair with a 250 kOhm rppd in each source, so
the pair's threshold mismatch enters the decision divided by the resistors' drop and not by the devices' own
overdrive. A PMOS latch, two buffers and an SR latch follow.

| block | function |
|---|---|
| bipolar_core | PTAT cell with base-current recovery, CTAT cell, static start-up, PMOS cascode outputs for I_PTAT, I_REF and a bias copy |
| interface_mirrors | NMOS cascode mirror dacref (I_REF to the DAC) |
| current_dac | 8-bit PMOS cascode DAC with the offset branch and a dump at the output's voltage |
| current_comparator | reset-then-latch current comparator: input cascodes, degenerated NMOS latch, PMOS latch, SR latch, a half-LSB current on B and its dummy on A |
| level_shifter | cross-coupled 1.2 to 3.3 V shifter, nine copies |
| sar_logic | SAR and forced-code control, SystemVerilog on sg13g2_stdcell, placed and routed |

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| avdd, dvdd, vss | supply | | 3.3 V (3.0 to 3.6 V), 1.2 V, common ground |
| clk | in | dvdd | 5 MHz, ten cycles a conversion |
| rst_n | in | dvdd | asynchronous reset, active low |
| test_mode | in | dvdd | 0 for conversions, 1 for forced-code mode |
| test_code[7:0] | in | dvdd | DAC code held in forced-code mode |
| code[7:0], valid | out | dvdd | last result; valid is high in cycle 9 of every whole conversion |
| decision | out | dvdd | the comparator's decision of each cycle, registered |

Codes are valid from 200 us after avdd and dvdd reach their range; before that the DAC's LSB half is still
settling. The split stage drives the gate of the LSB half's unit sources with only 4 LSB of current, so after
power-up I_B takes well over 100 us to reach its operating point. The power-up bench ramps
both rails from zero in 1 us with no initial condition, holds code 0xE8 (units of both DAC halves on) with the
comparator in reset, and reads when I_B stays within 0.5 LSB of its operating point (the size of the error, not
its sign): 152.0 / 173.4 /
132.2 us after the ramp at tt / slow / fast (`signoff sim signoff/tustempsar.toml powerup --corner
tt,slow,fast` on the circuit of commit 98dab2a, extracted core and schematic for the other blocks). The row
powerup_wait holds the worst of them within the 200 us stated here.

## Transfer function

The code is the SAR's approximation of

    ideal = 256 * (I_PTAT - I_OFF) / I_FS

with the currents as seen at the comparator's inputs and I_FS taken as 256/255 of I_B(0xFF) - I_B(0x00). The
comparator's threshold sits at +0.5 LSB, so the code is the rounded ideal code. 256 codes span about 127 K, so
one code is about 0.5 K and code 0 falls near -32 C.

![transfer at tt](transfer_tt.png)

The plot is drawn by doc/plot_transfer.py from one nominal run of the trim bench at tt
(`signoff sim signoff/tustempsar.toml trim --corner tt --samples 0` at commit 6a01014, extracted core). It shows
the code of a SAR walk over the DAC's measured bit weights, with the comparator's threshold found by a transient
search in the same run, against the ideal code, and the error left after the 0/60 C trim.

| parameter | slow | tt | fast | unit |
|---|---|---|---|---|
| code at -20 C | 22 | 25 | 26 | |
| code at 80 C | 221 | 226 | 229 | |
| code span, 80 C less -20 C | 199 | 201 | 203 | codes |
| code against the ideal code, worst of -20, 27 and 80 C | 0.58 | 0.13 | 0.29 | LSB |
| forced-code decision step at the ideal code -2 and +2 | 1 | 1 | 1 | |

These are whole-circuit transistor figures (the core extracted, the other analog blocks schematic, the logic's
gate netlist co-simulated in Icarus) of the CI run of commit 2355fa6, before the headroom changes; the run of
commit a94e304 in the README's results table gives codes within one of these. The corners are slow
(ss, 3.0 V, -20 C), tt (3.3 V, 27 C) and fast (ff, 3.6 V, 80 C).

The DAC settles within the half-cycle of reset before each decision. With phi clocked at 5 MHz, I_B where phi
rises in the first cycle after a 64 LSB step or the 0x7F to 0x80 step lies within 0.068 LSB of its settled value
at the worst corner (slow), against 0.2 LSB allowed (one LSB is 3.03, 3.32 and 3.67 nA at slow, tt and fast).
This comes from the settling bench in the sign-off run of commit a94e304, extracted core and schematic for the
other blocks.

## Trim

The converter is trimmed in production at two temperatures, 0 and 60 C by default. With the mean codes c1 at T1
and c2 at T2, the temperature is

    T = T1 + (code - c1) * (T2 - T1) / (c2 - c1)

`make trim T1= T2=` runs this on the DC trim bench at tt. It prints the code, the trimmed reading and its error at
every 5 C from -20 to 80 C, then the worst residual, with the rounding of an ideal quantiser taken out. The
untrimmed code must stay inside 0 to 255 at both ends, because a clipped code cannot be trimmed.

![trimmed error of 20 seeds](trim_seeds.png)

The plot is drawn by doc/plot_trim.py from one run of the trim bench, `signoff sim signoff/tustempsar.toml trim
--corner slow,fast,tt --samples 20 -j 8` at commit e017777 (20 mismatch seeds at each corner, extracted core,
comparator threshold searched in each run). Every seed stays within 0.79 C after the 0/60 C trim, the worst at
slow, seed 14. No seed clips: the mean less 3 sigma of the untrimmed -20 C code is 0.44 codes at slow (the worst
corner) and the mean plus 3 sigma of the 80 C code is 254.3 at fast. The core's ratio is the largest term of
that spread (doc/design_review.rst, untrimmed spread by source).

## Resolution

ngspice devices make no noise in a transient, so the resolution comes from the SystemVerilog model
(rtl/tustempsar_model.sv) with noise figures estimated from `.noise` of the circuit at the start of a decision,
integrated over the decision window with the sampled kT/C of the reset release added (doc/noise.md).

![resolution against N](resolution_tt.png)

The plot is drawn by doc/plot_resolution.py from the noise bench's run at tt on the circuit of commit cfa8d40
with the bench of commit a661ad4 (`signoff sim signoff/tustempsar.toml noise --corner tt --samples 0`), 200 blocks
of 64 conversions at each of ten temperatures. Averaging follows 1/sqrt(N) up to about 32 conversions, beyond
which the noise below 7.8 kHz, which the mean does not average, begins to flatten it.

| parameter | slow | tt | fast | unit |
|---|---|---|---|---|
| white noise per decision, -20 / 27 / 80 C, kT/C included | 1.51 / 1.61 / 1.71 | 1.57 / 1.69 / 1.78 | 1.66 / 1.80 / 1.87 | LSB rms |
| noise below 7.8 kHz, worst of the three temperatures | 0.088 | 0.084 | 0.080 | LSB rms |
| resolution, mean of 32 conversions | 0.123 | 0.128 | 0.124 | K rms |

These are model estimates from the noise bench at commit a661ad4 (doc/noise.md). The resolution meets 0.2 K and
the 0.15 K stretch at every corner, and the noise below 7.8 kHz meets its 0.12 LSB budget, because the input
latch's flicker noise is divided by its degeneration.

## Test mode

With test_mode high the DAC holds test_code from the next clock edge and decision gives the comparator's result of
every cycle, one edge later. valid stays low. A tester steps test_code to find the code where decision changes,
and checks monotonicity without temperature steps. A decision of 1 means that I_PTAT is above the DAC current at
the forced code, so the die is warmer than that code stands for. `make testmode CODE=0x80` runs one forced code on
the whole circuit at tt and prints the code, its decision and the ideal code 256*(I_PTAT-I_OFF)/I_FS. The ideal
code comes from a second run at the same corner with the end codes 0x00 and 0xFF. A change of test_mode restarts
the sequence at cycle 0, and the first valid code follows a whole conversion.

## Power and area

The analog rail draws 80.6 uW during conversion at tt (3.3 V, 27 C), against 120 uW, in the convert bench
(`signoff sim signoff/tustempsar.toml convert --corner tt` at commit cfa8d40). The static draw is 8.8 uA
(29 uW). Most of the rest is crowbar current in the comparator's latch buffers while the degenerated input
latch resolves, about 16 uA averaged over a cycle in a scratch transient of the trim deck at tt.

| block | area (um2) | source |
|---|---|---|
| bipolar_core | 76,300 (263 x 290 um) | drawn, layout/bipolar_core.py |
| sar_logic | 3,456 core area, in a 96.5 x 96.5 um die | placed and routed, flow/orfs.py |
| current_dac | 5,000 | estimate, not drawn |
| interface_mirrors | 2,000 | estimate, not drawn |
| current_comparator and level shifters | 3,000 | estimate, not drawn: 1,000 of devices, about 1,000 of rppd and 650 of MIM |

The core is far above the 6,500 um2 that the architecture budgets, because its 119 mirror units of 0.5u x 40u
and the 0.5u x 200u start-up pull-up set the width of their rows (doc/bipolar_core_layout.md). The logic's area
is the flow bench's core area from `signoff sim signoff/tustempsar.toml flow`. The other blocks are the
architecture's budgets, not drawn.
