# DEMICA build, benches and checks

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias ota bitblock comparator ladder clockgen
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG := signoff/demica.toml

.PHONY: all netlists cosim convert check test signoff pending clean

all: netlists cosim convert

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and undo in memory so that parallel runs do not collide.
# The bit block's ota symbol is found through the library path, and a missing symbol fails the build.
build/netlists/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)' -o $(abspath $(@D)) $< >$@.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $@.log; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "symbol missing in $*"; rm -f $@; exit 1; }

cosim: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

convert: netlists cosim
	signoff sim $(CONFIG) adc_dc --corner typical

test:
	tclsh tests/run.tcl

signoff: netlists cosim
	signoff run $(CONFIG)

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

check: netlists cosim test
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
