SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/sch/%.spice)
PRODUCT_RTL := rtl/prbs_gen.sv rtl/gearbox.sv rtl/regs.sv rtl/zq_seq.sv rtl/tx_logic.sv
COSIM_RTL := rtl/tx_logic_cosim.v $(PRODUCT_RTL)
LOGIC_RTL := rtl/prbs_check.sv $(PRODUCT_RTL)
ZQ_RTL := rtl/zq_cosim.v rtl/regs.sv rtl/zq_seq.sv
NO_LATCHES := select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*
GENERATED := ladder bias onehot stack vreg_mid latch_mux:latch_mux latch_mux:mux_final predrv:predrv_p predrv:predrv_n vreg:vreg_src vreg:vreg_snk comparator zq_bias zq_replica

.PHONY: all deps sch logic kitcells test test-python test-logic logic-reset logic-synth test-generated lint lane lane-corners corners check clean impedance-temperature

all: deps sch logic kitcells layout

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
logic: build/logic/tx_logic_cosim.so build/logic/tx_logic_cosim.param build/logic/zq_cosim.so

build/logic/tx_logic_cosim.so: $(COSIM_RTL)
	@mkdir -p build/logic
	rm -f $@
	cd build/logic && ngspice vlnggen -- --top-module tx_logic_cosim $(COSIM_RTL:%=../../%) > vlnggen.log 2>&1
	@test -f $@ || { cat build/logic/vlnggen.log; exit 1; }

# ngspice lower-cases the library path that d_cosim gets from this parameter
build/logic/tx_logic_cosim.param: build/logic/tx_logic_cosim.so
	@if [ "$(CURDIR)" != "$$(echo '$(CURDIR)' | tr A-Z a-z)" ]; then \
	  echo "the checkout path $(CURDIR) holds capitals, which d_cosim would not find"; exit 1; fi
	echo ".param logic_so=\"$(CURDIR)/build/logic/tx_logic_cosim.so\"" > $@

build/logic/zq_cosim.so: $(ZQ_RTL)
	@mkdir -p build/logic
	rm -f $@
	cd build/logic && ngspice vlnggen -- --top-module zq_cosim $(ZQ_RTL:%=../../%) > vlnggen_zq.log 2>&1
	@test -f $@ || { cat build/logic/vlnggen_zq.log; exit 1; }

kitcells: build/lib/sc_hd.spice

build/lib/sc_hd.spice: mobstak/kitcells.py
	$(PYTHON) -m mobstak.kitcells

# TESTS
test: deps test-python test-logic logic-reset logic-synth test-generated lint

# the device test reads every cell's netlist and the extracted stack
test-python: sch layout
	$(PYTHON) -m pytest -q tests

test-logic:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_tx_logic.vvp -s tb_tx_logic tb/tb_tx_logic.sv tb/comparator_model.sv $(LOGIC_RTL)
	vvp -n build/logic/tb_tx_logic.vvp
	iverilog -g2012 -o build/logic/tb_zq_seq.vvp -s tb_zq_seq tb/tb_zq_seq.sv tb/comparator_model.sv rtl/zq_seq.sv
	vvp -n build/logic/tb_zq_seq.vvp
	iverilog -g2012 -o build/logic/tb_cosim_start.vvp -s tb_cosim_start tb/tb_cosim_start.sv $(COSIM_RTL)
	vvp -n build/logic/tb_cosim_start.vvp

# prints unknown_outputs = N and fails when N > 0
logic-reset:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_reset.vvp -s tb_reset tb/tb_reset.sv $(PRODUCT_RTL)
	vvp -n build/logic/tb_reset.vvp

# read_slang because the Verilog frontend of Yosys cannot parse the functions of prbs_gen
logic-synth:
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p 'read_slang $(PRODUCT_RTL) --top tx_logic; synth -top tx_logic; $(NO_LATCHES); check -assert'

test-generated:
	@mkdir -p build/generated
	@for entry in $(GENERATED); do \
	  script=$${entry%%:*}; cell=$${entry##*:}; argument=; \
	  [ $$entry = $$cell ] || argument=$$cell; \
	  $(PYTHON) cells/gen/$$script.py build/generated/$$cell.sch $$argument && \
	  cmp -s build/generated/$$cell.sch cells/$$cell.sch || { echo "cells/$$cell.sch differs from its generator"; exit 1; }; \
	done

lint:
	verilator --lint-only -Wall --top-module tx_logic $(PRODUCT_RTL)
	verilator --lint-only -Wall --top-module prbs_check rtl/prbs_check.sv
	verilator --lint-only -Wall --top-module tx_logic_cosim $(COSIM_RTL)
	verilator --lint-only -Wall --top-module zq_cosim $(ZQ_RTL)

# BENCHES
LANE_RUN := build/signoff/mobstak.sim.lane/spec/lane/tt
lane: all
	@echo "bench lane at tt without mismatch samples: the model's calibration, the start state, a transient of"
	@echo "75.5 ns of the whole transmitter and both channels, then the measurement; about 8 CPU minutes on one core"
	@echo "its stages appear in $(LANE_RUN)/command.log as they start and end"
	signoff sim signoff/mobstak.toml lane --corner tt --samples 0 | tee build/lane.log
	@grep '^lane: ' $(LANE_RUN)/command.log
	@mkdir -p build/lane
	cp build/signoff/mobstak.sim.lane/spec/lane/tt/eye_*.png build/lane/
	cp build/signoff/mobstak.sim.lane/spec/table.md build/lane/results.md

# Two lanes at a time, without the mismatch samples
lane-corners: all
	signoff sim signoff/mobstak.toml lane --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 \
	  | tee build/lane-corners.log

# IMPEDANCE OVER TEMPERATURE
# Each locked corner's calibrated codes, measured from -20 to 85 C in steps of 15 C.
impedance-temperature: all
	signoff sim corners/temperature.toml zq_sweep --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 \
	  --out build/signoff/temperature | tee build/impedance-temperature.log

# RETURN LOSS PLOT
# Every level's return loss from bench zq at tt, with the mask of rows return_loss_low and return_loss_high.
.PHONY: return-loss-plot

return-loss-plot: all
	signoff sim signoff/mobstak.toml zq --corner tt --samples 0 --out build/return_loss
	$(PYTHON) -m mobstak.return_loss_plot build/return_loss/spec/zq/tt --corner tt

# CROSSED CORNERS
# Each block's shortest bench, once at each crossed corner. Add a bench by appending it to CORNER_BENCHES.
# Runs are independent, so make -j2 corners runs two at once.
CORNER_BENCHES := blocks tb_ladder tb_bias tb_vreg_src tb_vreg_snk tb_vreg_mid tb_supply tb_park tb_predrv tb_stack tb_comparator tb_zq_bias zq serialiser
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
	  --samples 0 --out build/signoff/crossed.$* > $@.failed 2>&1 && mv $@.failed $@

# SIGN-OFF
# Every configuration in signoff/ runs at once, each into its own log, because the stack's checks take minutes
# beside the lanes' half hour.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all test
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff.$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/signoff.$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf build

# MODEL
.PHONY: budget logic-bench bathtub

budget: sch
	$(PYTHON) -m mobstak.budget

logic-bench: deps
	$(PYTHON) -m mobstak.logicbench

# bench blocks leaves each lane's pulse and levels in its model folder
bathtub: all
	signoff sim signoff/mobstak.toml blocks --corner ss_hot --samples 0 --out build/signoff/bathtub
	$(PYTHON) -m mobstak.bathtub build/signoff/bathtub/spec/blocks/ss_hot/model --corner ss_hot

# STOCK FLOW
# The logic through the kit's OpenROAD flow into build/flow, about 10 minutes. NUM_CORES sets its threads (2 unless
# given), and bench flow runs the same script.
.PHONY: flow

flow:
	flow/run.sh build/flow

# LAYOUT
# Magic goes on to read stdin after an error in the script, so stdin is closed and the old GDS removed first.
.PHONY: layout layout-plot
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/stack.gds build/layout/stack.spice

build/layout/stack.gds: layout/stack.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stack.tcl < /dev/null > build/layout/stack.log 2>&1
	@test -f $@ || { tail -20 build/layout/stack.log; exit 1; }

# netlist with merged fingers, for a run that sets extracted = "build/layout/stack.spice"
build/layout/stack.spice: build/layout/stack.gds layout/extract.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@grep -q '^\.subckt stack ' $@ || { tail -20 build/layout/extract.log; exit 1; }

layout-plot: doc/img/stack_layout.png

doc/img/stack_layout.png: build/layout/stack.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@
