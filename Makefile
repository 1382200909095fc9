PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/elkvco.toml
CELLS := $(wildcard cells/*.sch)
SYMBOLS := $(wildcard cells/*.sym)
RTL := rtl/elkvco_sequencer.sv rtl/elkvco_decode.sv rtl/elkvco_cosim.sv
export PYTHONPATH := $(CURDIR)

.PHONY: all netlist rtl test typ corners convergence mc core model signoff blocks crossed clean

all: netlist rtl core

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
# Every run of a target goes ahead even when an earlier one misses a row or fails, and the target
# fails at the end, naming the runs that did not pass.
FAILED_RUNS = if [ -n "$$failed" ]; then echo "failed:$$failed" >&2; exit 1; fi

typ: all
	@failed=; \
	for bench in convert step; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || failed="$$failed $$bench:tt"; \
	done; \
	$(FAILED_RUNS)

corners: all
	@failed=; \
	for corner in ss ff; do \
	  for bench in convert step; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || failed="$$failed $$bench:$$corner"; \
	  done; \
	done; \
	$(FAILED_RUNS)

convergence: all
	@failed=; \
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim benches/sweeps.toml convergence --corner $$corner --out build/signoff/convergence_$$corner \
	    || failed="$$failed convergence:$$corner"; \
	done; \
	$(FAILED_RUNS)

MC_RUNS := ss:-40:ss_cold ss:125:ss_hot ff:-40:ff_cold ff:125:ff_hot

mc: all
	@failed=; \
	for run in $(MC_RUNS); do \
	  corner=$${run%%:*}; rest=$${run#*:}; temp=$${rest%%:*}; name=$${rest#*:}; \
	  $(SIGNOFF) sim benches/mismatch.toml mismatch --corner $$corner --samples 10 --at temp=$$temp -j 4 \
	    --out build/mc/$$name || failed="$$failed mismatch:$$name"; \
	done; \
	$(FAILED_RUNS)

core: build/layout/ring_core.mag

build/layout/ring_core.mag: layout/ring_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ring_core.tcl </dev/null
	test -f build/layout/ring_core.gds

model:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

signoff: all
	$(SIGNOFF) run $(CONFIG)

# DESIGN-TIME BLOCK BENCHES
blocks: all
	@failed=; \
	for corner in tt ss; do \
	  $(SIGNOFF) sim benches/blocks/ring.toml ring_sweep --corner $$corner || failed="$$failed ring_sweep:$$corner"; \
	done; \
	$(FAILED_RUNS)

# CROSSED CORNERS
# The netlists and block decks are copied first, so that a cell or deck edited during the runs
# reaches none of them. The alignment bench takes one core, to hold two ngspice runs at a time.
CROSSED_CORNERS := ff_cold ss_hot ff_low_hot ss_passives_low ff_passives_high
CROSSED_BENCHES := readout_count readout_quantizer ring_sweep input_step timing_driver input_reference input_boost
CROSSED_RUNS := alignment:ff_cold $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),$(bench):$(corner)))

# Each run's log is printed once all have ended, so that the figures of two parallel runs do not
# interleave.
crossed: all
	rm -rf build/crossed
	mkdir -p build/crossed
	cp -a build/spice build/crossed/spice
	cp -a benches/blocks build/crossed/blocks
	@printf '%s\n' $(CROSSED_RUNS) | ALIGNMENT_WORKERS=1 xargs -P 2 -n 1 sh -c '\
	  bench=$${0%%:*}; corner=$${0#*:}; run=build/crossed/$${bench}_$$corner; \
	  if $(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner --out $$run \
	      -D netlist=build/crossed/spice -D blocks=build/crossed/blocks > $$run.log 2>&1; \
	  then echo "$$bench $$corner: done"; \
	  else echo "$$bench $$corner: FAILED (see $$run.log)"; touch $$run.failed; fi'; \
	failed=; \
	for run in $(CROSSED_RUNS); do \
	  name=build/crossed/$${run%%:*}_$${run#*:}; \
	  echo "== $$run"; cat $$name.log; \
	  if [ -e $$name.failed ]; then failed="$$failed $$run"; fi; \
	done; \
	$(FAILED_RUNS)

clean:
	rm -rf build
