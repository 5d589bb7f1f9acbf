# tustempsar

tustempsar is a temperature-to-digital converter for a MEMS inertial-sensor chip in IHP SG13G2. A bipolar core
makes a PTAT current and a reference current, and a current-mode SAR compares the PTAT current with an offset
8-bit current DAC. It gives an 8-bit code every 2 us from a 5 MHz clock. Thermal noise at the comparator dithers
the last decisions, so the mean of 32 codes, taken off-chip in 64 us, resolves far below one code. 256 codes span
128 K (0.5 K a code, code 0 at -34 C). The analog rail is 3.0 to 3.6 V, the logic rail 1.2 V, and the range
-20 to 80 C.

```
          avdd 3.3 V                                                       dvdd 1.2 V
 +--------------+  I_PTAT  +-------------+  I_A  +------------+ decision  +-----------+
 | bipolar_core |--------->| interface_  |------>| current_   |---------->| sar_logic |--> code[7:0], valid
 |  PTAT cell   |  I_REF'  | mirrors     |  I_B  | comparator |  (1.2 V)  | (stdcell) |--> decision
 |  CTAT cell   |--------->|  A, B, REF  |------>|            |<---phi----|           |<-- clk, rst_n,
 |  start-up    |   bias   +-------------+       +------------+  (3.3 V)  +-----------+    test_mode,
 +--------------+------------------------------------->^              ^      | dac[7:0]     test_code[7:0]
                    I_REF''|   ^ I_OFF + I_DAC                        |      v
                    +-------------+                               +-----------------+
                    | current_dac |<---- d[7:0], db[7:0] (3.3 V) --| level_shifter x9|
                    +-------------+                               +-----------------+
```

## Results

RESULTS_TABLE

## Use

Two commands do the whole set-up on a fresh machine with the tools below:

```
make typ     # the whole converter at typical, each code beside its ideal code
make test    # the project's own tests, then signoff run signoff/tustempsar.toml (what CI runs)
```

| target | runs |
|---|---|
| `make typ` | convert bench at tt: codes at -20, 27 and 80 C beside 256*(I_PTAT-I_OFF)/I_FS from the same run |
| `make corners` | every transistor bench at tt, slow and fast |
| `make mc SEEDS=20` | trim bench with SEEDS mismatch seeds at every corner |
| `make trim T1=0 T2=60` | two-point trim at T1 and T2 on the trim sweep's 5 C grid, residual error over -20 to 80 C |
| `make testmode CODE=0x80` | forced-code mode with the DAC held at CODE, and its decision |
| `make core`, `make noise` | not built yet: they stop with a message and exit 2 |

A bad argument (CODE=0x1FF, T1 equal to T2, SEEDS=0) stops with a message before anything runs.

The sign-off is `signoff`, a command installed on the machine (`signoff help`). The project needs it, ngspice 45
with the kit's OSDI models, Yosys with read_slang, Icarus Verilog, Python 3 with pytest, GNU make and patch, and
the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. Until every row and part is
built the verdict is SIGNOFF OPEN, and signoff/pending lists what is open, each with its reason.

## Design

| cell | function |
|---|---|
| bipolar_core | 1:8 npn13G2 pair as 8 and 64 single-emitter instances, R1, base-current recovery, CTAT cell (Q3, R2), static start-up; PMOS cascode outputs for I_PTAT (2.0 uA), I_REF' (0.85 uA) and a bias copy |
| interface_mirrors | NMOS cascode mirrors: A sinks I_PTAT from the comparator, B sinks I_OFF + I_DAC, dacref sinks I_REF'/4 from the DAC |
| current_dac | PMOS cascode unit cells, 4 MSB and 4 LSB split through a 4:1 mirror, and a 480 LSB offset branch |
| current_comparator | reset-then-latch current comparator with a half-LSB sink on A and its dummy on B, phi2 made inside from the bias |
| level_shifter | cross-coupled 1.2 to 3.3 V shifter, nine copies (d7 to d0 and phi) |
| sar_logic | SystemVerilog (rtl/sar_logic.sv), synthesised by Yosys onto sg13g2_stdcell; the benches simulate its gate netlist as the kit's transistors |

cells/tustempsar.spice wires the blocks and the logic. It is flat, because ngspice's `.probe` reaches only
top-level instances and the benches read the comparator's input currents at its ports.

A conversion is ten clock cycles. The rising edge loads the trial code and the comparator resets while the DAC
settles, phi rises on the falling edge and the latch decides. Cycle 0 settles 0x80, cycles 1 to 8 decide bits
7 to 0, and cycle 9 updates code and raises valid, on every conversion. In forced-code mode (test_mode high) the
DAC holds test_code and decision gives each cycle's raw result. A change of test_mode restarts at cycle 0.

| pin | direction | function |
|---|---|---|
| avdd, dvdd, vss | supply | 3.3 V analog, 1.2 V logic, ground |
| clk | in | 5 MHz |
| rst_n | in | asynchronous reset, active low |
| test_mode, test_code[7:0] | in | forced-code mode and its code |
| code[7:0], valid | out | last result, valid high in cycle 9 |
| decision | out | raw comparator decision of each cycle |

doc/design_review.rst keeps the findings of the plan's review and what covers each. doc/failures/ has a short
note for each design failure met, with its cause and fix.

## Repository

| folder | holds |
|---|---|
| cells/ | one block a file, and the top level |
| rtl/ | the SAR logic |
| benches/ | ngspice decks and the measurement script that their post steps run |
| flow/ | the Yosys script and the gate-netlist writer |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | design review and design-failure notes |

build/ holds what make generates (the gate netlist of sar_logic among it) and is never committed.
