# tustempsar datasheet

tustempsar converts die temperature to an 8-bit code every 2 us (ten cycles of a 5 MHz clock) in IHP SG13G2.
It runs from a 3.0 to 3.6 V analog rail and a 1.2 V logic rail over -20 to 80 C. The mean of 32 codes, taken
off-chip, is the temperature reading; thermal noise at the comparator dithers the last decisions so that the
mean resolves below one code.

Every figure below names the run that made it. The characteristics table is the first cut's run; the README's results table gives the later CI run with the core extracted. None comes
from the model, which is not built yet.

## Transfer function

The code is the SAR's approximation of

    ideal = 256 * (I_PTAT - I_OFF) / I_FS

with I_PTAT, I_OFF and I_FS as seen at the comparator's inputs. I_FS is 256/255 of I_B(0xFF) - I_B(0x00).
The comparator's threshold sits at +0.5 LSB, so the code rounds the ideal code. One code is about 0.5 K.

![transfer at tt](transfer_tt.png)

The plot is drawn by doc/plot_transfer.py from the DC trim bench at tt (`make trim T1=0 T2=60`): the code of a
SAR walk over the measured DAC bit weights against the ideal code, and the error left after the two-point trim.
The -0.44 C at -20 C is one code lost where the ideal code (28.50) sits on a rounding boundary and the LSB
segment is 0.5 % heavy.

## Characteristics

Schematic figures of one `signoff run` on 2026-12-23 (the results table of the README gives the same run at
every corner). The corners are slow (ss, 3.0 V, -20 C), tt (3.3 V, 27 C) and fast (ff, 3.6 V, 80 C).

| parameter | slow | tt | fast | unit |
|---|---|---|---|---|
| code at -20 C | 27 | 29 | 30 | |
| code at 27 C | 120 | 123 | 125 | |
| code at 80 C | 225 | 229 | 232 | |
| error against the ideal code, worst of three temperatures | 0.47 | 0.36 | 0.48 | LSB |
| slope, 80 C less -20 C over 100 K | 1.98 | 2.00 | 2.02 | codes/K |
| analog power during conversion, 27 C | 50.3 | 64.8 | 83.3 | uW |
| trimmed error, 0/60 C trim, worst of 20 seeds | 0.85 | 1.02 | 0.76 | C |
| untrimmed code sigma at 80 C, 20 seeds | 11.3 | 11.2 | 10.9 | codes |
| start-up, worst of 1 us and 100 us supply ramps | 9.6 | 7.3 | 6.6 | us |
| resolution at 32 conversions | | not built yet | | K rms |


## Trim

The converter is trimmed in production at two temperatures, 0 and 60 C by default. With the mean codes c1 at T1
and c2 at T2, the temperature is

    T = T1 + (code - c1) * (T2 - T1) / (c2 - c1)

`make trim T1= T2=` runs this on the DC trim bench and prints the worst residual over -20 to 80 C with the
rounding of an ideal quantiser taken out. The untrimmed code must stay inside 0 to 255 at both ends, because a
clipped code cannot be trimmed.

## Test mode

With test_mode high the DAC holds test_code from the next clock edge and decision gives the comparator's result
of every cycle. valid stays low. A tester steps test_code to find the code where decision changes, and checks
monotonicity without temperature steps. `make testmode CODE=0x80` runs one forced code on the whole circuit.
A change of test_mode restarts the sequence at cycle 0, and the first valid code follows a whole conversion.

## Power and area

Analog power during conversion is given in the table above. Only the bipolar core is drawn so far. It takes
263 um x 290 um (76,300 um2, the bipolar_core.area_um2 figure of `signoff run signoff/core.toml`), against the
6,500 um2 budgeted, because its 119 mirror units of 0.5u x 40u and the 0.5u x 200u start-up pull-up set the
width of their rows. doc/bipolar_core_layout.md describes its floorplan. The architecture budgets 5,000 um2 for
the DAC, 2,000 um2 for the mirrors, 1,000 um2 for the comparator and shifters and 3,000 um2 for the logic.
