# tautbias: benches through signoff, measurement tests, records

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/tautbias.toml
CORNER ?= tt
export PYTHONPATH := $(CURDIR)/python

.PHONY: setup test burst sim linearity-tran sink-sweep iref-error trim-ends trim-drift crossings headroom signoff layout flow wake-vs-out datasheet clean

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

# the linearity bench's codes stepped in a 25.6 us transient, 200 ns a code,
# against the operating points of the linearity bench: make linearity-tran CORNER=slow_cold
linearity-tran: setup layout
	$(SIGNOFF) sim $(CONFIG) linearity_tran --corner $(CORNER) --samples 0

# low-code step of the sink (current against gate voltage at VDS = VLOW), recorded in doc/design_review.rst
sink-sweep: setup layout
	for corner in tt slow_cold fast_hot; do $(SIGNOFF) sim $(CONFIG) sinksweep --corner $$corner | head -n 1; done

# INL at slow_cold with IREF 3% low and 3% high, recorded in doc/design_review.rst
iref-error: setup layout
	$(SIGNOFF) sim $(CONFIG) linearity --corner slow_cold --samples 0 --at irefscale=0.97,1.03 | grep -E '^linearity|^row inl'

# headroom, INL, wake and phase margin at the lowest and highest TRIM codes,
# recorded in doc/design_review.rst; every run is made and printed before a
# missed row fails the target
TRIM_ENDS := 0,31
TRIM_CORNERS := tt,slow_cold,fast_hot
trim-ends: setup layout
	status=0; \
	$(SIGNOFF) sim $(CONFIG) output --corner slow_cold --at trim=$(TRIM_ENDS) -j 2 || status=1; \
	$(SIGNOFF) sim $(CONFIG) linearity --corner $(TRIM_CORNERS) --samples 0 --at trim=$(TRIM_ENDS) -j 6 || status=1; \
	$(SIGNOFF) sim $(CONFIG) burst --corner $(TRIM_CORNERS) --at trim=$(TRIM_ENDS) -j 6 || status=1; \
	$(SIGNOFF) sim $(CONFIG) loop --corner $(TRIM_CORNERS) --at trim=$(TRIM_ENDS) -j 6 || status=1; \
	exit $$status

# drift of full scale for a die trimmed at tt and kept at its code at the
# other corners, from the model's 200 dies, recorded in doc/datasheet.rst
DRIFT_RUNS := build/signoff/trim_drift/spec/model
trim-drift: setup layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot -j 3 --out build/signoff/trim_drift
	$(PYTHON) -m tautbias.trim_drift $(DRIFT_RUNS)/tt $(DRIFT_RUNS)/slow_cold $(DRIFT_RUNS)/fast_hot

# the specification's crossings that the sign-off corners do not pair
crossings: setup layout
	$(SIGNOFF) run signoff/tautbias_crossings.toml

# the wake with OUT settled at 0.35 V at code 63, at the corners, the
# crossings and typical transistors at 3.0 V and 85 C, TRIM 16 and searched
headroom: setup layout
	$(SIGNOFF) run signoff/tautbias_headroom.toml

# drawn sink and OTA: GDS in build/gds, pictures in doc/
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# wake at code 63 against settled OUT at typical, moved by the laser supply
# (the VCSEL drops about 2.0 V at 6 mA), for the datasheet curve
comma := ,
WAKE_SUPPLIES := 2.35,2.4,2.5,2.7,3.0,3.5,4.0,4.5
WAKE_RUNS := build/signoff/tautbias.sim.burst/spec/burst
wake-vs-out: setup layout
	$(SIGNOFF) sim $(CONFIG) burst --corner tt -j 4 --at vlaser=$(WAKE_SUPPLIES) \
	  || echo "wake-vs-out: a row is missed at some laser supply (printed above); each run's figures are read below"
	echo "# written by make wake-vs-out from $(WAKE_RUNS) (burst bench at tt, extracted sink and OTA)" > build/wake_vs_out.csv.new
	echo "vlaser_v,out_settled_v,wake_ns,overshoot_pct" >> build/wake_vs_out.csv.new
	for supply in $(subst $(comma), ,$(WAKE_SUPPLIES)); do \
	  log=$(WAKE_RUNS)/tt_vlaser_$$supply/post.log; \
	  out=$$(sed -n 's/^out_settled_v = //p' $$log); \
	  wake=$$(sed -n 's/^wake_ns = //p' $$log); \
	  overshoot=$$(sed -n 's/^overshoot_pct = //p' $$log); \
	  if [ -z "$$out" ] || [ -z "$$wake" ] || [ -z "$$overshoot" ]; then echo "wake-vs-out: no figures in $$log"; exit 1; fi; \
	  echo "$$supply,$$out,$$wake,$$overshoot" >> build/wake_vs_out.csv.new; \
	done
	mv build/wake_vs_out.csv.new build/wake_vs_out.csv
	cat build/wake_vs_out.csv

# datasheet figures and results table from the last sign-off run and build/wake_vs_out.csv
datasheet: setup
	$(PYTHON) -m tautbias.datasheet

# sequencer through the stock OpenROAD flow, outputs in build/flow
flow:
	flow/run.sh build/flow

signoff: setup layout
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
