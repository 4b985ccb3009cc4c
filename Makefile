# arorangesar build and checks
CONFIG := signoff/arorangesar.toml
ARRAY := signoff/sar_capdac.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all cosim capdac layout rules lint unit test adc signoff clean

all: cosim capdac layout

# SAR logic for ngspice's d_cosim
# vlnggen names its library after the first .v argument, and a .sv file gives
# it no name, so the library comes out as ".so" and is renamed here.
cosim: build/cosim/sar_logic.so

build/cosim/sar_logic.so: $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen --top-module sar_logic_cosim \
	    $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	mv build/cosim/.so $@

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
	verilator --lint-only -Wall --top-module sar_logic_cosim $(RTL)

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Whole converter at typical, high range
adc: cosim
	signoff sim $(CONFIG) adc --corner tt --at range_high=1

signoff: all
	signoff run $(ARRAY)
	signoff run $(CONFIG)

test: all lint unit rules signoff

clean:
	rm -rf build tests/cases/adc_post
