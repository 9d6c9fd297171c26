# hoisink
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test tables layout layout-png signoff burst load-char en-midburst crossings results clean

all: tables layout

# build the sizing tables from the kit
tables:
	$(PYTHON) tools/gmid_tables.py build/gmid

# draw the stage and sink into build/gds
layout:
	$(PYTHON) layout/hoisink_core.py build/gds

# draw the layout pictures of the datasheet
layout-png: layout
	$(PYTHON) tools/plot_layout.py build/gds/hoisink_stage.gds doc/layout_stage.png --zoom 0 8 22 48
	$(PYTHON) tools/plot_layout.py build/gds/hoisink_sink.gds doc/layout_sink.png

# run the unit tests of the project's own measurements
test:
	$(PYTHON) -m pytest -q tests

# run sign-off on every configuration
signoff:
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# build, test and sign off
check: tables test layout signoff

# run the burst at tt and plot its waveform
burst: layout
	signoff sim signoff/hoisink.toml burst --corner tt
	$(PYTHON) tools/burst_metrics.py build/signoff/hoisink.sim.burst/spec/burst/tt/burst_wave.txt --plot doc/burst_tt.png

# characterise the load fixture at tt
load-char:
	signoff sim sweeps/extra.toml load_char --corner tt
	$(PYTHON) tools/load_profile.py build/signoff/hoisink_extra.sim.load_char/spec/load_char/tt/load_current.txt --plot doc/load_current.png

# run the burst with EN falling in its middle, at tt
en-midburst:
	signoff sim sweeps/extra.toml en_midburst --corner tt
	$(PYTHON) tools/plot_wave.py build/signoff/hoisink_extra.sim.en_midburst/spec/en_midburst/tt/en_midburst.txt doc/en_midburst.png

# run the block benches, the core, static and loop benches and the burst at the corner crossings
# A missed row (exit 1) is a result to record here, so the table is kept; an error still stops the target.
crossings: layout
	signoff run sweeps/crossings.toml -j 4; status=$$?; [ $$status -le 1 ] || exit $$status
	mkdir -p build/crossings
	cp build/signoff/hoisink_crossings/spec/table.md build/signoff/hoisink_crossings/spec/values.csv build/crossings/
	@echo "crossings: table in build/crossings/table.md"

# copy the last sign-off tables for the datasheet
results:
	$(PYTHON) tools/results_table.py doc/results.md hoisink=build/signoff/hoisink/spec/table.md hoisink_core=build/signoff/hoisink_core/spec/table.md

clean:
	rm -rf build spec
