SHELL   := /bin/bash
CONFIG  := signoff/leiden_iq.toml
BENCH   ?= irr
CORNER  ?= tt
AT      ?= range=1 fin=2e6 vin=0.05
PYTHON  ?= python3

.PHONY: all rtl sim test pytest signoff plots clean

all: rtl

# RTL FOR D_COSIM
rtl: build/ctrl.vvp

build/ctrl.vvp: rtl/ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# ONE BENCH AT ONE CORNER
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(foreach a,$(AT),--at $(a))

# WHOLE TEST
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending

# DATASHEET PLOTS
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
