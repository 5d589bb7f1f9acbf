# whole-circuit benches: the logic's binary not found from a path with capitals

## What failed
A clean-clone run of .ci/run in /tmp/ci-clean.PdXHDx (commit 1d0159f) failed every convert, agreement and
testmode run with "Unable to open input file" on stderr, and the convert run at fast, 80 C hung in ngspice (idle
on a futex) until signoff stopped the bench after its 40 minutes. The same benches pass from /work/main.

## Cause
ngspice lowercases a .model line, the quoted strings in it too. The d_cosim model of the logic named its binary
by the absolute path $ROOT/build/sar_logic.vvp, so Icarus was asked for /tmp/ci-clean.pdxhdx/... . A checkout
whose path holds no capitals hides it.

## Fix
benches/whole_circuit.py puts a link to each d_cosim binary in the run's folder, where ngspice runs, and the
deck names the link by the binary's own lowercase name; a binary name with capitals stops the bench with a
message. `signoff sim signoff/tustempsar.toml convert --corner fast --samples 0` from a clone in
/tmp/w/CapClone with its runs in build/Sim (commit 5bece57) converts at all three temperatures (code error
0.29 LSB). A d_cosim whose binary does not open still hangs ngspice rather than failing; the bench's time-out is
what stops it.
