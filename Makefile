PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bitcell precharge column_mux test_gate sa_half input_switch swap_switch sense_gate cfg_cell sr_latch out_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# --schematic for the runs outside CI that can take the schematic in place of the drawn core
VIEW ?=

.PHONY: all deps netlists layout picture plots sim switch-sweep crossing crossings contribution branches fit test clean \
	sequencer-bench sequencer-reset-bench sequencer-cases flow

all: netlists layout bench/column.sp build/bench/fixtures.spice

netlists: $(NETLISTS)

# xschem exits 10 on a floating net, which fails the build
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/sense_amp.gds

build/layout/sense_amp.gds: layout/sense_amp.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense_amp.tcl < /dev/null > build/layout/sense_amp.log 2>&1
	@test -s $@ || { tail -20 build/layout/sense_amp.log; exit 1; }

# the datasheet's picture of the drawn core, committed
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/sense_amp.gds doc/sense_amp_layout.png

# the datasheet's plots from the last signoff run of the read path, committed
plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots.py build/signoff/readpath doc

# the sense bench's fixtures as plain subcircuits, for the drawn core's own configuration
FIXTURES := column_mux precharge test_gate sr_latch out_driver
build/bench/fixtures.spice: $(FIXTURES:%=build/xschem/%.spice)
	@mkdir -p build/bench
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

bench/column.sp: bench/column_plan.py
	python3 bench/column_plan.py > $@

sim: all
	signoff sim signoff/readpath.toml column --corner tt

# swap switch on-conductance at the cold corner and at 1.4 V, outside CI
switch-sweep: netlists
	signoff sim signoff/readpath.toml switch --corner ss_cold
	signoff sim signoff/readpath.toml switch --corner tt --at vdd=1.4

# the weakest read, ss at low supply and 105 C, which sets t_ws; outside CI
crossing: all
	signoff sim signoff/readpath.toml column --corner ss_cold --at temp=105

# sense, column and offset benches at the crossings of signoff/crossings/readpath.toml, outside CI
# The drawn core is simulated where there is one, or the schematics with VIEW=--schematic. signoff sim
# exits non-zero on a missed row and on the model row, which has no figure yet, so the table
# script judges the runs.
CROSSINGS := ss_hot ff_hot_low_vdd ff_cold ss_cold_low_rc ff_hot_high_rc
CROSSINGS_OUT = build/crossings$(if $(VIEW),-schematic)
crossings: all
	@for corner in $(CROSSINGS); do \
	  mkdir -p $(CROSSINGS_OUT)/$$corner; \
	  for bench in sense column "offset --samples 4"; do \
	    name=$${bench%% *}; \
	    echo "signoff sim $$bench at $$corner"; \
	    signoff sim signoff/crossings/readpath.toml $$bench --corner $$corner -j 3 \
	      $(VIEW) --out $(CROSSINGS_OUT)/$$corner/$$name \
	      > $(CROSSINGS_OUT)/$$corner/$$name.txt 2>&1 || true; \
	  done; \
	done
	python3 bench/crossings.py $(CROSSINGS_OUT) $(CROSSINGS)

# offset share of every amplifier device with mismatch off, outside CI, one folder per corner
# The bench finds its devices by the schematic's instance paths, so it always runs on the
# schematic. WIRES=FILE puts that file's estimated wire loads on it (bench/wire_loads.txt
# holds the first drawn core's).
WIRES ?=
WIRED = $(if $(WIRES),WIRE_LOADS=$(abspath $(WIRES)))
contribution: all
	$(WIRED) signoff sim signoff/readpath.toml contribution --schematic --corner tt --samples 0 --out build/signoff/contribution.tt
	$(WIRED) signoff sim signoff/readpath.toml contribution --schematic --corner ss_cold --samples 0 --out build/signoff/contribution.ss_cold

# supply charge of every amplifier device over one SA1+SA2 decision, outside CI
# VIEW=--schematic runs it on the schematic in place of the drawn core's extraction.
branches: all
	$(WIRED) signoff sim signoff/readpath.toml branches $(VIEW) --corner tt --out build/signoff/branches

# sequencer through the stock flow on sky130hd
flow:
	flow/run.sh

# the only packages the tests need beyond the machine's tools
deps:
	python3 -m pip install --quiet --disable-pip-version-check pytest pytest-xdist

test: deps all
	python3 -m pytest -q -n auto tests
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# sub-unit sigmas, the linear fit of the combined trips on the sub-units and the model's error, outside CI
# signoff sim exits non-zero while a row of the run is missed, so fit.py reads every sample and fails on a missing one.
FIT_CORNER ?= ff_hot
FIT_SAMPLES ?= 300
fit: all
	signoff sim signoff/readpath.toml offset $(VIEW) --corner $(FIT_CORNER) --samples $(FIT_SAMPLES) --out build/signoff/fit \
	  || test -d build/signoff/fit/spec/offset
	python3 bench/fit.py build/signoff/fit/spec/offset $(FIT_CORNER)

# sequencer benches in Icarus, compiled on every run so that a patched copy of the RTL is never stale
SEQUENCER_RTL := rtl/sequencer.sv

sequencer-bench:
	@mkdir -p build/bench
	iverilog -g2012 -o build/bench/sequencer_tb.vvp $(SEQUENCER_RTL) bench/sequencer_tb.sv
	vvp -n build/bench/sequencer_tb.vvp

sequencer-reset-bench:
	@mkdir -p build/bench
	iverilog -g2012 -o build/bench/sequencer_reset_tb.vvp $(SEQUENCER_RTL) bench/sequencer_reset_tb.sv
	vvp -n build/bench/sequencer_reset_tb.vvp

# cases of the sequencer bench, from the model's pick
sequencer-cases:
	$(PYTHON_EXE) tests/cases/sequencer_cases.py
