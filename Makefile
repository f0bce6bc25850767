# DEMICA build, benches and checks

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := bias ota bitblock comparator ladder clockgen
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG := signoff/demica.toml

.PHONY: all netlists cosim layout plots lines convert check test signoff pending crossings review clean

all: netlists cosim layout convert

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and undo in memory so that parallel runs do not collide.
# The bit block's ota symbol is found through the library path, and a missing symbol fails the build.
build/netlists/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)' -o $(abspath $(@D)) $< >$@.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $@.log; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "symbol missing in $*"; rm -f $@; exit 1; }

layout: build/layout/bitblock.gds

# Magic writes the generated device cells beside the GDS, so it runs in build/layout.
build/layout/bitblock.gds: layout/core.tcl layout/ota.tcl layout/bitblock.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) >core.log 2>&1 </dev/null
	@test -s $@ -a -s $(@D)/ota.gds || { echo "Magic wrote no layout"; tail -20 $(@D)/core.log; exit 1; }

# Layout pictures for the documents, committed with this target
plots: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ota.gds doc/ota_layout.png 500
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bitblock.gds doc/bitblock_layout.png 700

# Switch lines for the benches that drive the bit block without the clock generator,
# committed with their generator
lines:
	tclsh scripts/switch_lines.tcl

cosim: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

convert: netlists cosim
	signoff sim $(CONFIG) adc_dc --corner typical

test:
	tclsh tests/run.tcl

signoff: netlists cosim layout
	signoff run $(CONFIG)
	signoff run signoff/bitblock.toml

# Benches outside sign-off, four ngspice runs at a time, results under build/crossings and build/review.
# Run one of the two targets at a time, since each keeps its own count of runs.
crossings: netlists cosim layout
	tclsh scripts/crossings.tcl crossings

review: netlists cosim layout
	tclsh scripts/crossings.tcl review

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# The drawn core's run is short, so it shares the machine with the long one and prints after it.
check: netlists cosim layout test
	signoff run signoff/bitblock.toml -j 1 >build/bitblock.signoff.log 2>&1 & block=$$!; \
	signoff run $(CONFIG) -j 7; status=$$?; \
	wait $$block; block_status=$$?; cat build/bitblock.signoff.log; \
	$(MAKE) --no-print-directory pending; \
	test $$status = 0 -a $$block_status = 0

clean:
	rm -rf build
