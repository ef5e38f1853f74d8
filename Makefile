# coign-gnss build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all setup test signoff cosim tables iip3 clean

all: cosim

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

# whole sign-off of the front end
signoff: setup cosim
	$(SIGNOFF) run signoff/frontend.toml

# gm/ID sizing tables
tables:
	$(PYTHON) scripts/gmid.py

# longer sweeps, recorded in runs/
iip3: setup cosim
	$(PYTHON) scripts/iip3_sweep.py

clean:
	rm -rf build
