# convert bench: "timestep too small" when reset is released

## What failed
The first whole-circuit run stopped at 100.57 ns, just after rst_n rose, with "Timestep too small" on the
comparator's bias node at one attempt and on the emitter node of Q2 at another, at tt and -20 C. No figure was
printed.

## Cause
Not isolated. The release of reset switches the logic's supply current on dvdd, while the nodes named carry only
tens of nanoamps through devices in weak inversion; a nearly singular Jacobian at that edge is the likely reason,
and a shunt on every node, which removes such singularities, cures it.

## Fix
The whole-circuit decks set `rshunt=1e12`, a 1 TOhm shunt from every node to ground. At 3.6 V it leaks at most
3.6 pA, a thousandth of an LSB (3.3 nA). The run then passes the edge with gear integration. Trapezoidal
integration also passed, but gear was kept because it damps the latch edges without ringing.
