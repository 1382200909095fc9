PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/elkvco.toml
CELLS := $(wildcard cells/*.sch)
SYMBOLS := $(wildcard cells/*.sym)
RTL := rtl/elkvco_sequencer.sv rtl/elkvco_decode.sv rtl/elkvco_cosim.sv
export PYTHONPATH := $(CURDIR)

.PHONY: all netlist rtl test typ corners convergence mc core model signoff blocks clean

all: netlist rtl

# BUILD
netlist: build/spice/.done

build/spice/.done: $(CELLS) $(SYMBOLS) tools/netlist.py xschemrc
	$(PYTHON) tools/netlist.py build/spice $(CELLS)
	touch $@

rtl: build/rtl/elkvco_cosim

build/rtl/elkvco_cosim: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/decode_tb: $(RTL) tests/rtl/decode_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/elkvco_decode.sv tests/rtl/decode_tb.sv

# TESTS
test: all build/rtl/decode_tb
	vvp -n build/rtl/decode_tb
	$(PYTHON) -m pytest -q tests

# BENCHES
typ: all
	$(SIGNOFF) sim $(CONFIG) convert --corner tt
	$(SIGNOFF) sim $(CONFIG) step --corner tt

corners: all
	for corner in ss ff; do \
	  ELKVCO_ALL_CORNERS=1 $(SIGNOFF) sim $(CONFIG) convert --corner $$corner || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) step --corner $$corner || exit 1; \
	done

convergence: all
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim benches/sweeps.toml convergence --corner $$corner --out build/signoff/convergence_$$corner || exit 1; \
	done

mc: all
	$(SIGNOFF) sim benches/mismatch.toml mismatch --corner ss --samples 10 --at temp=-40 -j 4 --out build/mc/ss_cold
	$(SIGNOFF) sim benches/mismatch.toml mismatch --corner ss --samples 10 --at temp=125 -j 4 --out build/mc/ss_hot
	$(SIGNOFF) sim benches/mismatch.toml mismatch --corner ff --samples 10 --at temp=-40 -j 4 --out build/mc/ff_cold
	$(SIGNOFF) sim benches/mismatch.toml mismatch --corner ff --samples 10 --at temp=125 -j 4 --out build/mc/ff_hot

core model:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

signoff: all
	$(SIGNOFF) run $(CONFIG)

# DESIGN-TIME BLOCK BENCHES
blocks: all
	$(SIGNOFF) sim benches/blocks/ring.toml ring_sweep --corner tt
	$(SIGNOFF) sim benches/blocks/ring.toml ring_sweep --corner ss

clean:
	rm -rf build
