PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bitcell precharge column_mux test_gate sa_half swap_switch sense_gate cfg_cell sr_latch out_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout picture sim switch-sweep crossing test clean

all: netlists layout bench/column.sp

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

test: all
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
