# goosefe: build the sequencer for the benches, characterise the channel, run the sign-off.
#   make        build (the sequencer, the core's layout), then the typical-corner figures of the channel
#   make layout the drawn core: build/gds/{csa,shaper,comparator}.gds from layout/core.tcl
#   make test   what CI runs: build, the measurement-code tests, then every configuration in signoff/
#   make logic  the sequencer's self-checking bench around the channel model and its reset test (Icarus)
#   make flow   the sequencer through the kit's stock OpenROAD flow, in build/flow (about a minute)
SHELL := /bin/bash
CONFIG := signoff/goosefe.toml
BENCHES_TT := pulse noise walk power channel

.PHONY: all rtl layout pex typ test test-measure logic flow clean

all: rtl layout pex typ

rtl: build/rtl/sequencer.vvp

# d_cosim (ivlng) loads the compiled design; ivlng.vpi is loaded by ngspice itself
build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the core's layout: one Magic run a cell, each in its own folder (relative paths, so that a fault's
# copy of the project builds its own); core.tcl runs common.tcl and the cell's own layout/CELL.tcl;
# gdsfix adds the resistor markers that Magic leaves out
LAYOUT_CELLS := csa shaper comparator
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT := $(or $(PYTHON_EXE),/opt/eda/bin/python)

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# the netlists that the sign-off simulates: Magic's extraction of each drawn cell (signoff extract,
# capacitance only), with the schematic's selft=0 put back on every npn13G2 (layout/selft.py)
pex: $(LAYOUT_CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds circuits/%.spice layout/selft.py
	mkdir -p build/pex/magic
	signoff extract signoff/pex/magic.toml $* --to build/pex/magic
	python3 layout/selft.py circuits/$*.spice build/pex/magic/$*.spice $@

build/gds/%.gds: layout/core.tcl layout/common.tcl layout/%.tcl layout/gdsfix.py
	rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && CELLS=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/core.tcl > magic.log 2>&1 \
		|| { tail -n 20 build/layout/$*/magic.log 2>/dev/null; tail -n 20 magic.log; exit 1; }
	$(PYTHON_KLAYOUT) layout/gdsfix.py build/layout/$*/$*.gds $@

# the main figures at the typical corner, one bench at a time
typ: rtl pex
	@for b in $(BENCHES_TT); do signoff sim $(CONFIG) $$b --corner tt | head -n 1; done

# the sequencer's logic benches (failures, reset_x) and its stock flow (slacks at the slow and fast
# corners, routing violations); signoff runs both as the benches logic and flow
logic:
	sh benches/logic/run.sh

flow:
	sh flow/run.sh

# the benches' own measurement code on signals with known answers
test-measure:
	bash tests/measure/run.sh

# every configuration in signoff/ (the channel's, then each drawn block's), side by side: each
# signoff run spreads its own runs over the cores, and the short block configurations fill the
# cores that the channel's last long runs leave idle. Each log is printed whole, in this order,
# once all have ended; a failing one fails the target, so that the log holds every verdict.
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

test: rtl layout pex test-measure
	@mkdir -p build/test; rm -f build/test/*.log build/test/*.rc; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/test/$$n.log 2>&1; echo $$? > build/test/$$n.rc ) & done; wait; \
	rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/test/$$n.log; [ "$$(cat build/test/$$n.rc 2>/dev/null)" = 0 ] || rc=1; done; exit $$rc

# the drawn core as a picture for the datasheet (generated from the built GDS by layout/render.py)
doc/core.png: $(LAYOUT_CELLS:%=build/gds/%.gds) layout/render.py
	$(PYTHON_KLAYOUT) layout/render.py $@ $(LAYOUT_CELLS:%=build/gds/%.gds)

# the crossing runs, outside CI: each block's shortest bench at the corners beyond the locked three,
# the supply order, no leakage and 80 fC then 2 fC; writes doc/crossings.md (CROSS_JOBS runs at once)
.PHONY: crossings
crossings: rtl
	python3 signoff/crossings/crossings.py --jobs $(or $(CROSS_JOBS),2)

clean:
	rm -rf build
