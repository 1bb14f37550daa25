IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL = rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: rtl stimulus patterns pytest signoff test

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)

stimulus:
	$(PYTHON) -m benches.make_stimulus

# the column converting the pattern set at tt, with the codes read
patterns: rtl
	$(SIGNOFF) sim signoff/dulmac.toml patterns --corner tt --at clock_mhz=160

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff
