IVERILOG ?= iverilog

RTL = rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: rtl
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)
