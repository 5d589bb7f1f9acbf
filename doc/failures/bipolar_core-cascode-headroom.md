# bipolar_core: diode-side cascode out of saturation, fast and hot at 3.0 V

## What failed
At the fast process, 80 C and avdd = 3.0 V, PC4 (the cascode of the CTAT sense diode) sat 5 mV inside its
saturation voltage. PC2 and PC3 had only 0.1 V of margin.

## Cause
In the wide-swing cascode with the diode taken at the cascode drain, the mirror unit and its cascode share the
diode's VSG. PCB (0.5u x 40u) left about 0.45 V across the mirror units, which suits the slow corner but leaves
too little for the cascode when VSG is small, hot and fast.

## Fix
PCB is now 0.5u x 28u. The worst margin is 0.16 V at the slow corner (P4) and 0.15 V at fast, 80 C, 3.0 V (PC4).

Figures here come from schematic block benches run while the block was designed; those benches are not kept in
the repository, and the figures were not run again since.
