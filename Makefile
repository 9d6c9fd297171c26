# hoisink
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test tables signoff burst load-char en-midburst results clean

all: tables

# build the sizing tables from the kit
tables:
	$(PYTHON) tools/gmid_tables.py build/gmid

# run the unit tests of the project's own measurements
test:
	$(PYTHON) -m pytest -q tests

# run sign-off on every configuration
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# build, test and sign off
check: tables test signoff

# run the burst at tt and plot its waveform
burst:
	signoff sim signoff/hoisink.toml burst --corner tt
	$(PYTHON) tools/burst_metrics.py build/signoff/hoisink.sim.burst/spec/burst/tt/burst_wave.txt --plot doc/burst_tt.png

# characterise the load fixture at tt
load-char:
	mkdir -p build/load
	cd build/load && ngspice -b ../../benches/load_char.sp > load_char.log
	$(PYTHON) tools/load_profile.py build/load/load_current.txt --plot doc/load_current.png

# run the burst with EN falling in its middle, at tt
en-midburst:
	mkdir -p build/en_midburst
	cd build/en_midburst && ngspice -b ../../benches/extra/en_midburst.sp > run.log
	grep -E '^(vlo_before_v|vlo_peak_v|rise_mv|return_us|vlo_end_v) = ' build/en_midburst/run.log
	$(PYTHON) tools/plot_wave.py build/en_midburst/en_midburst.txt doc/en_midburst.png

# copy the last sign-off table for the datasheet
results:
	$(PYTHON) tools/results_table.py build/signoff/hoisink/spec/table.md doc/results.md

clean:
	rm -rf build spec
