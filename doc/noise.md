# Noise and resolution

The mean of 32 codes resolves below one code only because thermal noise at the comparator dithers the last
decisions. ngspice devices make no noise in a transient and ngspice has no periodic noise analysis, so we
estimate the noise of one decision from `.noise` of the circuit as it sits when a decision starts. The SystemVerilog
model (rtl/tustempsar_model.sv) then converts with that noise and gives the resolution. Every figure below is
such an estimate, not a measured transient.

## The decision

While phi is low the comparator is in reset. The input cascodes pass I_A and I_B from the ports to ca and cb,
the input steering passes them on to the latch nodes na and nb, and the reset switch joins na and nb, so the
degenerated NMOS pair carries I_A and I_B like two diodes. phi rises at the clock's falling edge and opens the
reset switch. The n-latch then integrates I_A - I_B on na and nb and regenerates until phi2 falls, when the
cascodes are steered to the dump diodes and the p-latch takes the result. The decision window T runs from reset
release to the fall of phi2.

With C the capacitance of one side (na with all that hangs on it, counted for a difference between na and nb)
and g the negative conductance of one side, the difference v = v_na - v_nb obeys C dv/dt = g v + (I_A - I_B),
with tau = C/g. Each latch device has a 250 kOhm rppd under its source, so

    g = (gm - gds) / (1 + (gm + gmb + gds) R)

which is about a sixteenth of the device's gm at tt. The decision is the sign of v(T). A current at time s after
release adds to it with the weight exp(-s/tau), so the window filters current noise with

    |W(f)|^2 = (1 - 2a cos(2 pi f T) + a^2) / ((1 - a)^2 (1 + (2 pi f tau)^2)),   a = exp(-T/tau)

which is one for a constant current and falls like a single pole at 1/(2 pi tau) above it. A voltage v0 left
on the pair at release counts as a current g v0 / (1 - a).

## The released latch

We measure C and g in the released state itself. For `.ac` and `.noise` the deck holds rstb at avdd, which
opens the reset switch as at release, and a 1 MH inductor between na and nb holds the two nodes together at DC
only. The latch then sits balanced as at release and carries the small I_A - I_B of the code through the
inductor. The admittance between na and nb is (j omega C - g)/2 plus the inductor's known part, which the deck
takes out. The bench reads C and g at 1 MHz and stops unless both hold within 10 % to 10 MHz, near the latch's
own pole.

We chose the admittance over the growth rate of a transient for three reasons. It is the same linear circuit,
at the same operating point, as the `.noise` run that gives the current noise, so C, g and the noise referral
agree by construction. It gives C and g apart, where a transient gives tau and needs a fit of the amplitude for
C. And it needs no fit over a window in which the release kick and the common mode's drift also move na and nb.

Two other ways check it:

- The bench computes g again from the pair's operating point (gm, gds and gmb of the two devices, R as vsb/ids)
  with the formula above, and stops if the two differ by more than 10 %. At every corner and temperature of the
  runs below they agree within 0.1 %.
- Once, at tt and 27 C, we ran the same deck in transient with a current of +2 nA and then -2 nA between na and
  nb and took the difference of v_na - v_nb, which leaves only the imbalance's own growth. From 5 to 25 ns
  after release it grows with tau = 11.6 ns, against 11.0 ns from the admittance, and its amplitude gives
  g = 3.18 uS and C = 36.9 fF against 2.99 uS and 33.0 fF. The transient's tau is slightly longer, so the
  admittance leans towards more noise.

## What the bench does

benches/noise.py is the command bench `noise` of signoff/tustempsar.toml. At each corner it runs:

- the DC sweep of model/characterise.py (benches/sweep.sp), which gives the model's table of I_PTAT, I_OFF and
  I_FS at the comparator ports over -30 to 90 C;
- benches/rppd_noise.sp, one rppd unit fed with 1 uA, whose `.noise` current at 100 kHz must be within 10 % of
  4kT/R with R from the operating point. The bench stops otherwise, because the core's resistors and the latch's
  degeneration would then be silent;
- benches/noise.sp at -20, 27 and 80 C, with the DAC held at the code nearest the ideal code (where the last
  decisions dither) through the level shifters, and phi low;
- the model in Icarus with the figures of these three runs.

In benches/noise.sp a probe current source between na and nb, with no DC value, serves as the input of `.ac`
and `.noise`. A probe current i moves v_na - v_nb as I_A - I_B = 2i does, so the PSD of I_A - I_B is four times
the probe's input-referred PSD. The noise is thus referred to the latch nodes, where the latch integrates it.
The cascodes pass the ports' noise currents on to na and nb and add little below 10 MHz, and the degeneration
resistors and the pair add their own noise there. The LSB stays I_FS/256 at the ports, which the
cascodes pass unchanged at DC. The deck takes three values from the circuit:

| value | from | tt, 27 C |
|---|---|---|
| T | transient in reset, before the released latch's branches close: phi rises at 20 ns, rstb crossing avdd/2 to phi2 crossing avdd/2 | 25.8 ns |
| C, one side of the latch | `.ac` of the released latch: twice the imaginary part of the admittance between na and nb over omega, at 1 MHz | 33.0 fF |
| g, one side of the latch | the same admittance: minus twice its real part, at 1 MHz | 2.99 uS |

The `.noise` run keeps each device's contribution, and the bench takes out the two devices of the reset switch.
In the released deck that switch is off and its share is negligible, but what it leaves behind is the kT/C below,
which stands in for it. The PSD of I_A - I_B is then integrated in two bands, each through |W(f)|^2:

- white: from 1/(2 x 64 us) = 7.8 kHz to 10 GHz. This is the noise of one decision, which the mean of 32
  codes averages. The core's, the mirrors' and the DAC's poles are in the spectrum, because they are in the deck.
- slow: from 1 Hz to 7.8 kHz, the noise bandwidth of a 64 us mean. A mean of 32 codes does not average it.
  The lower end stands for readings repeated over about a second.

The kT/C term is added to the white band. The reset switch leaves 2kT/C across the pair, so

    i_ktc = g sqrt(2kT/C) / (1 - exp(-T/tau))

and the white noise per decision is sqrt(i_white^2 + i_ktc^2). Both are printed in LSB of I_FS/256 at their
temperature (white_lsb_*, ktc_lsb_*, slow_lsb_* with cold, room and hot), with white_lsb_min, white_lsb_max and
slow_lsb_max for the rows. The bench also prints C, tau, T, the devices' gm and both values of g at each
temperature.

The extracted core's HBTs are set to selft=0 as in the whole-circuit decks. Every analysis solves its operating
point from zero. The window transient tries direct Newton before gmin and source stepping, because with the
planted fault below stepping alone finds no operating point at slow and -20 C. The released latch's `.ac` and
`.noise` are found by gmin stepping alone, so their direct Newton attempt is skipped (noopiter). The decks run
on Sparse, because KLU breaks `.noise`, and the bench stops if a log shows KLU. Each ngspice run uses one thread.

Each deck's stdout goes to NAME.log and its stderr to NAME.err in the run folder. The echoed values are read
from stdout alone, since a note on stderr can break into an echoed line, and both files are searched for
ngspice errors.

## Resolution from the model

The model runs at ten temperatures evenly spread from -20 to 80 C, 200 blocks of 32 conversions each with a
fixed seed (101 to 110). The white and slow figures are interpolated linearly in temperature between the three
`.noise` runs and passed as +model_white and +model_slow, and the slow term keeps its correlation time of
64 us. At each temperature the deviation of each block mean from the mean of all codes is converted to K with
the local slope of the ideal code from the table. resolution_32_k is the rms of these deviations pooled over
the temperatures, and resolution_1_k is the same with blocks of one conversion. resolution_gain is their ratio.

## Results

`signoff sim signoff/tustempsar.toml noise --corner C --samples 0 -j 1 --out /tmp/noise_C` for C = tt, slow and
fast, with the bench of commit f172777. The core is its extracted layout, the other blocks are schematics, and
the resolution comes from the model. The bench took about 3 minutes of wall time at each corner, each ngspice and
Icarus run on one thread. Every noise figure is an estimate from `.noise`.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| window T at -20 / 27 / 80 C (ns) | 26.2 / 25.8 / 25.0 | 35.7 / 34.8 / 33.4 | 18.9 / 18.8 / 18.4 | |
| C of one latch side at -20 / 27 / 80 C (fF) | 32.7 / 33.0 / 35.5 | 31.8 / 32.7 / 34.0 | 33.7 / 33.7 / 38.9 | |
| g of one latch side at -20 / 27 / 80 C (uS) | 3.02 / 2.99 / 2.96 | 2.73 / 2.71 / 2.68 | 3.37 / 3.34 / 3.30 | |
| tau at -20 / 27 / 80 C (ns) | 10.8 / 11.0 / 12.0 | 11.6 / 12.1 / 12.7 | 10.0 / 10.1 / 11.8 | |
| white noise per decision at -20 / 27 / 80 C (LSB) | 1.57 / 1.69 / 1.78 | 1.50 / 1.61 / 1.70 | 1.66 / 1.79 / 1.87 | 0.9 to 2.2 |
| of which kT/C (LSB) | 0.46 / 0.50 / 0.53 | 0.44 / 0.48 / 0.51 | 0.49 / 0.53 / 0.57 | |
| slow noise at -20 / 27 / 80 C (LSB) | 0.067 / 0.075 / 0.084 | 0.070 / 0.078 / 0.088 | 0.064 / 0.071 / 0.080 | at most 0.12 |
| resolution, one conversion (K) | 0.688 | 0.671 | 0.719 | |
| resolution, mean of 32 (K) | 0.125 | 0.120 | 0.131 | at most 0.2 (stretch 0.15) |
| resolution gain | 5.50 | 5.58 | 5.48 | at least 4 |
| rppd `.noise` against 4kT/R | 1.0001 | 1.0002 | 1.0001 | within 10 % |

Every noise row is met at every corner, and so is the stretch row of 0.15 K. The white noise is still above the
architecture's budget of 1.2 LSB, and the resolution at fast is just above its budget of 0.13 K.

A dump of every device's contribution from the 27 C deck at tt (the same released deck, code 123) shows where
the noise comes from, each share being of the noise power through the window's weight:

| source | white | slow |
|---|---|---|
| input cascodes Xcas_a and Xcas_b | 27 % | below 0.1 % |
| n-latch pair | 25 % | 6.5 % |
| DAC | 20 % | 28 % |
| core | 16 % | 42 % |
| degeneration resistors XRsa and XRsb | 11 % | 1.5 % |
| mirrors (the dacref output) | 0.2 % | 22 % |

Up to 10 MHz the white current noise is mostly the DAC, the core and the degeneration resistors. The cascodes'
share grows from 10 MHz and the pair's from 30 MHz upwards, where the port capacitance grounds the cascodes'
sources and the capacitance of the pair's source nodes bypasses the resistors. The slow figure is the flicker noise of the core, the DAC's reference
and the mirrors' dacref device, and the latch pair's flicker noise is divided by its degeneration.

## Limits of the estimate

- The noise is referred to the latch nodes in the released state. The input-referred PSD rises above about
  300 MHz, where the capacitance on na and nb turns the devices' voltage noise into current. About 23 % of the
  white noise power at tt comes from above 300 MHz and 15 % from above 1 GHz, and we leave it in up to 10 GHz,
  so the white figure leans high.
- The latch is taken as one pole. Its g rises by 3 % from 1 to 10 MHz and steeply above 30 MHz, where the source
  nodes' capacitance bypasses the degeneration, and the transient's tau of 11.6 ns against 11.0 ns is the size
  of what that leaves out.
- The kT/C term takes the reset switch as a resistor much larger in conductance than g. In reset the switch
  conducts about 410 uS at tt and 27 C against the latch's 3 uS.
- The operating point is the balanced one at release. The latch's own noise while it regenerates, and the
  p-latch and SR latch after phi2, are not counted.
- The model takes the white noise as independent from one decision to the next and the slow noise as one
  first-order process of 64 us, so noise between the two bands is only as good as that split.

## Planted fault

tests/faults/comparator_degeneration_short.patch enters the n-latch's degeneration resistors XRsa and XRsb with b=1
instead of b=11, about 41 kOhm in place of 250 kOhm. On a scratch copy with the patch applied,
`signoff sim signoff/tustempsar.toml noise --corner C --samples 0 -j 1 --out /tmp/fault-scratch/run_faulted_C`
for C = tt, slow and fast, with the bench of commit a661ad4, gave the figures below. The clean figures come
from the same command on a clean copy. Every noise figure is an estimate from `.noise`.

| figure | faulted tt | faulted slow | faulted fast | clean tt | clean slow | clean fast |
|---|---|---|---|---|---|---|
| g of one latch side at 27 C (uS) | 13.1 | 11.9 | 14.6 | 2.99 | 2.71 | 3.34 |
| C of one latch side at 27 C (fF) | 56.4 | 55.0 | 57.9 | 33.0 | 32.7 | 33.7 |
| tau at 27 C (ns) | 4.29 | 4.61 | 3.97 | 11.0 | 12.1 | 10.1 |
| white noise at -20 / 27 / 80 C (LSB) | 3.16 / 3.39 / 3.61 | 3.18 / 3.41 / 3.62 | 3.14 / 3.38 / 3.59 | 1.57 / 1.69 / 1.78 | 1.51 / 1.61 / 1.71 | 1.66 / 1.80 / 1.87 |
| of which kT/C at 27 C (LSB) | 1.52 | 1.53 | 1.51 | 0.50 | 0.48 | 0.53 |
| slow noise, largest (LSB) | 0.124 | 0.129 | 0.119 | 0.084 | 0.088 | 0.080 |
| resolution, mean of 32 (K) | 0.227 | 0.229 | 0.223 | 0.128 | 0.123 | 0.124 |

The resolution row fails at every corner as the [[fault]] entry expects, by 0.023 to 0.029 K over its 0.2 K,
and white_noise_high fails with it everywhere; slow_noise fails at tt and slow. Every corner gives a value.
The clean resolution at tt is 0.128 K against the 0.125 K of the results above, which were run at commit
f172777, before the DAC's offset was moved; the window T agrees with them to 0.1 ns at every corner.
The clean circuit meets every noise row at every corner with this bench.

## Use

`make noise` runs the bench at tt into build/noise and prints the figures, and `make noise N=8` also reruns the
model with the same figures and seeds for means of N conversions.
