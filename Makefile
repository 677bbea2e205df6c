CONFIG := signoff/nipcast.toml
CORNER ?= tt
BENCHES := readout startup dark noise settling stability
SEQUENCER := build/sequencer.vvp

.PHONY: all test signoff plots crossings $(BENCHES) clean

all: $(SEQUENCER)

$(SEQUENCER): rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

test:
	python3 -m pytest -q tests

$(BENCHES): $(SEQUENCER)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# block benches at typical, for example make block-ota_ac
block-%: $(SEQUENCER)
	cd benches/blocks && ngspice -b $*.sp

# block benches, stability and noise at the corner crossings, outside CI
crossings:
	python3 benches/crossings.py

# datasheet plots from the last sign-off run, needs matplotlib
plots:
	python3 doc/plot_readout.py

signoff: $(SEQUENCER)
	signoff run $(CONFIG)

clean:
	rm -rf build
