# rebref: simulate, test and sign off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc tc noise psrr startup settle itap pins loops restart readout

.PHONY: all setup run test pytest signoff clean

all: test

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Every bench once at the typical corner, without mismatch, then the table of rows
run: setup
	signoff sim signoff/rebref.toml $(BENCHES) --corner typical --samples 0 --out build/run
	cat build/run/spec/table.md

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build spec
