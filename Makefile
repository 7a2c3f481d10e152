# goosefe: build the sequencer for the benches, characterise the channel, run the sign-off.
#   make        build, then the typical-corner figures of the channel (schematic)
#   make test   what CI runs: build, the measurement-code tests, then the whole sign-off
SHELL := /bin/bash
CONFIG := signoff/goosefe.toml
BENCHES_TT := pulse noise walk power channel

.PHONY: all rtl typ test test-measure clean

all: rtl typ

rtl: build/rtl/sequencer.vvp

# d_cosim (ivlng) loads the compiled design; ivlng.vpi is loaded by ngspice itself
build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the main figures at the typical corner, one bench at a time
typ: rtl
	@for b in $(BENCHES_TT); do signoff sim $(CONFIG) $$b --corner tt | head -n 1; done

# the benches' own measurement code on signals with known answers
test-measure:
	bash tests/measure/run.sh

test: rtl test-measure
	signoff run $(CONFIG)

# the crossing runs, outside CI: each block's shortest bench at the corners beyond the locked three,
# the supply order, no leakage and 80 fC then 2 fC; writes doc/crossings.md (CROSS_JOBS runs at once)
.PHONY: crossings
crossings: rtl
	python3 signoff/crossings/crossings.py --jobs $(or $(CROSS_JOBS),2)

clean:
	rm -rf build
