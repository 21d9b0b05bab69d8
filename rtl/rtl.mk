RTL_SOURCES := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: rtl
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL_SOURCES)
