# Noise and resolution

The mean of 32 codes resolves below one code only because thermal noise at the comparator dithers the last
decisions. ngspice devices make no noise in a transient and ngspice has no periodic noise analysis, so we
estimate the noise of one decision from `.noise` of the circuit as it sits when a decision starts. The SystemVerilog
model (rtl/tustempsar_model.sv) then converts with that noise and gives the resolution. Every figure below is
such an estimate, not a measured transient.

## The decision

While phi is low the comparator is in reset. The reset switch joins a and b, each input is steered to its side
of the p-latch, and the cross-coupled PMOS pair carries I_A and I_B like two diodes. phi rises at the clock's
falling edge and opens the reset switch. The p-latch then integrates I_A - I_B on its nodes and regenerates
until phi2 falls, when the inputs are steered to the dump diodes and the n-latch takes the result. The decision
window T runs from reset release to the fall of phi2.

With C the capacitance of one side (a and pa together) and g = gm - gds of one latch device, the difference
v = v_a - v_b obeys C dv/dt = g v - (I_A - I_B), with tau = C/g. The decision is the sign of v(T). A current at
time s after release adds to it with the weight exp(-s/tau), so the window filters current noise with

    |W(f)|^2 = (1 - 2a cos(2 pi f T) + a^2) / ((1 - a)^2 (1 + (2 pi f tau)^2)),   a = exp(-T/tau)

which is one for a constant current and falls like a single pole at 1/(2 pi tau) above it. A voltage v0 left
on the pair at release counts as a current g v0 / (1 - a).

## What the bench does

benches/noise.py is the command bench `noise` of signoff/tustempsar.toml. At each corner it runs:

- the DC sweep of model/characterise.py (benches/sweep.sp), which gives the model's table of I_PTAT, I_OFF and
  I_FS at the comparator ports over -30 to 90 C;
- benches/rppd_noise.sp, one rppd unit fed with 1 uA, whose `.noise` current at 100 kHz must be within 10 % of
  4kT/R with R from the operating point. The bench stops otherwise, because the core's and the mirrors'
  resistors would then be silent;
- benches/noise.sp at -20, 27 and 80 C, with the DAC held at the code nearest the ideal code (where the last
  decisions dither) through the level shifters, and phi low;
- the model in Icarus with the figures of these three runs.

In benches/noise.sp a probe current source between ina and inb, with no DC value, serves as the input of `.ac`
and `.noise`. A probe current i moves v_a - v_b as I_A - I_B = 2i does, so the PSD of I_A - I_B is four times the
probe's input-referred PSD. The deck takes three values from the circuit:

| value | from | tt, 27 C |
|---|---|---|
| C, one side of the pair | `.ac`: twice the imaginary part of the pair's admittance over omega, at 10 MHz (the bench checks that 1 MHz agrees within 10 %) | 38.8 fF |
| g of one latch device | gm - gds of the two p-latch devices at the operating point | 5.28 uS |
| T | transient from the operating point: phi rises at 20 ns, rstb crossing avdd/2 to phi2 crossing avdd/2 | 25.1 ns |

The `.noise` run keeps each device's contribution, and the bench takes out the two devices of the reset switch.
That switch is open during the window, and what it leaves behind is the kT/C below. In the reset state it is
more than 90 % of the raw noise between 100 kHz and 100 MHz, which is why a `.noise` of the reset state alone
reads wrong in both directions: with the switch it counts a noise current that does not flow during the
decision, and without the kT/C term it leaves out the sampled voltage.

The PSD of I_A - I_B is then integrated in two bands, each through |W(f)|^2:

- white: from 1/(2 x 64 us) = 7.8 kHz to 10 GHz. This is the noise of one decision, which the mean of 32
  codes averages. The mirror poles are in the spectrum, because the mirrors and the core are in the deck.
- slow: from 1 Hz to 7.8 kHz, the noise bandwidth of a 64 us mean. A mean of 32 codes does not average it.
  The lower end stands for readings repeated over about a second.

The kT/C term is added to the white band. The reset switch leaves 2kT/C across the pair, so

    i_ktc = g sqrt(2kT/C) / (1 - exp(-T/tau))

and the white noise per decision is sqrt(i_white^2 + i_ktc^2). Both are printed in LSB of I_FS/256 at their
temperature (white_lsb_*, ktc_lsb_*, slow_lsb_* with cold, room and hot), with white_lsb_min, white_lsb_max and
slow_lsb_max for the rows.

The extracted core's HBTs are set to selft=0 as in the whole-circuit decks. Every analysis solves its operating
point from zero by gmin stepping, so the direct Newton attempt is skipped (noopiter). The decks run on Sparse,
because KLU breaks `.noise`, and the bench stops if a log shows KLU. Each ngspice run uses one thread.

## Resolution from the model

The model runs at ten temperatures evenly spread from -20 to 80 C, 200 blocks of 32 conversions each with a
fixed seed (101 to 110). The white and slow figures are interpolated linearly in temperature between the three
`.noise` runs and passed as +model_white and +model_slow, and the slow term keeps its correlation time of
64 us. At each temperature the deviation of each block mean from the mean of all codes is converted to K with
the local slope of the ideal code from the table. resolution_32_k is the rms of these deviations pooled over
the temperatures, and resolution_1_k is the same with blocks of one conversion. resolution_gain is their ratio.

## Results

`signoff sim signoff/tustempsar.toml noise --corner C --samples 0 --out /tmp/noise-C` for C = tt, slow and fast,
one after the other, at commit b0d51a8. The core is its extracted layout, the other blocks are schematics, and
the resolution comes from the model. The bench took 134, 140 and 128 s of wall time at tt, slow and fast, each
ngspice and Icarus run on one thread.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| window T at -20 / 27 / 80 C (ns) | 25.4 / 25.1 / 24.3 | 34.7 / 33.9 / 32.6 | 18.3 / 18.3 / 17.9 | |
| tau at -20 / 27 / 80 C (ns) | 7.20 / 7.35 / 7.59 | 7.70 / 7.84 / 8.08 | 6.74 / 6.88 / 7.10 | |
| white noise per decision at -20 / 27 / 80 C (LSB) | 1.78 / 1.93 / 2.06 | 1.78 / 1.93 / 2.05 | 1.80 / 1.95 / 2.09 | 0.9 to 2.2 |
| of which kT/C (LSB) | 0.71 / 0.76 / 0.81 | 0.71 / 0.76 / 0.81 | 0.71 / 0.76 / 0.82 | |
| slow noise at -20 / 27 / 80 C (LSB) | 0.149 / 0.173 / 0.199 | 0.154 / 0.179 / 0.205 | 0.143 / 0.166 / 0.192 | at most 0.12 |
| resolution, one conversion (K) | 0.775 | 0.784 | 0.779 | |
| resolution, mean of 32 (K) | 0.153 | 0.155 | 0.156 | at most 0.2 (stretch 0.15) |
| resolution gain | 5.07 | 5.05 | 5.01 | at least 4 |
| rppd `.noise` against 4kT/R | 1.0001 | 1.0002 | 1.0001 | within 10 % |

The resolution and gain rows are met at every corner and the white noise stays inside its row. The slow noise
misses its row at every corner, and the stretch row of 0.15 K is missed by a little. The white noise is also
above the architecture's budget of 1.2 LSB at tt, and the resolution above its budget of 0.13 K.

A dump of every device's contribution from the 27 C deck at tt (the same deck with one point a decade) shows
where the noise comes from. Between 1 and 10 MHz the mirrors give about half of the white current noise, the
p-latch pair a fifth to a quarter, the DAC 16 to 23 % and the core 6 to 13 %. At 100 Hz two thirds are the
flicker noise of the p-latch pair (1u x 4u each) and a third that of the mirrors. The slow figure is therefore
mainly the latch, and a larger latch pair is the first thing to try against it. It is listed in signoff/pending.

## Limits of the estimate

- The noise is referred to the comparator ports in the reset state. Above about 300 MHz the input switches
  separate the latch from the ports, and the referral of the latch devices and of the input switches rises.
  About a quarter of the white current noise at tt comes from above 300 MHz, and we leave it in, so the white
  figure leans high.
- The kT/C term takes the reset switch as a resistor much larger in conductance than g. The reset-state
  admittance (about 250 uS against 5 uS) bears this out.
- The operating point is the balanced one at release. The latch's own noise while it regenerates, and the n-latch
  and SR latch after phi2, are not counted.
- The model takes the white noise as independent from one decision to the next and the slow noise as one
  first-order process of 64 us, so noise between the two bands is only as good as that split.

## Planted fault

tests/faults/comparator_latch_short.patch enters the p-latch pair at l=1u instead of 4u. On a copy with the
patch applied, `signoff sim signoff/tustempsar.toml noise --corner C --samples 0` at tt, slow and fast gave white
noise of 3.70 to 4.22 LSB, slow noise of 0.48 to 0.53 LSB and resolution_32_k of 0.314 to 0.320 K, so the
resolution row fails at every corner as the [[fault]] entry expects (white_noise_high and slow_noise fail too).
An earlier version of the patch entered l=0.45u. It failed the row at tt and slow, but at fast the DC sweep of
the faulted circuit found no operating point at -30 C, so the fault gave no value there and was not counted as
caught.

## Use

`make noise` runs the bench at tt into build/noise and prints the figures, and `make noise N=8` also reruns the
model with the same figures and seeds for means of N conversions.
