# current_comparator: input node collapse on ss at -20 C

At the slow corner (3.0 V, -20 C) with I_A = I_B = 2.4 uA, node b sat at 0.18 V during reset while node a was at
1.3 V, and the bisection returned a threshold of -2.6 LSB.

The input steering and reset switches were single PMOS devices with their wells on avdd. With the latch nodes near
1.5 V, the body effect raised their threshold to about the available gate drive, so they could no longer carry the
input current.

Every switch on a, b and the p-latch nodes is now a transmission gate, with an extra inverter for the reset gate's
NMOS. At slow with 2.4 uA both nodes stay within a few millivolts of each other in reset and the decisions are right.

Figures here come from schematic block benches run while the block was designed; those benches are not kept in
the repository, and the figures were not run again since.
