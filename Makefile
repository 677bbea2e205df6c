CONFIG := signoff/nipcast.toml
CORNER ?= tt
BENCHES := readout startup dark saturation noise settling stability
SEQUENCER := build/sequencer.vvp

.PHONY: all test signoff plots crossings readout-samples fpn-samples $(BENCHES) clean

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
crossings: $(SEQUENCER)
	python3 benches/crossings.py

# mismatch runs at typical outside CI, fixed seeds
readout-samples: $(SEQUENCER)
	signoff sim $(CONFIG) readout --corner tt --samples 5 --out build/readout-samples
	python3 model/sample_summary.py build/readout-samples readout max_error_pct row0_offset_mv row1_offset_mv row1_columns_judged

fpn-samples: $(SEQUENCER)
	signoff sim $(CONFIG) dark --corner tt --samples 30 --out build/fpn-samples
	python3 model/sample_summary.py build/fpn-samples dark fpn_mv offset_mv max_error_pct

# datasheet plots from the last sign-off run, needs matplotlib
plots:
	python3 doc/plot_readout.py

signoff: $(SEQUENCER)
	signoff run $(CONFIG)

clean:
	rm -rf build
