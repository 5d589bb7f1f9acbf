CONFIG   := signoff/tustempsar.toml
SIGNOFF  := signoff
PYTHON   := python3
PYTHON_EXE ?= python3
SEEDS    ?= 20
T1       ?= 0
T2       ?= 60
CODE     ?= 0x80
N        ?= 32
CORNERS  := tt slow fast
CROSSINGS := slow_cold_high,fast_hot_low,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := loop supply startup settling trim headroom
export TMPDIR ?= /tmp

LOGIC_NETLIST := build/sar_logic.spice
CORE_GDS      := build/bipolar_core.gds
LOGIC_COSIM   := build/sar_logic.vvp
KIT_VERILOG   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all logic core-gds flow typ corners crossings mc trim testmode core noise test check-args clean

all: logic

# LOGIC
build/sar_logic.json build/sar_logic.v &: rtl/sar_logic.sv flow/synth.tcl
	@mkdir -p build
	yosys -q -l build/synth.log -c flow/synth.tcl

$(LOGIC_NETLIST): build/sar_logic.json flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $@

# The kit's cell models make Icarus print a "sorry" for every ifnone path; they go to the log.
$(LOGIC_COSIM): flow/sar_logic_cosim.v build/sar_logic.v
	iverilog -g2012 -s sar_logic_cosim -o $@ flow/sar_logic_cosim.v build/sar_logic.v \
	  $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v 2> build/iverilog.log \
	  || { cat build/iverilog.log >&2; rm -f $@; exit 1; }

logic: $(LOGIC_NETLIST) $(LOGIC_COSIM)

# CORE LAYOUT
# KLayout's Python module and the kit's PCells load only under $(PYTHON_EXE).
$(CORE_GDS): layout/bipolar_core.py
	@mkdir -p build
	$(PYTHON_EXE) layout/bipolar_core.py $@

core-gds: $(CORE_GDS)

# PLACE AND ROUTE
flow:
	$(PYTHON) flow/orfs.py run build/flow

# USER TARGETS
typ: logic
	@rm -rf build/typ
	@$(PYTHON) benches/measure.py follow build/typ $(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0 --out build/typ
	@$(PYTHON) benches/measure.py table build/typ

corners: logic
	$(SIGNOFF) sim $(CONFIG) convert testmode settling trim supply startup loop headroom powerup --corner tt,slow,fast --samples 0 --out build/corners

crossings: logic $(CORE_GDS)
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings

mc: logic
	@$(PYTHON) -c 'import sys; n = "$(SEEDS)"; sys.exit(0 if n.isdigit() and int(n) > 0 else "make mc: SEEDS must be a whole number of at least 1, not \"" + n + "\"")'
	$(SIGNOFF) sim $(CONFIG) trim --corner tt,slow,fast --samples $(SEEDS) --out build/mc

trim: logic
	@$(PYTHON) benches/measure.py check-trim "$(T1)" "$(T2)"
	@rm -rf build/trim
	@$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --at trim_first=$(T1) --at trim_second=$(T2) --out build/trim \
	  > build/trim.log 2>&1 || { cat build/trim.log >&2; exit 1; }
	@$(PYTHON) benches/measure.py trim-table build/trim || { cat build/trim.log >&2; exit 1; }

testmode: logic
	@$(PYTHON) benches/measure.py check-code "$(CODE)" > /dev/null
	@rm -rf build/testmode
	@# A forced run gives no decision step, so signoff calls that row unmeasured and exits 1. The report
	@# stands in for that status: it fails unless the run gave both a decision and an ideal code.
	@$(SIGNOFF) sim $(CONFIG) testmode --corner tt --samples 0 --at forced=$$($(PYTHON) benches/measure.py check-code "$(CODE)") \
	  --out build/testmode > build/testmode.log 2>&1 || true
	@$(PYTHON) benches/measure.py testmode-report build/testmode || { cat build/testmode.log >&2; exit 1; }

core: $(CORE_GDS)
	$(SIGNOFF) run signoff/core.toml

noise: $(CORE_GDS)
	@$(PYTHON) benches/noise.py check-count "$(N)"
	@rm -rf build/noise
	@# A missed row makes signoff exit 1, and the figures must still be printed; a run without them fails below.
	-$(SIGNOFF) sim $(CONFIG) noise --corner tt --samples 0 --out build/noise
	@$(PYTHON) benches/noise.py report build/noise "$(N)"

# CHECKS
test: logic $(CORE_GDS)
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
