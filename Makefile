SHELL   := /bin/bash
CONFIG  := signoff/leiden_iq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= irr
CORNER  ?= tt
AT      ?= range=1 fin=2e6 vin=0.05
SAMPLES ?= 0
LAYOUTS := rccr leveldet
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

# the post scripts run as python3, so the venv goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl layout layout-png flow sim test pytest signoff crossings budget plots clean

all: rtl

# PYTHON PACKAGES
venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install --quiet numpy scipy pytest matplotlib
	touch $@

# RTL FOR D_COSIM
rtl: build/ctrl.vvp

build/ctrl.vvp: rtl/ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# LAYOUT
# magic stays at its prompt after a script error, so it reads /dev/null, and a missing GDS fails
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
		< /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { grep -i error build/layout/$*.log; echo "no $@"; exit 1; }

layout-png: build/layout/rccr.gds build/layout/leveldet.gds
	$(PYTHON_EXE) layout/png.py build/layout/rccr.gds doc/rccr_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/leveldet.gds doc/leveldet_layout.png

# DIGITAL FLOW
# ctrl through the stock OpenROAD flow into build/flow; the flow bench of signoff runs the same
# script and reads its reports
flow:
	flow/run.sh

# ONE BENCH AT ONE CORNER
sim: rtl venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) $(foreach a,$(AT),--at $(a))

# WHOLE TEST
test: rtl pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails; the target fails if any ended in FAIL or ERROR.
signoff: rtl venv layout
	mkdir -p build
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config 2>&1 | tee build/signoff.$$name.log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges that the sign-off
# corners leave out, outside CI; doc/crossings.md is written from what signoff sim prints.
CROSSINGS := ss_hv_hot ff_lv_cold ss_rc_low ff_rc_high
CROSSING_RUNS := "rccr_ac range=0" "rccr_ac range=1" "leveldet vin=0.02" "leveldet vin=0.1" \
	"erramp_ac" "startup" "irr range=1 fin=2.4e6 vin=0.02" "irr range=0 fin=0.8e6 vin=0.1"

crossings: rtl venv layout
	mkdir -p build/crossings
	{ echo "# Crossings"; echo; \
	  echo "Written by make crossings from the output of signoff sim, one bench of each block at each"; \
	  echo "crossing of crossings/crossings.toml, on the extracted layouts where a block is drawn."; \
	  for corner in $(CROSSINGS); do for run in $(CROSSING_RUNS); do \
	    set -- $$run; bench=$$1; shift; \
	    echo; echo "## $$corner, $$bench $$*"; echo; \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	      $$(for a in $$*; do echo --at $$a; done) --out build/crossings/$$corner.$$bench.$$(echo $$* | tr ' =' '_-') 2>&1 \
	      | grep -v '^Not a sign-off' | sed 's/^/    /'; \
	  done; done; } > doc/crossings.md

# MISMATCH BUDGET
# The detector pair's contributors at 20 and 50 mV, outside CI; each run leaves its per-device
# table in budget.txt of its folder.
budget: rtl venv layout
	for vin in 0.02 0.05; do \
		signoff sim crossings/crossings.toml budget --corner tt --samples 0 --at vin=$$vin \
			--out build/budget/$$vin || exit 1; \
		cat build/budget/$$vin/spec/budget/*/budget.txt; \
	done

# DATASHEET PLOTS
plots: venv
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
