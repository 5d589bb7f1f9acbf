# current_comparator: decision stuck at its previous value

With inputs alternating between +0.2 and +0.8 LSB from cycle to cycle, the decision stayed at 1 in every cycle at tt.
The p-latch had resolved the right sign (2.6 mV at the fall of phi2), but the sign flipped when the p-latch nodes were
connected to the n-latch.

The cause was the SR latch, which loaded the n-latch nodes directly. Its gate load on each side depends on the stored
decision (Miller coupling from the output that starts to switch), so the n-latch favoured the previous result.

Two identical inverters now sit between the n-latch and the SR latch, and the SR latch is made of NAND gates driven
by the inverted signals. Both n-latch nodes now see the same load whatever was stored, and the alternating test
passes at tt, slow and fast.

Figures here come from schematic block benches run while the block was designed; those benches are not kept in
the repository, and the figures were not run again since.
