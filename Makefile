# tautbias: benches through signoff, measurement tests, records

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/tautbias.toml
CORNER ?= tt
export PYTHONPATH := $(CURDIR)/python

.PHONY: setup test burst sim sink-sweep iref-error crossings signoff layout flow clean

# A fresh machine's system Python refuses a root pip install, so every
# target runs the project's own virtual environment.
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q

# the main job: two wakes at typical, with a plot of both
burst: setup layout
	$(SIGNOFF) sim $(CONFIG) burst --corner tt
	mkdir -p build
	$(PYTHON) -m tautbias.burst build/signoff/tautbias.sim.burst/spec/burst/tt/burst.raw --plot build/burst_tt.png
	@echo "wake plot: build/burst_tt.png"

# one bench at one corner: make sim BENCH=output CORNER=slow_cold
sim: setup layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# low-code step of the sink (current against gate voltage at VDS = VLOW), recorded in doc/design_review.rst
sink-sweep: setup layout
	for corner in tt slow_cold fast_hot; do $(SIGNOFF) sim $(CONFIG) sinksweep --corner $$corner | head -n 1; done

# INL at slow_cold with IREF 3% low and 3% high, recorded in doc/design_review.rst
iref-error: setup layout
	$(SIGNOFF) sim $(CONFIG) linearity --corner slow_cold --samples 0 --at irefscale=0.97,1.03 | grep -E '^linearity|^row inl'

# the specification's crossings that the sign-off corners do not pair
crossings: setup layout
	$(SIGNOFF) run signoff/tautbias_crossings.toml

# drawn sink and OTA: GDS in build/gds, pictures in doc/
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# sequencer through the stock OpenROAD flow, outputs in build/flow
flow:
	flow/run.sh build/flow

signoff: setup layout
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
