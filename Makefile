SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/sch/%.spice)
COSIM_RTL := rtl/tx_logic_cosim.v rtl/tx_logic.sv rtl/gearbox.sv rtl/prbs_gen.sv
LOGIC_RTL := rtl/prbs_gen.sv rtl/prbs_check.sv rtl/gearbox.sv rtl/tx_logic.sv
GENERATED := ladder bias onehot stack vreg_mid latch_mux:latch_mux latch_mux:mux_final predrv:predrv_p predrv:predrv_n vreg:vreg_src vreg:vreg_snk

.PHONY: all deps sch logic kitcells test test-python test-logic test-generated lint lane corners check clean

all: deps sch logic kitcells

# PYTHON PACKAGES
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# SCHEMATICS
sch: $(NETLISTS)

# several xschem runs may start at once, so keep undo in memory
build/sch/%.spice: cells/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/sch -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# LOGIC FOR D_COSIM
# vlnggen exits 0 even when Verilator fails, so the old object is removed first and looked for after.
logic: build/logic/tx_logic_cosim.so build/logic/tx_logic_cosim.param

build/logic/tx_logic_cosim.so: $(COSIM_RTL)
	@mkdir -p build/logic
	rm -f $@
	cd build/logic && ngspice vlnggen -- --top-module tx_logic_cosim $(COSIM_RTL:%=../../%) > vlnggen.log 2>&1
	@test -f $@ || { cat build/logic/vlnggen.log; exit 1; }

build/logic/tx_logic_cosim.param: build/logic/tx_logic_cosim.so
	echo ".param logic_so=\"$(CURDIR)/build/logic/tx_logic_cosim.so\"" > $@

kitcells: build/lib/sc_hd.spice

build/lib/sc_hd.spice: mobstak/kitcells.py
	$(PYTHON) -m mobstak.kitcells

# TESTS
test: deps test-python test-logic test-generated lint

test-python:
	$(PYTHON) -m pytest -q tests

test-logic:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_tx_logic.vvp -s tb_tx_logic tb/tb_tx_logic.sv $(LOGIC_RTL)
	vvp -n build/logic/tb_tx_logic.vvp

test-generated:
	@mkdir -p build/generated
	@for entry in $(GENERATED); do \
	  script=$${entry%%:*}; cell=$${entry##*:}; argument=; \
	  [ $$entry = $$cell ] || argument=$$cell; \
	  $(PYTHON) cells/gen/$$script.py build/generated/$$cell.sch $$argument && \
	  cmp -s build/generated/$$cell.sch cells/$$cell.sch || { echo "cells/$$cell.sch differs from its generator"; exit 1; }; \
	done

lint:
	verilator --lint-only -Wall --top-module tx_logic rtl/prbs_gen.sv rtl/gearbox.sv rtl/tx_logic.sv
	verilator --lint-only -Wall --top-module prbs_check rtl/prbs_check.sv
	verilator --lint-only -Wall --top-module tx_logic_cosim $(COSIM_RTL)

# BENCHES
lane: all
	signoff sim signoff/mobstak.toml lane --corner tt | tee build/lane.log
	@mkdir -p build/lane
	cp build/signoff/mobstak.sim.lane/spec/lane/tt/eye_*.png build/lane/
	cp build/signoff/mobstak.sim.lane/spec/table.md build/lane/results.md

# CROSSED CORNERS
# Each block's shortest bench, once at each crossed corner. Add a bench by appending it to CORNER_BENCHES.
# Runs are independent, so make -j2 corners runs two at once.
CORNER_BENCHES := serialiser
CROSSED_CORNERS := ss_hot_passives_low ff_hot_passives_high ss_cold_high_supply ff_cold_low_supply
CORNER_RUNS := $(foreach bench,$(CORNER_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/corners/$(bench).$(corner).log))

corners: all
	@mkdir -p build/corners
	@rm -f $(CORNER_RUNS) build/corners/figures.txt
	@$(MAKE) --no-print-directory -k $(CORNER_RUNS); status=$$?; \
	for log in $(CORNER_RUNS); do \
	  run=$$(basename $$log .log); bench=$${run%%.*}; corner=$${run#*.}; \
	  grep -s "^$$bench $$corner: " $$log | sed "s/^$$bench $$corner: //; s/, /\n/g" \
	    | sed "s/^/$$bench $$corner /; s/=/ = /" >> build/corners/figures.txt; \
	done; \
	cat build/corners/figures.txt; exit $$status

# A failed run leaves its log with the suffix .failed, so it never counts as done.
build/corners/%.log:
	@mkdir -p build/corners
	signoff sim corners/crossed.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --out build/signoff/crossed.$* > $@.failed 2>&1 && mv $@.failed $@

check: all test
	signoff run signoff/mobstak.toml | tee build/signoff.log; exit $${PIPESTATUS[0]}

clean:
	rm -rf build
