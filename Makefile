# coign-gnss build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all setup test signoff cosim layout extracted tables iip3 crossings mismatch cpu clean

all: cosim extracted

# Python packages that the measurement code imports
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# measurement code tests
test: setup
	$(PYTHON) -m pytest -q tests

# sequencer for the ngspice co-simulation
cosim: build/cosim/sequencer.vvp

build/cosim/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv scripts/build_cosim.sh
	scripts/build_cosim.sh

# drawn core: GDS of the leaves and iq_core, then their extracted netlists with merged fingers
DRAWN := gilbert tia_amp tia_feedback iq_core

layout: setup
	$(PYTHON) layout/draw.py

extracted: layout
	$(SIGNOFF) extract signoff/support/magic.toml $(DRAWN) --to build/extracted/magic
	for cell in $(DRAWN); do \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/magic/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done

# whole sign-off of the front end
signoff: setup cosim extracted
	$(SIGNOFF) run signoff/frontend.toml

# gm/ID sizing tables
tables:
	$(PYTHON) scripts/gmid.py

# longer sweeps, recorded in runs/
iip3: setup cosim extracted
	$(PYTHON) scripts/iip3_sweep.py

crossings: setup cosim extracted
	$(PYTHON) scripts/crossings.py

mismatch: setup extracted
	$(PYTHON) scripts/mismatch.py

cpu: setup cosim extracted
	$(PYTHON) scripts/bench_cpu.py

clean:
	rm -rf build
