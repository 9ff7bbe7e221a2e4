# rebref: simulate, test and sign off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc tc noise psrr startup settle itap pins lvload loops restart readout modes modes_read modes_sequence dip dip_shallow dip_hold powerup

.PHONY: all setup run test pytest signoff clean draw layout plots netlist

all: test

# Python packages in a virtual environment of our own, because the system's Python may be
# externally managed (PEP 668). It sees the system's packages too. Every recipe finds its python3
# first, and so do the post scripts and the model bench that signoff starts.
ifndef HOST_PYTHON
HOST_PYTHON := $(shell command -v python3)
endif
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

setup: $(VENV)/.setup

$(VENV)/.setup: requirements.txt
	@test -n "$(HOST_PYTHON)" || { echo "python3 is not on PATH" >&2; exit 1; }
	$(HOST_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The drawn core: ctat and ptat from the kit's PCells, with KLayout's Python. Both are simulated
# from our own extraction: Magic's netlist with the pair wells' junctions added to ptat, and with
# the npn13G2's self-heating off in ctat, as in the schematic, and its rhigh bodies held to ground
# through 1 Gohm.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

draw:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/core.py build/layout

layout: draw
	signoff extract signoff/ptat.toml ptat
	$(KLAYOUT_PYTHON) layout/wells.py build/layout/ptat.gds build/extracted/ptat.spice build/layout
	signoff extract signoff/ctat.toml ctat
	$(HOST_PYTHON) layout/ctat_pex.py build/extracted/ctat.spice build/layout/ctat_pex.spice

# The trim register on the kit's standard cells, from its RTL by Yosys. The committed copy,
# netlist/rebref_trim.spice, must equal this one.
netlist: build/rtl/rebref_trim.spice

build/rtl/rebref_trim.spice: rtl/rebref_trim.sv rtl/netlist.py
	mkdir -p build/rtl
	$(HOST_PYTHON) rtl/netlist.py $@

# Pictures of the drawn cells for the documentation (committed)
plots: draw
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/ctat.gds doc/ctat_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/ptat.gds doc/ptat_layout.png

# The trim register through the stock OpenROAD flow, and a picture of the routed block
# (committed). CI runs the flow from its signoff bench instead.
.PHONY: flow-plot

flow-plot:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	bash flow/run.sh build/flow
	$(KLAYOUT_PYTHON) layout/plot.py build/flow/results/ihp-sg13g2/rebref_trim/base/6_final.gds \
	  doc/trim_layout.png 320

# Datasheet curves at three corners, from the transistors and the Verilog-A model (committed).
# matplotlib lives in a virtual environment of its own, because CI and the benches do without it.
PLOT_CORNERS := typical slow fast
PLOT_BENCHES := tc noise psrr settle model
PLOT_VENV := build/plots-venv

.PHONY: datasheet-plots

$(PLOT_VENV)/.matplotlib:
	$(HOST_PYTHON) -m venv --system-site-packages $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

datasheet-plots: setup layout $(PLOT_VENV)/.matplotlib
	for corner in $(PLOT_CORNERS); do \
	  signoff sim signoff/rebref.toml $(PLOT_BENCHES) --corner $$corner --samples 0 \
	    --out build/plots/$$corner || exit 1; \
	done
	$(PLOT_VENV)/bin/python doc/plots.py --runs build/plots --out doc

# Every bench once at the typical corner, without mismatch, then the table of rows
run: setup layout
	signoff sim signoff/rebref.toml $(BENCHES) --corner typical --samples 0 --out build/run
	cat build/run/spec/table.md

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout netlist
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build spec

# Benches run at the crossings of the specification's ranges (outside CI), and the crossings
# themselves, which are the corners of crossings/rebref.toml
CROSSINGS_BENCHES := dc tc noise psrr startup settle itap pins loops restart readout modes modes_read \
  modes_sequence dip dip_shallow dip_hold powerup pd ripple_10k ripple_1m
# Supply ramps for the wake block at the specification's slow and fast corners, and the 10 ms ramp
# on mismatch samples there. The ramps run in the background beside the crossings, since one
# 100 ms ramp takes about 20 minutes on one core; their logs are build/crossings/ramp_*.log.
RAMP_CORNERS := slow fast
RAMPS := 1m,10m,100m
RAMP_SAMPLED := 10m
RAMP_SAMPLES := 12
CROSSINGS := slow_vdd_high fast_vdd_low typical_wcs typical_bcs slow_bcs fast_wcs
# The records name the commit that ran, marked when the work tree differed from it
RUN_COMMIT = $(shell git describe --always --dirty 2>/dev/null || echo unknown)

.PHONY: crossings

# One run a crossing, so that signoff judges every row there on its own. signoff exits 1 on a
# missed row, so its status is dropped to let every crossing run, and crossings/report.py and
# crossings/ramps.py fail instead when a log, a table or a run is missing or failed.
crossings: setup layout
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(RAMP_CORNERS); do \
	  ( signoff sim crossings/rebref.toml ramp --corner $$corner --samples 0 --at ramp=$(RAMPS) \
	      --out build/crossings/ramp_$$corner > build/crossings/ramp_$$corner.log 2>&1; \
	    signoff sim crossings/rebref.toml ramp --corner $$corner --samples $(RAMP_SAMPLES) \
	      --at ramp=$(RAMP_SAMPLED) --out build/crossings/ramp_$${corner}_mismatch \
	      > build/crossings/ramp_$${corner}_mismatch.log 2>&1 ) & \
	done; \
	for corner in $(CROSSINGS); do \
	  signoff sim crossings/rebref.toml $(CROSSINGS_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner 2>&1 | tee build/crossings/$$corner.log; \
	done; \
	wait
	status=0; \
	$(PYTHON) crossings/report.py --runs build/crossings --benches "$(CROSSINGS_BENCHES)" \
	  --corners "$(CROSSINGS)" --commit $(RUN_COMMIT) --out doc/crossings.md || status=1; \
	$(PYTHON) crossings/ramps.py --runs build/crossings --corners "$(RAMP_CORNERS)" --ramps $(RAMPS) \
	  --sampled $(RAMP_SAMPLED) --samples $(RAMP_SAMPLES) --commit $(RUN_COMMIT) \
	  --out doc/ramps.md || status=1; \
	exit $$status

# Normal-mode wake-up at fast, transistors against the Verilog-A model (outside CI). As with the
# crossings, signoff's status is dropped so that a missed row of the model bench still leaves a
# record, and wakeup/report.py fails instead when either run gave no wake-up time.
.PHONY: wakeup

wakeup: setup layout
	rm -rf build/wakeup
	mkdir -p build/wakeup
	signoff sim wakeup/rebref.toml wakeup --corner fast --samples 0 --out build/wakeup/transistor \
	  2>&1 | tee build/wakeup/transistor.log
	signoff sim signoff/rebref.toml model --corner fast --samples 0 --out build/wakeup/model \
	  2>&1 | tee build/wakeup/model.log
	$(PYTHON) wakeup/report.py --transistor build/wakeup/transistor --model build/wakeup/model \
	  --out doc/wakeup.md

# The trim search with mismatch on one device group at a time, at the slow corner (outside CI).
# bench/trim.py sets mm_ok=0 on every kit device outside the group, and group none leaves the
# process corner alone. doc/trim_split.py fails when a run is missing or failed.
SPLIT_CORNER := slow
SPLIT_GROUPS := all pairs mirrors tails feed ladder npn bias other

.PHONY: split trim-draw

split: setup layout
	rm -rf build/split
	mkdir -p build/split
	signoff sim split/rebref.toml trim_split --corner $(SPLIT_CORNER) --samples 2 -D group=none -j 2 \
	  --out build/split/none 2>&1 | tee build/split/none.log
	for group in $(SPLIT_GROUPS); do \
	  signoff sim split/rebref.toml trim_split --corner $(SPLIT_CORNER) --samples 40 -D group=$$group \
	    -j 2 --out build/split/$$group 2>&1 | tee build/split/$$group.log; \
	done
	$(PYTHON) doc/trim_split.py --runs build/split --corner $(SPLIT_CORNER) --groups "none $(SPLIT_GROUPS)" \
	  --out doc/trim_split.md

# The production trim on a second draw of 40 mismatch samples at each corner (outside CI), for
# TC after trim and the trimmed error on parts that CI's seeds never make
TRIM_SEED := 2

trim-draw: setup layout
	rm -rf build/trim_draw
	mkdir -p build/trim_draw
	for corner in typical slow fast; do \
	  signoff sim signoff/rebref.toml trim --corner $$corner --samples 40 --seed $(TRIM_SEED) -j 2 \
	    --out build/trim_draw/$$corner 2>&1 | tee build/trim_draw/$$corner.log || exit 1; \
	done
