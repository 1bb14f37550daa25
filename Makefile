IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
# a Python with KLayout's module, for the layout pictures
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
JOBS ?= $(shell nproc)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL = rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: rtl gds pictures plots stimulus patterns sequencer-bench flow pytest signoff test every-count mismatch-sweep \
	clock-margin crossed

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)

gds: build/gds/array.gds build/gds/dac.gds

build/gds/array.gds: layout/array.py
	$(PYTHON) layout/array.py

build/gds/dac.gds: layout/dac.py layout/array.py
	$(PYTHON) layout/dac.py

# doc/array.png, doc/bitcell.png and doc/dac.png, committed
pictures: gds
	$(KLAYOUT_PYTHON) layout/plot.py

# benches/rows/, committed
stimulus:
	$(PYTHON) -m benches.make_stimulus

# the column converting the pattern set back to back at tt, with the codes read
# The codes are printed from the post's log even when the run fails, since a wrong code is what they show.
patterns: rtl gds
	status=0; $(SIGNOFF) sim signoff/dulmac.toml pattern_set --corner tt --at clock_mhz=160 --samples 0 \
		--out build/patterns || status=1; \
	grep -h "^codes read: " build/patterns/spec/pattern_set/*/post.log || status=1; exit $$status

# the sequencer's self-checking bench and reset test in Icarus, with each failure on stderr
sequencer-bench:
	mkdir -p build/sequencer
	SIGNOFF_DIR=build/sequencer $(PYTHON) -m benches.sequencer

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, so that the drawn array's short run adds no wall time
signoff: rtl gds
	status=0; runs=; for config in $(CONFIGS); do $(SIGNOFF) run $$config & runs="$$runs $$!"; done; \
	for run in $$runs; do wait $$run || status=1; done; exit $$status

test: pytest signoff

# the stock OpenROAD flow of the sequencer into build/flow
flow:
	flow/run.sh

# longer sweeps outside CI, recorded in doc/sweeps.rst
every-count: rtl gds
	$(SIGNOFF) sim benches/sweeps.toml every_count --corner ss_cold,sf_cold,ss_cold_cap_low -j $(JOBS) --out build/sweeps/every_count

mismatch-sweep: rtl gds
	$(SIGNOFF) sim benches/sweeps.toml pattern_set_samples --corner ss_cold -j $(JOBS) --out build/sweeps/mismatch

# the hard counts at ss_cold with 200, 220 and 240 MHz clocks, one run a clock, with the codes read of each
clock-margin: rtl gds
	status=0; $(SIGNOFF) sim signoff/dulmac.toml hard_counts --corner ss_cold --at clock_mhz=200,220,240 --samples 0 \
		-j 3 --out build/sweeps/clock_margin || status=1; \
	for run in build/sweeps/clock_margin/spec/hard_counts/*/; do \
		printf '%s: ' "$$(basename $$run)"; grep -h "^codes read: " $$run/post.log || status=1; \
	done; exit $$status

# block benches at the crossings of benches/crossed.toml, outside CI, two runs at a time
CROSSINGS = ss_fast_supply_hot,ff_slow_supply_cold,ff_slow_supply_hot,sf_fast_supply_cold,fs_slow_supply_hot,ss_passives_low,ff_passives_high
CROSSED_BENCHES = decision storage_loop offset storage step zero_rows droop dac_weights
crossed: gds
	status=0; for bench in $(CROSSED_BENCHES); do \
		at=; if [ $$bench = storage ]; then at="--at clock_mhz=160"; fi; \
		$(SIGNOFF) sim benches/crossed.toml $$bench --corner $(CROSSINGS) --samples 0 $$at -j 2 \
			--out build/crossed/$$bench || status=1; \
	done; exit $$status

# doc/conversion.png, doc/model_codes.png and doc/offset.png, committed, from runs under build/plots
plots: rtl gds
	$(SIGNOFF) sim signoff/dulmac.toml pattern_set --corner ss_cold --at clock_mhz=160 --samples 0 \
		--out build/plots/pattern_set
	$(SIGNOFF) sim signoff/dulmac.toml model --corner ss_cold --samples 0 --out build/plots/model
	$(PYTHON) doc/plots.py build/plots
