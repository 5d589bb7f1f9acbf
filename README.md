# tustempsar

tustempsar is a temperature-to-digital converter for a MEMS inertial-sensor chip in IHP SG13G2. A bipolar core
makes a PTAT current and a reference current, and a current-mode SAR compares the PTAT current with an offset
8-bit current DAC. It gives an 8-bit code every 2 us from a 5 MHz clock. Thermal noise at the comparator dithers
the last decisions, so the mean of 32 codes, taken off-chip in 64 us, resolves far below one code. 256 codes span
127 K (0.5 K a code, code 0 near -32 C). The analog rail is 3.0 to 3.6 V, the logic rail 1.2 V, and the range
-20 to 80 C. Codes are valid from 200 us after avdd and dvdd reach their range; before that the DAC's LSB half is
still settling, and I_B lies more than 0.5 LSB from its final value (power-up bench, in the results below).

```
          avdd 3.3 V                                                       dvdd 1.2 V
 +--------------+          I_PTAT = I_A          +------------+ decision  +-----------+
 | bipolar_core |------------------------------->| current_   |---------->| sar_logic |--> code[7:0], valid
 |  PTAT cell   |   bias                         | comparator |  (1.2 V)  | (stdcell) |--> decision
 |  CTAT cell   |------------------------------->|            |<---phi----|           |<-- clk, rst_n,
 |  start-up    |  I_REF'  +-------------+       +------------+  (3.3 V)  +-----------+    test_mode,
 +--------------+--------->| interface_  |             ^ I_B = I_OFF + I_DAC       | dac[7:0]  test_code[7:0]
                           | mirrors     |             |                           v
                           +-------------+       +-------------+          +-----------------+
                              I_REF'' +--------->| current_dac |<- d, db -| level_shifter x9|
                                                 +-------------+  (3.3 V) +-----------------+
```

## Results

The table's figures come from `signoff run signoff/tustempsar.toml` of commit a94e304 on this machine (8 cores),
and the trim and spread rows from the two-pass trim deck on the same circuit: `signoff sim
signoff/tustempsar.toml trim --corner tt,fast --samples 20` at commit 16663d8 and the 20 slow runs of `signoff
sim signoff/tustempsar.toml trim --corner slow,fast,tt --samples 20 -j 6` at commit a0a393f (stopped after
them), whose trim deck is the same. The start-up rows come from the start-up bench of commit 5cfd0fe, which
settles each core against its own final value, on the same
circuit (`signoff sim signoff/tustempsar.toml startup --corner tt` and `--corner slow,fast`), and the power-up wait from
`signoff sim signoff/tustempsar.toml powerup --corner tt,slow,fast` on the circuit of commit 98dab2a. The circuit
has not changed since a94e304. The core is the extracted netlist of its layout in every bench that holds it, the other
analog blocks are schematics, the logic's gate netlist runs in Icarus in the whole-circuit benches, and the
resolution rows come from the model with noise estimated from `.noise`. The corners are tt (3.3 V, 27 C), slow
(ss, 3.0 V, -20 C) and fast (ff, 3.6 V, 80 C).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| code error against the ideal code, -20/27/80 C (LSB) | at most 1 | 0.18 (least) | 0.37 (worst) | |
| codes at -20 / 80 C | at least 8 / at most 247 | | 23 (least) / 221 | 26 / 229 (greatest) |
| code span, 80 C less -20 C | at least 180 | | 198 (least) | 203 (greatest) |
| forced-code decision step at the ideal code -2 and +2 | at least 1 | 1 | 1 | 1 |
| analog power during conversion, 27 C (uW) | at most 120 at tt | 80.7 | | |
| trimmed error, 0/60 C trim, worst of 20 seeds (C) | at most 2.0 (stretch 1.2) | | 1.07 (worst) | |
| mean less 3 sigma of the -20 C code, 20 seeds | at least 0 (own row) | 3.93 | 2.21 (worst) | 4.57 |
| mean plus 3 sigma of the 80 C code, 20 seeds | at most 255 (own row) | 253.6 | 248.7 | **256.7, missed** |
| supply shift over 3.0 to 3.6 V, 27 C (C) | at most 0.5 | | | 0.0032 (worst) |
| core start-up after 1 us and 100 us ramps, real loads, against its own final value (us) | at most 20; 15 (own row) | **32.5, missed** | **33.9, missed** (worst) | **31.6, missed** |
| core's final I_PTAT against a force-started core (%) | at most 1 (own row) | 0.00004 | 0.00007 | 0.00003 |
| wait after both rails ramp from zero until I_B at code 0xE8 stays within 0.5 LSB (us) | at most 200 (own row) | 152.0 | 173.4 (worst) | 132.2 |
| core loop phase margin, real loads (deg) | at least 45; 55 (own row) | **54.6, missed** | 56.1 | **49.7, missed** |
| settling residue where phi rises after a SAR step, clocked (LSB) | at most 0.2 (own row) | | 0.068 (worst) | |
| least Vds - Vdsat in the signal path, codes 0x00 and 0xFF, -20 and 80 C (V) | at least 0.1 (own row) | 0.179 | 0.165 | 0.145 (least) |
| largest VCE over 3.0 to 3.6 V (V) | at most 1.2 (own row) | | 0.75 (worst) | |
| resolution at 32 conversions, model (K rms) | at most 0.2 (stretch 0.15) | 0.127 (worst) | 0.123 | |
| resolution gain, one over 32 conversions, model | at least 4 | 5.44 (least) | | |
| white noise per decision, worst of -20/27/80 C (LSB) | 0.9 to 2.2 (own rows) | | 1.51 (least) | 1.92 (greatest) |
| noise below 7.8 kHz, worst of -20/27/80 C (LSB) | at most 0.12 (own row) | | 0.088 (worst) | |
| model against transistors, -20/27/80 C (LSB) | at most 1 | | | 1 (worst) |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| routed logic: setup slack, hold slack (ns), route violations | at least 0, 0, at most 0 | 59.5, 0.178, 0 | | |

A blank cell is a corner that is met and neither the worst nor the best. Every row of the specification is met
but the core's start-up, and three rows of our own are not; signoff/pending lists them with their figures, so the
verdict is SIGNOFF OPEN:
- The core's current settles 31.6 to 33.9 us after a 1 us ramp, against 20 us. The pole of pg2, the gate of 96
  mirror units, recovers from the kick's sixfold overshoot with a time constant near 5.4 us. A core at twice the
  collector current with half the output units, a longer kick, larger loop capacitors and a wider PCB settled
  within 11.8 / 16.6 / 12.1 us at tt / slow / fast on its extracted layout and kept 0.145 V of headroom at tt
  and fast (a `signoff run signoff/tustempsar.toml` of that circuit, which did not land). The benches now reach
  its operating points along paths in temperature, but its transients stop on "timestep too small" in some
  benches (testmode at fast; convert at slow once the comparator's latch had wire estimates), so it is not in
  the circuit yet (design-failure notes "bipolar_core: start-up settles 31 to 34 us after the ramp" and
  "bipolar_core: the start-up fix loses operating points at -20 C").
- The loop margin meets the specification's 45 deg but not the 55 deg we design to at tt and fast. Larger loop
  capacitors (CD1 34 um, CD3 20 um) gave 60.7 deg or more at every corner, but two trim seeds then stopped on
  "timestep too small" in the threshold search's transient, so they are not in the circuit (design-failure
  note "bipolar_core: loop margin below 55 degrees with the real loads").
- The hot end of the untrimmed spread misses 255 by 1.7 codes at fast. The headroom changes added devices, which
  drew part of each seed's mismatch anew; the room between the two spread rows was 1.1 codes and is now about
  0.6 (design-failure note "Untrimmed spread: the hot end past 255 after the headroom changes"). The design for
  4 codes of room comes next.

The start-up and loop benches load the core with the comparator's input in reset, interface_mirrors with the DAC
behind it and the bias pins of both. The settling bench clocks phi at 5 MHz through its level shifter and reads
I_B where phi rises in the first cycle after each step (0x7F to 0x80, 0x80 to 0x40, 0x40 to 0x80, 0x80 to 0xC0)
against the fifth cycle of the same code. The headroom bench reads the PSP model's Vds - Vdsat of the core's
outputs, interface_mirrors, the DAC's cells and cascodes and the comparator's input cascodes from operating points
with nominal devices, each the last point of a DC sweep of the temperature from 27 C. For it the comparator's
lift resistor went from 580 to 890 kOhm, the DAC's reference cascodes from 2u x 2u to 8u x 1u, and one MSB unit
now always feeds the DAC's dump (design review D6 to D8).

No figure rests on ngspice's transient fallback. The benches fail a run whose operating point came from it
(design-failure note "Signal path: operating points lost after the headroom changes"). The trim, loop, noise,
headroom and power-up benches run in two passes (benches/two_pass.py): a DC sweep of the temperature in 20
steps from 27 C (or from 50, 0 or 80 C where the gmin steps lose that start) to the deck's temperature writes
the circuit's node voltages, and the deck then starts from them as nodesets, because gmin stepping from zero
lost points of the start-up fix where the sweep reached them (design-failure note "bipolar_core: the start-up
fix loses operating points at -20 C"). The headroom bench takes such a path to 27 C for each of its two codes
and runs its deck once for each. The power-up deck sources a circuit with the nodesets of its own code for each
of its three operating points, and its own circuit, without nodesets, for the `uic` transient from zero. The
trim deck runs each comparison of its threshold search as a transient of its own.

The trim deck reads the DAC's weights in two DC sweeps, and its threshold search takes few and cheap
comparisons (design-failure note on the trim bench's time). In `signoff sim signoff/tustempsar.toml trim --corner
slow,fast,tt --samples 20 -j 8` at commit e017777, before the headroom changes, its 60 runs took 100 to 174 s
each (mean 139 s, eight at a time on 8 cores). With the two passes and a transient for each comparison, the 31
slow and fast runs of the same command with -j 6 at commit a0a393f took 148 to 239 s each (mean 191 s), on a
machine that other runs shared (load about 8). The agreement bench's model decides at the comparator threshold
that the trim deck's search finds at the same corner. The model and the transistors give the same codes at slow
and one code apart at 80 C at tt and fast, where the full scale that the convert deck reads in its transient is
0.14 to 0.16 % below the DC sweep's that the model takes (0.3 LSB at code 228); the row's limit is 1 LSB.

A clean-clone run of .ci/run at commit 04d8937 (ci-clean, an empty HOME, 8 cores, with bare ngspice runs of
one or two threads sharing the machine for part of it) ended green in 72 min and 437 CPU-min: signoff/core.toml
SIGNOFF PASS, and signoff/tustempsar.toml SIGNOFF OPEN with 27 of 31 rows passed in 3615 s, the other four the
pending rows above, and all three planted faults caught in 588 s. At d381c21, before the noise and power-up
benches took their paths in temperature, the same run took 57 min and 382 CPU-min. That is above the 30 min
aimed at, and signoff/pending lists it.

## Use

Two commands do the whole set-up on a fresh machine with the tools below:

```
make typ     # the whole converter at typical, each code beside its ideal code (2.0 min)
make test    # the project's own tests, then signoff run on signoff/core.toml and signoff/tustempsar.toml (what CI runs)
```

The make typ time is the wall time of `time make typ` at commit 8950c3a on an 8-core machine that other jobs
shared (load average about 5). The three temperatures run side by side, so the target takes about as long as one of them.

| target | runs |
|---|---|
| `make typ` | convert bench at tt: codes at -20, 27 and 80 C beside 256*(I_PTAT-I_OFF)/I_FS from the same run |
| `make corners` | every transistor bench at tt, slow and fast |
| `make crossings` | the shortest bench of each block at four crossing corners outside the sign-off (crossings/crossings.toml); results in doc/crossings.md |
| `make mc SEEDS=20` | trim bench with SEEDS mismatch seeds at every corner |
| `make trim T1=0 T2=60` | two-point trim bench at tt with T1 and T2 on the trim sweep's 5 C grid: code, trimmed reading and residual error every 5 C from -20 to 80 C, then the worst residual; signoff's output goes to build/trim.log |
| `make testmode CODE=0x80` | forced-code mode at tt with the DAC held at CODE: the code, its decision and the ideal code 256*(I_PTAT-I_OFF)/I_FS from a run of the end codes at the same corner; signoff's output goes to build/testmode.log |
| `make flow` | places and routes sar_logic with OpenROAD-flow-scripts into build/flow, then prints its slack, route violations and core area |
| `make core` | draws the bipolar core (build/bipolar_core.gds), then signoff/core.toml: DRC, LVS, extraction and the supply sweep on the extracted core |
| `make noise N=32` | noise bench at tt: white and slow noise from .noise, then the model's resolution at 1 and 32 conversions (an estimate, doc/noise.md); N other than 32 reruns the model for means of N codes (about 2.5 min) |

A bad argument (CODE=0x1FF, T1 equal to T2, SEEDS=0, N=0) stops with a message before anything runs.

The sign-off is `signoff`, a command installed on the machine (`signoff help`). The project needs it, ngspice 45
with the kit's OSDI models, Yosys with read_slang, Icarus Verilog, OpenROAD and OpenROAD-flow-scripts (FLOW_HOME,
by default /opt/orfs/flow), Python 3 with pytest and matplotlib (the datasheet plots; .ci/run installs both from PyPI), GNU make and patch, and the IHP SG13G2 kit under PDK_ROOT.
Only a last line of SIGNOFF PASS is signed off. Until every row and part is built the verdict is SIGNOFF OPEN,
and signoff/pending lists what is open, each with its reason.

## Design

| cell | function |
|---|---|
| bipolar_core | 1:8 npn13G2 pair as 8 and 64 single-emitter instances, R1, base-current recovery, CTAT cell (Q3, R2), static start-up; PMOS cascode outputs for I_PTAT (2.0 uA), I_REF' (0.85 uA) and a bias copy |
| interface_mirrors | NMOS cascode mirror: dacref sinks I_REF'/4 from the DAC |
| current_dac | PMOS cascode unit cells, 4 MSB and 4 LSB split through a 4:1 mirror, a 484 LSB offset branch, and a dump behind a cascode at the output's voltage |
| current_comparator | reset-then-latch current comparator: common-gate PMOS cascodes at both inputs, a cross-coupled NMOS latch with 250 kOhm rppd in its sources, a PMOS latch and an SR latch; a half-LSB sink on B and its dummy on A; phi2 made inside from the bias |
| level_shifter | cross-coupled 1.2 to 3.3 V shifter, nine copies (d7 to d0 and phi) |
| sar_logic | SystemVerilog (rtl/sar_logic.sv), synthesised by Yosys onto sg13g2_stdcell; the whole-circuit benches run its gate netlist in Icarus (cells/sar_logic_cosim.spice) |

cells/tustempsar.spice wires the blocks and the logic. It is flat, because ngspice's `.probe` reaches only
top-level instances and the benches read the comparator's input currents at its ports.

The whole-circuit benches co-simulate the logic with ngspice's d_cosim. The synthesised gate netlist and the
kit's cell models run in Icarus (build/sar_logic.vvp, built by make), while every analog block, the level
shifters among them, stays transistors. The bridges switch at half the corner's dvdd, each input carries the
gate capacitance of the netlist's pins, and each output is a ramp of the kit's unloaded edge behind 2.5 kOhm,
so the load shapes the edge. Icarus cannot restart in one ngspice process, so benches/whole_circuit.py runs
each transient in a process of its own. The convert bench runs its three temperatures side by side, one ngspice
process each, so it takes three threads for about the time of one temperature. The agreement bench runs five
processes side by side: the DC sweep that gives the model its currents, the trim deck whose threshold search
gives the model the comparator's threshold at the same corner (at -20 and 80 C, linear between them), and the
three temperatures of the transistors.

A conversion is ten clock cycles. The rising edge loads the trial code and the comparator resets while the DAC
settles, phi rises on the falling edge and the latch decides. Cycle 0 settles 0x80, cycles 1 to 8 decide bits
7 to 0, and cycle 9 updates code and raises valid, on every conversion. In forced-code mode (test_mode high) the
DAC holds test_code and decision gives each cycle's comparator result one clock edge later. A change of test_mode restarts at cycle 0.

| pin | direction | function |
|---|---|---|
| avdd, dvdd, vss | supply | 3.3 V analog, 1.2 V logic, ground |
| clk | in | 5 MHz |
| rst_n | in | asynchronous reset, active low |
| test_mode, test_code[7:0] | in | forced-code mode and its code |
| code[7:0], valid | out | last result, valid high in cycle 9 |
| decision | out | comparator decision of each cycle, registered |

The logic is placed and routed by the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform
(flow/config.mk, flow/constraint.sdc). The flow times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
views in one session with a 5 % derate, early and late, and its final report gives the slack at each corner on
the extracted routed design. The clock is 200 ns, and every other port has 40 ns (20 % of the cycle) outside the
block. The flow bench (signoff/tustempsar.toml) runs it afresh in about a minute on two threads.

| figure | routed sar_logic |
|---|---|
| worst setup slack, slow and fast (ns) | 59.48 (phi, from the falling clock edge) |
| worst hold slack, slow and fast (ns) | 0.178 (fast) |
| detailed-route violations | 0 |
| core area (um2) | 3456, in a 96.5 x 96.5 um die |

These figures are from `signoff sim` of the flow bench, not from a CI run.

doc/design_review.rst keeps the findings of the plan's review and what covers each. doc/noise.md gives the
method and figures of the noise bench. doc/failures/ has a short note for each design failure met, with its
cause and fix.

## Repository

| folder | holds |
|---|---|
| cells/ | one block a file, and the top level |
| crossings/ | the configuration of the crossing corners, kept outside signoff/ because CI runs every configuration there |
| rtl/ | the SAR logic |
| layout/ | the bipolar core's drawing script |
| benches/ | ngspice decks, the measurement script that their post steps run, and the logic bench in Icarus |
| flow/ | the Yosys script and the gate-netlist writer, and the place-and-route configuration with its bench script |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | design review and design-failure notes |

build/ holds what make generates (the gate netlist of sar_logic and its Icarus build among it) and is never
committed.
