# current_dac: slow settling once the output sat at the comparator's input voltage

## What failed
With the DAC feeding the comparator's cascode directly, the settling bench at slow (ss, 3.0 V, -20 C) read a
residue of 0.68 LSB 95 ns after the 64 LSB steps, against 0.2 LSB. The residue decayed with a time constant of
100 to 200 ns.

## Cause
The output now sits at about 1.83 V at slow instead of 1.1 V. Two things followed, both seen in the bench's
waveforms.
- The unselected currents went to an NMOS diode at about 1.0 V, so a cell's common node jumped by 0.8 V when it
  was switched. The charge reached the shared cascode and source gates, whose recovery takes 100 ns to several
  microseconds, and every cell's current drifted after a step.
- The cells' cascodes, with their gates on dacref at 0.69 V, were left with 0.06 V across them (bit7_src
  1.90 V, bit7_com 1.84 V), so they no longer shielded the source devices from the output.

## Tried
| change | residue at slow (LSB) |
|---|---|
| dump at 1.0 V (NMOS diode) | 0.68 |
| cascode gates filtered with 1 pF | 0.47 |
| dump behind an 8u x 2u PMOS cascode on the comparator's cascode gate | 0.30 |
| the same cascode at 1.5u x 2u, dump 60 mV above the output | 0.90 |
| 3u x 2u | 0.23 |
| 3u x 2u and 1 pF from dacref to avdd | 0.39 |
| reference cascodes at 0.5u x 40u, to lower dacref | 8.8 (cell cascodes in deep triode) |

## Fix
- The dump sits behind a 3u x 2u PMOS cascode whose gate is the comparator's cascode gate, so it stays within
  about 0.1 V of the output at every code.
- The reference cascodes (and those of the LSB reference) sit in their own wells, tied to their sources. dacref
  then sits a body effect higher, and the cells' cascodes keep 0.4 V across them at slow.

The residue is 0.074 LSB at slow. Every figure above comes from a scratch copy of the settling deck run with
`signoff sim ... --corner slow --schematic`; the copies are not kept.
