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

.PHONY: all venv rtl layout layout-png sim test pytest signoff plots clean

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

# DATASHEET PLOTS
plots: venv
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
