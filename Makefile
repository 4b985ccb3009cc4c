# arorangesar build and checks
CONFIG := signoff/arorangesar.toml
ARRAY := signoff/sar_capdac.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
LOGIC_RTL := rtl/sar_sequencer.sv rtl/sar_register.sv rtl/sar_logic.sv
DUAL_RTL := rtl/sar_sequencer.sv rtl/sar_register.sv rtl/sar_logic_dual.sv

.PHONY: all cosim capdac layout flow rules lint unit test adc records dual signoff crossings stress-saves clean

all: cosim capdac layout flow

# SAR logic for ngspice's d_cosim
# vlnggen names its library after the first .v argument, and a .sv file gives
# it no name, so the library comes out as ".so" and is renamed here.
# Each library is built in its own folder, so that neither removes the other.
cosim: build/cosim/sar_logic.so build/cosim/sar_logic_dual.so

build/cosim/%.so: rtl/%_cosim.sv
	rm -rf build/cosim/$*
	mkdir -p build/cosim/$*
	cd build/cosim/$* && ngspice -- vlnggen --top-module $*_cosim \
	    $(addprefix ../../../,$(filter %.sv,$^)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	mv build/cosim/$*/.so $@

build/cosim/sar_logic.so: $(LOGIC_RTL)
build/cosim/sar_logic_dual.so: $(DUAL_RTL)

# SAR logic through the kit's stock OpenROAD flow at 120 MHz, its reports and
# the files derived from them (scripts/flow.sh): the single logic under
# build/flow and the dual logic under build/flow_dual
FLOW_SCRIPTS := scripts/flow.sh scripts/flow_post_cts.tcl scripts/flow_report.tcl scripts/flow_figures.py

# The two flows run side by side, two cores each, before any bench starts
flow:
	@status=0; \
	$(MAKE) build/flow/flow.stamp & single=$$!; \
	$(MAKE) build/flow_dual/flow.stamp & dual=$$!; \
	wait $$single || status=1; wait $$dual || status=1; exit $$status

build/flow/flow.stamp: $(LOGIC_RTL) constraints/sar_logic.sdc $(FLOW_SCRIPTS)
	PYTHON=$(PYTHON) DESIGN=sar_logic bash scripts/flow.sh
	touch $@

build/flow_dual/flow.stamp: $(DUAL_RTL) constraints/sar_logic_dual.sdc $(FLOW_SCRIPTS)
	PYTHON=$(PYTHON) DESIGN=sar_logic_dual bash scripts/flow.sh
	touch $@

# Capacitor array netlist, generated and committed
capdac:
	$(PYTHON) scripts/gen_capdac.py --check spice/sar_capdac.spice

# Capacitor array layout, drawn from the kit's cmim PCell
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
	    -rd out=build/layout/sar_capdac.gds -r scripts/draw_capdac.py

# Own latch-up and wide-metal rules on the drawn array, which signoff's analog
# configurations cannot take as an own deck
rules: layout
	$(PYTHON) scripts/own_rules.py build/layout/sar_capdac.gds sar_capdac build/own_rules/sar_capdac.lyrdb

lint:
	verilator --lint-only -Wall --top-module sar_logic_cosim $(LOGIC_RTL) rtl/sar_logic_cosim.sv
	verilator --lint-only -Wall --top-module sar_logic_dual_cosim $(DUAL_RTL) rtl/sar_logic_dual_cosim.sv

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Whole converter at typical, high range
adc: cosim
	signoff sim $(CONFIG) adc --corner tt --at range_high=1

# More records of the whole converter at the two extreme corners and both ranges,
# too long for CI (benches/records.toml). signoff launches every run even when one
# misses, and fails after.
RECORDS := adc_long small nyquist overrange duty45
RECORDS_JOBS ?= 8
RECORDS_OUT ?= build/records

records: cosim layout flow
	signoff sim benches/records.toml $(RECORDS) --corner ss_cold,ff_hot --at range_high=0,1 \
	    -j $(RECORDS_JOBS) --out $(RECORDS_OUT)

# Records of arorangesar_dual at every corner and range, too long for CI
# (benches/dual.toml). The dual logic's cosim library is built with the dual RTL.
DUAL_LOGIC := build/cosim/sar_logic_dual.so
DUAL_JOBS ?= 6
DUAL_OUT ?= build/dual

# The quadrature record runs at every corner and range, and the record with channel
# A at 110 % of full scale at tt, high range, beside it. Both run to their end, and
# the target fails after if either missed.
dual: cosim layout flow
	@test -f $(DUAL_LOGIC) || { echo "dual: $(DUAL_LOGIC) is missing"; exit 1; }
	@status=0; \
	signoff sim benches/dual.toml dual_records --corner tt,ss_cold,ff_hot --at range_high=0,1 \
	    -j $(DUAL_JOBS) --out $(DUAL_OUT)/records & records=$$!; \
	signoff sim benches/dual.toml dual_overrange --corner tt --at range_high=1 \
	    --out $(DUAL_OUT)/overrange & overrange=$$!; \
	wait $$records || status=1; wait $$overrange || status=1; exit $$status

# Block benches at the crossings of the specification's ranges, run by hand and
# never in CI. Every bench runs even when one misses, and the target fails after.
crossings: cosim layout
	@out=$(or $(CROSSINGS_OUT),build/crossings); status=0; \
	signoff sim benches/crossings.toml delay comparator_noise loops startup -j 2 --out $$out/blocks || status=1; \
	signoff sim benches/crossings.toml comparator_offset trim --samples 5 -j 2 --out $$out/mismatch || status=1; \
	signoff sim benches/crossings.toml weights -j 2 --out $$out/weights || status=1; \
	signoff sim benches/crossings.toml sampler -j 2 --out $$out/sampler || status=1; \
	signoff sim benches/crossings.toml adc -j 2 --out $$out/adc || status=1; \
	exit $$status

# Saves of the stress bench, rewritten from the listing of a tt run whenever the
# macro's devices change. The run's own verdict is ignored, because a stale include
# makes its post script fail. ngspice writes the listing before the run starts.
STRESS_SAVES_RUN := build/stress_saves

stress-saves: cosim layout flow
	rm -rf $(STRESS_SAVES_RUN)
	-signoff sim $(CONFIG) stress --corner tt --at range_high=1 --out $(STRESS_SAVES_RUN)
	listing=$$(find $(STRESS_SAVES_RUN) -name stress_listing.txt); \
	test $$(echo "$$listing" | wc -w) -eq 1 || { echo "stress-saves: expected one listing, found '$$listing'"; exit 1; }; \
	$(PYTHON) scripts/stress_post.py --saves $$listing > $(STRESS_SAVES_RUN)/stress_saves.inc
	mv $(STRESS_SAVES_RUN)/stress_saves.inc benches/stress_saves.inc

signoff: all
	signoff run $(ARRAY)
	signoff run $(CONFIG)

test: all lint unit rules signoff

clean:
	rm -rf build tests/cases/adc_post tests/cases/dual_post
