CELLS := bitcell replica_cell precharge write_driver sense_amp output_latch \
         predecoder wordline_driver timing_control
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists sequencer clean

all: netlists sequencer layout

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $(CURDIR)/$< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@

clean:
	rm -rf build

LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.json: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p build/sequencer
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c rtl/synth.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.json scripts/gates2spice.py
	$(PYTHON) scripts/gates2spice.py $< sequencer $(KIT_SPICE) $@

.PHONY: test march
test: netlists
	$(PYTHON) -m pytest -q tests

march: all
	signoff sim signoff/korvel.toml march --corner tt

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/column.gds

build/layout/column.gds: layout/column.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl >build/layout/magic.log 2>&1
	@test -s $@

# the own LU.b and wide-metal measurement on the drawn column; fails on any violation
.PHONY: rules
rules: build/layout/column.gds
	$(PYTHON) scripts/rules.py $< column | tee build/layout/rules.txt
	@grep -qx 'lub_violations = 0' build/layout/rules.txt
	@grep -qx 'metal_spacing_violations = 0' build/layout/rules.txt

# datasheet curves: standby against temperature at tt and fast, access and read energy against
# supply at tt, all on the extracted column; the PNGs under doc/ are committed
.PHONY: curves
curves: all
	@mkdir -p build/curves
	signoff sim signoff/korvel.toml standby --corner tt,fast --at temp=0,10,20,30,40,50,60,70 \
	  --out build/curves/standby >build/curves/standby.log
	signoff sim signoff/korvel.toml read energy --corner tt --at vdd=1.08,1.14,1.2,1.26,1.32 \
	  --out build/curves/supply >build/curves/supply.log
	$(PYTHON) scripts/curves.py build/curves doc
