PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bitcell precharge column_mux test_gate sa_half swap_switch sense_gate cfg_cell sr_latch out_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists sim switch-sweep crossing contribution test clean

all: netlists bench/column.sp

netlists: $(NETLISTS)

# xschem exits 10 on a floating net, which fails the build
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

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

# offset share of every amplifier device with mismatch off, outside CI, one folder per corner
contribution: netlists
	signoff sim signoff/readpath.toml contribution --corner tt --samples 0 --out build/signoff/contribution.tt
	signoff sim signoff/readpath.toml contribution --corner ss_cold --samples 0 --out build/signoff/contribution.ss_cold

test: all
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
