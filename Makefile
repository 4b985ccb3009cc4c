# arorangesar build and checks
CONFIG := signoff/arorangesar.toml
PYTHON ?= python3
RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all cosim capdac lint unit test adc signoff clean

all: cosim capdac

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

lint:
	verilator --lint-only -Wall --top-module sar_logic_cosim $(RTL)

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Whole converter at typical, high range
adc: cosim
	signoff sim $(CONFIG) adc --corner tt --at range_high=1

signoff: all
	signoff run $(CONFIG)

test: all lint unit signoff

clean:
	rm -rf build tests/cases/adc_post
