# hoisink
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test tables layout layout-png signoff burst load-char en-midburst crossings results clean

all: tables layout

# build the sizing tables from the kit
tables:
	$(PYTHON) tools/gmid_tables.py build/gmid

# draw every block into build/gds
LAYOUT_SCRIPTS := $(filter-out layout/primitives.py,$(wildcard layout/*.py))
layout:
	@for script in $(LAYOUT_SCRIPTS); do $(PYTHON) $$script build/gds || exit 1; done

# draw the layout pictures of the datasheet
layout-png: layout
	$(PYTHON) tools/plot_layout.py build/gds/hoisink_stage.gds doc/layout_stage.png --zoom 0 8 22 48
	$(PYTHON) tools/plot_layout.py build/gds/hoisink_sink.gds doc/layout_sink.png
	$(PYTHON) tools/plot_layout.py build/gds/hoisink_ota.gds doc/layout_ota.png
	$(PYTHON) tools/plot_layout.py build/gds/hoisink_divider.gds doc/layout_divider.png
	$(PYTHON) tools/plot_layout.py build/gds/hoisink_decap.gds doc/layout_decap.png
	$(PYTHON) tools/plot_layout.py build/gds/hoisink_bias.gds doc/layout_bias.png
	$(PYTHON) tools/plot_layout.py build/gds/hoisink_assist.gds doc/layout_assist.png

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

# run the block benches, the core, static, loop and wake-up benches and the burst at the corner crossings
# A missed row (exit 1) is a result to record here, so the table is kept; an error still stops the target.
crossings: layout
	signoff run sweeps/crossings.toml -j 4; status=$$?; [ $$status -le 1 ] || exit $$status
	mkdir -p build/crossings
	cp build/signoff/hoisink_crossings/spec/table.md build/signoff/hoisink_crossings/spec/values.csv build/crossings/
	@echo "crossings: table in build/crossings/table.md"

# run the wake-up with ten mismatch samples at ss_cold, ff_hot and the three slowest crossings
WAKEUP_OUT := build/signoff/wakeup_mismatch
.PHONY: wakeup-mismatch
wakeup-mismatch: layout
	signoff sim signoff/hoisink.toml wakeup --corner ss_cold,ff_hot --samples 10 -j 4 --out $(WAKEUP_OUT)/corners
	signoff sim sweeps/crossings.toml wakeup --corner ss_cold_high,ss_hot_high,ff_rc_high --samples 10 -j 4 --out $(WAKEUP_OUT)/crossings
	@echo "wakeup-mismatch: tables in $(WAKEUP_OUT)/corners/spec and $(WAKEUP_OUT)/crossings/spec"

# copy the last sign-off tables for the datasheet
results:
	$(PYTHON) tools/results_table.py doc/results.md $(foreach config,hoisink hoisink_core hoisink_amp hoisink_bias hoisink_assist,$(config)=build/signoff/$(config)/spec/table.md)

# run the core alone on one edge, G2 free and clamped, against the model at tt
.PHONY: model-core
model-core: layout
	signoff sim sweeps/extra.toml model_core --corner tt

clean:
	rm -rf build spec

# datasheet plots, each simulated into its own folder and drawn into doc/
PLOT_OUT := build/signoff/hoisink.plot
PLOT_CORNERS := tt ss_cold ff_hot
PLOT_TEMPS := -40,-15,0,27,50,75,100,125

.PHONY: plots plot-burst plot-wakeup plot-loop plot-static-temp

plots: plot-burst plot-wakeup plot-loop plot-static-temp

# run the burst at the three corners and plot VLO through it
plot-burst: layout
	signoff sim signoff/hoisink.toml burst --corner tt,ss_cold,ff_hot -j 2 --out $(PLOT_OUT).burst
	$(PYTHON) tools/plot_burst.py $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOT_OUT).burst/spec/burst/$(corner)/burst_wave.txt) \
		--plot doc/burst_corners.png --run "make plot-burst: signoff sim signoff/hoisink.toml burst --corner tt,ss_cold,ff_hot"

# run the wake-up at tt and plot VLO and EN
plot-wakeup: layout
	signoff sim signoff/hoisink.toml wakeup --corner tt -j 1 --out $(PLOT_OUT).wakeup
	$(PYTHON) tools/plot_wakeup.py $(PLOT_OUT).wakeup/spec/wakeup/tt/wakeup_wave.txt \
		--plot doc/wakeup_tt.png --run "make plot-wakeup: signoff sim signoff/hoisink.toml wakeup --corner tt"

# run the loop at tt and plot the return ratio of the FB break at both loads
plot-loop: layout
	signoff sim signoff/hoisink.toml loop --corner tt -j 1 --out $(PLOT_OUT).loop
	$(PYTHON) tools/plot_loop.py "standing, no load=$(PLOT_OUT).loop/spec/loop/tt/loop_fb_0.txt" "8 mA sink=$(PLOT_OUT).loop/spec/loop/tt/loop_fb_8m.txt" \
		--plot doc/loop_gain_tt.png --run "make plot-loop: signoff sim signoff/hoisink.toml loop --corner tt"

# sweep the static bench over temperature at tt and plot VLO at both loads
# The mismatch rows of the static bench are left out (--samples 0), so each temperature is one run.
plot-static-temp: layout
	signoff sim signoff/hoisink.toml static --corner tt --samples 0 --at temp=$(PLOT_TEMPS) -j 2 --out $(PLOT_OUT).static
	$(PYTHON) tools/plot_static_temp.py $(PLOT_OUT).static/spec --corner tt \
		--plot doc/static_temp_tt.png --run "make plot-static-temp: signoff sim signoff/hoisink.toml static --corner tt --samples 0 --at temp=$(PLOT_TEMPS)"

# supply rejection and the runs outside the specification's burst, each simulated into its own folder and drawn into doc/
EXTRA_OUT := build/signoff/hoisink_extra.plot
LONG_BURSTS := 0.4 1 2

.PHONY: plot-psrr long-burst vhi-late

# run the supply rejection at the three corners and plot both supplies
plot-psrr: layout
	signoff sim signoff/hoisink.toml psrr --corner tt,ss_cold,ff_hot -j 2 --out $(PLOT_OUT).psrr
	$(PYTHON) tools/plot_psrr.py $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOT_OUT).psrr/spec/psrr/$(corner)/psrr_curves.txt) \
		--plot doc/psrr.png --run "make plot-psrr: signoff sim signoff/hoisink.toml psrr --corner tt,ss_cold,ff_hot"

# run bursts of 0.4, 1 and 2 us at the three corners and plot VLO through them
# The burst lengths come from the at key of the long_burst rows in sweeps/extra.toml.
long-burst: layout
	signoff sim sweeps/extra.toml long_burst --corner tt,ss_cold,ff_hot -j 2 --out $(EXTRA_OUT).long_burst
	$(PYTHON) tools/plot_long_burst.py $(foreach corner,$(PLOT_CORNERS),$(foreach burst,$(LONG_BURSTS),$(corner):$(burst)=$(EXTRA_OUT).long_burst/spec/long_burst/$(corner)_burst_us_$(burst)/long_burst_wave.txt)) \
		--plot doc/long_burst.png --run "make long-burst: signoff sim sweeps/extra.toml long_burst --corner tt,ss_cold,ff_hot, bursts of 0.4, 1 and 2 us"

# ramp VHI after VDD and EN at the three corners and plot VLO and VHI
vhi-late: layout
	signoff sim sweeps/extra.toml vhi_late --corner tt,ss_cold,ff_hot -j 2 --out $(EXTRA_OUT).vhi_late
	$(PYTHON) tools/plot_vhi_late.py $(foreach corner,$(PLOT_CORNERS),$(corner)=$(EXTRA_OUT).vhi_late/spec/vhi_late/$(corner)/vhi_late.txt) \
		--plot doc/vhi_late.png --run "make vhi-late: signoff sim sweeps/extra.toml vhi_late --corner tt,ss_cold,ff_hot"
