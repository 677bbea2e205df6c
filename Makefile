CONFIG := signoff/nipcast.toml
CORNER ?= tt
BENCHES := readout startup dark saturation noise settling stability power plate_settling
SEQUENCER := build/sequencer.vvp
ARRAY := build/layout/sc_array.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout layout-plot test signoff plots crossings readout-samples fpn-samples image-lag model-bench model-transfer model-noise $(BENCHES) flow sequencer-bench clean

all: $(SEQUENCER) $(ARRAY)

layout: $(ARRAY)

$(ARRAY): layout/sc_array.tcl layout/column.tcl
	mkdir -p build/layout
	$(MAGIC) layout/sc_array.tcl </dev/null
	test -s $@

$(SEQUENCER): rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

test:
	python3 -m pytest -q tests

$(BENCHES): $(SEQUENCER) $(ARRAY)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# block benches at typical, for example make block-ota_ac
block-%: $(SEQUENCER)
	cd benches/blocks && ngspice -b $*.sp

# block benches, stability and noise at the corner crossings, outside CI
crossings: $(SEQUENCER)
	python3 benches/crossings.py

# soft-reset lag of one pixel over two frames, at tt, ss_cold and ff_hot
image-lag:
	python3 benches/image_lag.py

# mismatch runs at typical outside CI, fixed seeds
readout-samples: $(SEQUENCER) $(ARRAY)
	signoff sim $(CONFIG) readout --corner tt --samples 5 --out build/readout-samples
	python3 measure/sample_summary.py build/readout-samples readout max_error_pct row0_offset_mv row1_offset_mv row1_columns_judged

fpn-samples: $(SEQUENCER) $(ARRAY)
	signoff sim $(CONFIG) dark --corner tt --samples 30 --out build/fpn-samples
	python3 measure/sample_summary.py build/fpn-samples dark fpn_mv fpn_first_frame_mv fpn_second_frame_mv offset_mv max_error_pct

# model records outside CI, from the parameter files of the model bench (the last sign-off
# run, or make model-bench CORNER=... for one corner)
MODEL_PARAMETERS ?= $(wildcard build/signoff/nipcast/spec/model build/model)

model-bench: $(SEQUENCER) $(ARRAY)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

model-transfer:
	python3 model/model_records.py transfer $(MODEL_PARAMETERS)

model-noise:
	python3 model/model_records.py noise $(MODEL_PARAMETERS)

# datasheet plots from the last sign-off run, needs matplotlib
plots:
	python3 measure/plot_readout.py
	python3 measure/plot_noise.py

# layout picture, needs the klayout module
layout-plot: $(ARRAY)
	$(PYTHON_EXE) layout/plot_layout.py

signoff: $(SEQUENCER) $(ARRAY)
	signoff run signoff/sc_array.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

# placed and routed sequencer, its slack, routing violations and power
flow:
	python3 flow/run.py build/flow

# the sequencer's own testbench and reset test in Icarus, outside signoff
sequencer-bench:
	python3 benches/sequencer.py build/sequencer-bench
