Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it with numbers. A second
reading of the plan against the specification added the cases C1 to C4. Each finding is kept below with the
fix that the design carries and the test or run that covers it. No limit was eased.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - The kit draws a 10 % saturation-current mismatch for every npn13G2 instance whatever its emitter count.
       With Q1 and Q2 as one and eight instances, dVBE has 5 % sigma, the end codes move about 17 codes
       (1 sigma) and one seed in four clips at 255.
     - high
     - Q1 and Q2 are 8 and 64 single-emitter instances. 256 codes span 128 K, so the ends sit near 28 and 228.
       The trim bench clips its codes at 0 and 255 as the SAR does.
     - trim bench, 20 seeds at every corner (schematic core until the core is drawn); convert end rows
   * - R2
     - I_FS taken as I_B(0xFF) - I_B(0x00) is 255/256 of the full scale and raises the ideal code by 0.9 LSB
       at 80 C.
     - high
     - I_FS is 256/255 of that difference in every bench.
     - ``tests/test_measure.py`` (a DAC of known full scale, which fails on the 255/256 slip); convert
   * - R3
     - Threshold and settling were budgeted apart. With the threshold at 0 LSB and 0.25 LSB of settling left,
       an ideal code of 64.1 converts to 63. A half-LSB current on A alone also unbalances charge injection.
     - high
     - One budget of 0.4 LSB: threshold within 0.1 of +0.5 LSB, settling 0.2, static error 0.1. The half-LSB
       current is a copy of the comparator bias (an I_REF copy) with an identical dummy on B.
     - convert code error (typical in CI, every corner as a row); testmode
   * - R4
     - A start-up bench that measures settling against the core's own final value passes a core that never
       starts.
     - high
     - Each core settles against its own I_PTAT at the end of a 160 us run, and the row core_startup_final
       holds that final current within 1 % of a second core forced into its started state, so a core that
       never starts fails it.
     - startup bench, 1 us and 100 us ramps, every corner
   * - R5
     - Model agreement judged on single noisy conversions passes all nine comparisons only about one run in
       four, and a model without the +0.5 LSB threshold differs by 1 LSB half of the time.
     - medium
     - Agreement runs the model with its noise off and with the threshold.
     - agreement bench at every corner: the model's codes with noise off and the +0.5 LSB threshold, on a DC
       sweep of the same corner, against one whole-circuit conversion at -20, 27 and 80 C
   * - R6
     - A low-frequency noise limit of 0.2 LSB gives a resolution gain of 3.5 to 3.9, under the limit of 4.
     - medium
     - Low-frequency noise at most 0.12 LSB and white noise at least 0.9 LSB at every corner.
     - noise bench, rows white_noise_low, white_noise_high and slow_noise at every corner (doc/noise.md); slow_noise
       is missed and listed in signoff/pending
   * - R7
     - valid pulsed only on a changed code, so 32 strobes spanned 44 conversions. A test_mode change
       mid-conversion could mark a partial conversion.
     - medium
     - valid is high in cycle 9 of every whole conversion. A mode change restarts at cycle 0.
     - logic bench (``benches/logic_bench.sv``), a mode change in every cycle of a conversion and of the
       forced-code sequence; convert reads the code with valid high
   * - R8
     - The longest run was budgeted as one conversion, but the convert deck holds three temperatures of about
       14 cycles each.
     - medium
     - The convert deck is the budgeted longest run. Decks hold the clock idle through reset and start each
       temperature from its operating point. A temperature is 16 cycles: two forced codes, a restart and one
       whole conversion. The logic now runs in Icarus through d_cosim and the solver settings of the first cut
       are gone (D4), so the deck takes 5.7 min a corner at one thread with the extracted core.
     - bench CPU times in the README's results table
   * - R9
     - The level shifters were booked at 0.2 uA, but with the latch they draw about 3 uA at 5 MHz.
     - low
     - Booked at 3 uA, 25 uA in total against 36 uA.
     - convert analog power

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - C1
     - A 3 mV threshold mismatch in the comparator latch at 2 uA equals about 14 codes, which no budget holds.
       At -20 C with a 2-sigma core and the corner shift the code clips at 0.
     - high
     - The comparator's offset must be measured with mismatch seeds at -20 and 80 C and added to the trim
       bench's codes before clipping, and the latch resized if the sum leaves the guard.
     - trim bench: the comparator's threshold is searched in the same run at -20 and 80 C and walked in the
       SAR before clipping; own rows spread_cold_end and spread_hot_end, 20 seeds, every corner, both met
       (spread by source, below).
   * - C2
     - A trim bench that takes codes from the DAC end points alone never sees a light MSB. A 3 % light MSB
       loses codes 125 to 127 and leaves about 0.95 C after trim.
     - high
     - The trim bench reads I_B for each DAC bit alone and for codes 0 and 255, finds each code by a SAR walk
       over those weights with the half-LSB threshold, and removes only the rounding of an ideal quantiser.
     - trim bench, 20 seeds at every corner; ``tests/test_measure.py`` (a 3 % light MSB must show)
   * - C3
     - The three convert temperatures never put a large DAC step next to a decision, so a settling residue of
       3 LSB after the 64 LSB step passes every row.
     - high
     - The settling bench steps the code through the level shifters from 0x80 to 0x40, back to 0x80 and to
       0xC0, and reads I_B at the comparator 95 ns after each step against its settled value. It showed that
       4u x 40u mirrors, chosen for matching, left 42 LSB, so the A and B mirrors were 2u x 8u. They have since
       been removed (cases E2 and E3).
     - settling bench, own row settling_residue (at most 0.2 LSB, every corner)
   * - C4
     - The trimmed error is judged on the schematic core, while an extraction that merges the HBTs into two
       instances would draw 14 % mismatch and about 25 codes of spread.
     - high
     - The trim row moves to the extracted core, with its 72 HBTs checked as separate instances before the run.
     - tests/test_core_layout.py counts 76 working npn13G2, each its own instance, in the extracted core; the
       20-seed trim row on it comes with the next whole run (listed in signoff/pending)

Findings of the first cut's review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - D1
     - The untrimmed spread leaves no margin: the -20 C code has a sigma of about 11.5 codes, the mismatch mean
       sits 3 to 6 codes low, and mean less 3 sigma is -8 to -12 codes before the comparator's offset is in.
     - high
     - The comparator's threshold is searched in the trim deck on the same sample and walked in the SAR before
       clipping. Own rows hold mean less 3 sigma of the -20 C code at 0 or more and mean plus 3 sigma of the 80 C
       code at 255 or less. Mirrors A and B are gone and the comparator was redesigned (cases E1 to E6); both
       rows are met at every corner (untrimmed spread by source, below).
     - trim bench, own rows spread_cold_end and spread_hot_end, 20 seeds, every corner
   * - D2
     - phi2 falls 18 ns after phi at fast and 35 ns at slow, so the p-latch hands the n-latch less gain at fast
       and the n-latch's offset grows there.
     - medium
     - The threshold is searched at every corner with mismatch. Runs with mismatch switched off per device pair
       show that the p-latch pair carries nearly all of today's offset. A longer pair moves the offset onto the
       n-latch. The input latch is now a degenerated NMOS pair (case E1), whose threshold sigma is 2.5 to
       2.7 LSB at every corner.
     - trim bench threshold search, every corner; the design-failure note on the latch offset
   * - D3
     - The trim deck stood two PMOS diodes and a resistor in for the comparator, so no mismatch bench held it.
     - high
     - The trim deck holds the real comparator, with phi through a level shifter from a 1.2 V source.
     - trim bench, 20 seeds, every corner
   * - D4
     - One temperature of the convert deck took 600 s, 88 % in device evaluation, with trtol=1 and a 1 ns step
       ceiling needed to pass the clock edges.
     - high
     - Runs of one temperature with the default truncation error showed the stall where phi2 falls: the
       comparator's detb node held about 2 fF, and 5 fF on it carried all nine corner and temperature cases,
       while shunts on the suspected nodes with no DC path did not. detb has a 5 fF MIM capacitor, and the
       logic's gate netlist runs in Icarus through d_cosim with bridges at the corner's dvdd.
     - CI's bench times in the README; the design-failure note on clock-edge timestep failures
   * - D5
     - A .noise of the reset state leaves out the kT/C sampled at reset release, so the noise bench could read
       low and pass a design that misses the resolution.
     - medium
     - The noise bench integrates over the real decision window and adds the sampled kT/C.
     - noise bench: kT/C from the pair's capacitance and the latch's g, reset switch taken out of the .noise sum
       (doc/noise.md)

Cases of the direct signal path
-------------------------------

Mirrors A and B carried 3.6 and 7.1 to 8.1 codes of the untrimmed spread, and mirror B could not grow because
its diode had to settle the 64 LSB step in 95 ns. The comparator now takes the core's PTAT output and the DAC's
output directly. The cases below were worked through with the circuits of that change, each with the run that
showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - E1
     - Both inputs are now sourced by PMOS, so the input latch is an NMOS pair. The kit's NMOS threshold
       mismatch is 7 mV um against 4.5 for PMOS, so a pair of the old p-latch's area and overdrive would offset
       by about 11 LSB.
     - high
     - Each latch device has a 250 kOhm rppd in its source, which drops 0.4 to 0.6 V, so the pair's threshold
       mismatch enters divided by about 0.46 V instead of 0.29 V, and the pair is 16u x 1u. The inputs have the
       headroom for it because no NMOS mirror sits under them.
     - trim bench threshold search with 20 seeds at every corner (spread by source, below)
   * - E2
     - The DAC's output holds 40 to 76 fF and the core's 17 fF. With a and b joined in reset, the common mode of
       the degenerated latch settles with 30 to 45 ns after a 64 LSB step and draws unequal currents from the
       two capacitances, about 1 LSB at release.
     - high
     - A common-gate PMOS cascode at each input keeps the port capacitance off the latch; the ports settle
       with C/gm of the cascode, about 2 ns.
     - settling bench, own row settling_residue, every corner
   * - E3
     - The latch node sits at 1.2 to 1.5 V at every corner, so the inputs sit near 1.8 V at slow. There the
       DAC's cell cascodes, with gates on dacref at 0.69 V, kept 0.06 V across them, and the NMOS dump diode at
       1.0 V made every switched cell's common node jump by 0.8 V. The settling residue was 0.68 LSB.
     - high
     - The DAC's reference cascodes sit in their own wells, so dacref is a body effect higher, and the dump
       sits behind a cascode on the comparator's cascode gate, within about 0.1 V of the output. Residue
       0.074 LSB at slow (design-failure note on the switched-cell kick).
     - settling bench, every corner; the crossings table
   * - E4
     - phi kicks the bias node at reset release. With the cascode gates on it, both inputs moved by about
       1 mV and the unequal capacitances read as a nominal threshold of +7.5 LSB at -20 C and -5.2 LSB at 80 C.
     - high
     - The gates sit behind a 600 kOhm rppd on a 1 pF MIM, which also lifts them 0.3 V for the cascodes'
       headroom at fast, and 40 fF on input a balances the rest. Nominal threshold 0.47 and 0.39 LSB at tt
       (design-failure note on the input cascode kick).
     - trim bench threshold search, every corner
   * - E5
     - The mirrors' noise leaves the decision and the degeneration resistors' noise comes in, so the white
       noise could fall below the 0.9 LSB that dithers the last decisions.
     - medium
     - None needed: the noise bench gives 1.50 to 1.87 LSB of white noise and 0.064 to 0.088 LSB below
       7.8 kHz over the three corners (estimates from .noise, doc/noise.md).
     - noise bench, own rows white_noise_low, white_noise_high and slow_noise, every corner
   * - E6
     - With about 7 codes of sigma at both ends, 18 seeds at tt had their mean at 31.5 codes at -20 C and
       232.0 at 80 C, which left 10 codes of margin at the cold end and 1.6 at the hot end (the other two of
       the 20 found no operating point at 80 C, design-failure note on the trim bench's operating point).
     - medium
     - Four LSB units join the DAC's offset branch, which moves every code down by four.
     - trim bench, own rows spread_cold_end and spread_hot_end, 20 seeds, every corner

Findings of the margin review
-----------------------------

A review of the netlists of the direct signal path found the cases D6 to D12. D9, D10 and D12 are not
built yet; the entries below are those that are.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - D6
     - The start-up and loop benches loaded ptat, ref and bias with NMOS diodes of mirrors that the converter no
       longer has. With the real loads the extracted core keeps 54.6 deg of loop margin at tt and 49.7 deg at
       fast, against the 55 deg we design to; the loads themselves moved the margins by less than 0.1 deg.
     - high
     - Each core in the two benches drives the comparator's input in reset, interface_mirrors with the DAC at
       code 0x80 behind it, and the bias pins of both, from its own rail. Against its own final value the
       start-up takes 32.5 / 33.9 / 31.6 us at tt / slow / fast (`signoff sim ... startup` on the core of commit
       5cfd0fe), against 20 us: the bench had settled each core against a force-started second core with the same
       slow tail (design-failure note on the start-up's slow pole, signoff/pending). The margin target
       is open (signoff/pending): larger loop capacitors met it but cost two trim seeds their threshold search,
       and a core at twice the collector current lost the signal path's operating points together with the D8
       fixes (design-failure notes on the loop margin with the real loads and on the operating points).
     - startup and loop benches, own rows core_startup_target, core_startup_final and
       core_loop_margin_target, every corner
   * - D7
     - The settling bench held phi low, so its 64 LSB steps never met the cascodes' hand-over from the dump
       diodes, the kicks of phi and phi2 on the cascode gates, or the reset's own kick on I_B.
     - medium
     - The bench clocks phi at 5 MHz through its level shifter, steps the code through the shifters on the
       rising edge, and reads I_B where phi rises in the first cycle after each step against the same instant
       in the fifth cycle of that code. The 0x7F to 0x80 step is added, and no residue is printed unless the
       p-latch decided in every cycle. On the circuit before the D8 fixes the worst step, 0x80 to 0xC0, left
       0.079, 0.069 and 0.154 LSB at slow, tt and fast (deck of commit 8842d5f), where the unclocked bench read
       0.076 LSB at fast. With the D8 fixes the worst is 0.068 LSB at slow (sign-off run of commit a94e304). No
       circuit change was needed for it.
     - settling bench, own row settling_residue, every corner; the crossings table
   * - D8
     - No bench showed the 100 mV saturation budget. The first headroom run found the comparator's input
       cascodes at 0.014 to 0.087 V at code 0xFF and 80 C, and the DAC's dump cascode in triode at 0xFF
       (-0.082 V at slow), where no cell feeds the dump and its node floats.
     - medium
     - The comparator's lift resistor is 890 kOhm instead of 580 kOhm, one MSB unit always feeds the DAC's
       dump, and the DAC's reference cascodes are 8u x 1u so that the cells' cascodes keep their room
       (design-failure notes on the comparator's input cascodes and the DAC's dump and cell cascodes). At
       commit f8bb020 the least margin was 0.165, 0.179 and 0.145 V at slow, tt and fast and at least 0.130 V
       at the crossings, nominal devices only. The added unit drew part of the trim bench's mismatch seeds
       anew, and the hot-end spread row now misses by 1.7 codes (design-failure note on the spread after the
       headroom changes, signoff/pending).
     - headroom bench, own row headroom, every corner and the crossings
   * - D11
     - CI took 51 min on 8 cores against the 30 min aimed at: 60 trim runs of about 250 s at one thread were
       about 250 of its 346 CPU-minutes. Each of the deck's ten DC sweeps solved its operating point from zero
       after a reset (5 to 9 s each), and each comparison of the threshold search took about 11 s.
     - medium
     - The trim deck reads every code it needs in two DC sweeps (the code follows the temperature through
       B-sources in the first), and the search runs at reltol=3e-4, starts the cold search with a 1 LSB step
       and aims in the measured I_B - I_A. The 60 runs of ``signoff sim signoff/tustempsar.toml trim --corner
       slow,fast,tt --samples 20 -j 8`` at commit e017777 took 100 to 174 s each (mean 139 s, eight at a time), and every seed
       found its thresholds (design-failure note on the trim bench's time). A clean-clone CI run at commit
       5bece57 took 32 min, still above the 30 min aimed at.
     - CI time in the README, measured on a clean clone; signoff/pending while above 30 min

Untrimmed spread by source
--------------------------

For every seed the trim bench prints each block's current ratio, read at its ports at code 0, and the
comparator's threshold at -20 and 80 C. A ratio's relative sigma times the code's sensitivity to it gives that
block's share of the code sigma. The sensitivity is 256 I_A/I_FS for the core and dacref (510 codes at -20 C,
710 at 80 C), 256 I_OFF/I_FS for the DAC offset (484) and the ideal code for the DAC's full scale. The
comparator's share is the sigma of its threshold in LSB.

The figures below come from one run, ``signoff sim signoff/tustempsar.toml trim --corner tt,slow,fast
--samples 20 -j 7`` at commit cfa8d40, extracted core and schematic for the other blocks, 20 seeds at each
corner. The seeds draw the same device mismatch at every corner, so the corners differ by less than 0.2 code and
one column shows the worst of the three. Codes, 1 sigma, at -20 C / 80 C:

.. list-table::
   :header-rows: 1
   :widths: 18 26 18 12

   * - source
     - ratio
     - codes, -20 / 80 C
     - budget
   * - core (extracted)
     - I_PTAT / I_REF'
     - 6.6 / 6.6
     - 5
   * - dacref (2u x 80u units)
     - I_REF'' / I_REF'
     - 2.2 / 2.6
     - 3
   * - DAC offset
     - I_OFF / I_REF''
     - 1.3 / 1.1
     - 1.5
   * - DAC full scale
     - I_FS / I_REF''
     - 0.1 / 0.6
     -
   * - comparator
     - threshold
     - 2.6 / 2.7
     - 3
   * - root sum of squares
     -
     - 7.5 / 7.7
     - 7
   * - code sigma, measured
     -
     - 8.1 / 8.4
     -

Mean less 3 sigma of the -20 C code is 2.4, 0.4 and 3.4 codes at tt, slow and fast, and mean plus 3 sigma of
the 80 C code is 251.8, 247.4 and 254.3, so both own rows are met at every corner, with 0.4 code to spare at the
cold end at slow and 0.7 at the hot end at fast. The worst trimmed error of the 60 runs is 1.07 C (fast, sample
5). The core is now the largest term and is above its budget on the extracted layout (3.6 codes on the
schematic core in a scratch run of 8 seeds), so the margins rest on it; the comparator and the DAC are within
their budgets. Over the seeds the comparator's threshold sits on average 0.4 to 0.6 LSB below +0.5 LSB.
