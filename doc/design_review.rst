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
     - The reference is a second core forced into its started state. A core that never reaches it prints no
       settling time and fails.
     - startup bench, 1 us and 100 us ramps, every corner
   * - R5
     - Model agreement judged on single noisy conversions passes all nine comparisons only about one run in
       four, and a model without the +0.5 LSB threshold differs by 1 LSB half of the time.
     - medium
     - Agreement runs the model with its noise off and with the threshold.
     - not built yet: the agreement bench comes with the model (listed in signoff/pending)
   * - R6
     - A low-frequency noise limit of 0.2 LSB gives a resolution gain of 3.5 to 3.9, under the limit of 4.
     - medium
     - Low-frequency noise at most 0.12 LSB and white noise at least 0.9 LSB at every corner.
     - not built yet: the noise bench (listed in signoff/pending)
   * - R7
     - valid pulsed only on a changed code, so 32 strobes spanned 44 conversions. A test_mode change
       mid-conversion could mark a partial conversion.
     - medium
     - valid is high in cycle 9 of every whole conversion. A mode change restarts at cycle 0.
     - ``tests/cases/sar_logic_tb.sv`` run by ``tests/test_logic.py``; convert reads the code with valid high
   * - R8
     - The longest run was budgeted as one conversion, but the convert deck holds three temperatures of about
       14 cycles each.
     - medium
     - The convert deck is the budgeted longest run. Decks hold the clock idle through reset and start each
       temperature from its operating point. A temperature is 16 cycles: two forced codes, a restart and one
       whole conversion. In CI it took 32 min for the three temperatures at one thread, so a conversion takes
       about 6.6 min, above the 4 min that called for reshaping. The solver settings that carry the run through the clock edges
       cost most of it, as the design-failure note on clock-edge timestep failures records.
     - open: bench CPU times in the README's results table (listed in signoff/pending)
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
     - open: no bench runs the comparator with mismatch yet, and the trim bench leaves it out (listed in
       signoff/pending). The rest of the spread is 10.6 to 11.3 codes (1 sigma, 20 seeds, every corner, trim
       bench in CI, schematic).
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
       4u x 40u mirrors, chosen for matching, left 42 LSB, so the A and B mirrors are 2u x 8u.
     - settling bench, own row settling_residue (at most 0.2 LSB, every corner)
   * - C4
     - The trimmed error is judged on the schematic core, while an extraction that merges the HBTs into two
       instances would draw 14 % mismatch and about 25 codes of spread.
     - high
     - The trim row moves to the extracted core, with its 72 HBTs checked as separate instances before the run.
     - tests/test_core_layout.py counts 76 working npn13G2, each its own instance, in the extracted core; the
       20-seed trim row on it comes with the next whole run (listed in signoff/pending)
