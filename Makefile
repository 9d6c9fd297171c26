# hoisink
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test tables signoff burst load-char en-midburst clean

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

# characterise the load fixture at tt
load-char:
	mkdir -p build/load
	cd build/load && ngspice -b ../../benches/load_char.sp > load_char.log
	$(PYTHON) tools/load_profile.py build/load/load_current.txt --plot doc/load_current.png

clean:
	rm -rf build spec
