# coign-gnss build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all setup test signoff cosim routed model layout extracted tables iip3 compression supply crossings mismatch cpu records clean

all: cosim routed model extracted

# Python packages that the measurement code imports
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# measurement code tests
test: setup
	$(PYTHON) -m pytest -q tests

# sequencer for the ngspice co-simulation
cosim: build/cosim/sequencer.so

build/cosim/sequencer.so: rtl/sequencer.sv rtl/sequencer_cosim.sv scripts/build_cosim.sh
	scripts/build_cosim.sh

# routed sequencer for the benches without LO, in its own flow folder
ROUTED := build/routed/flow/results/ihp-sg13g2/sequencer/base
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

routed: build/routed/sequencer.spice build/routed/sequencer.v

$(ROUTED)/6_final.v $(ROUTED)/6_final.spef &: rtl/sequencer.sv $(wildcard flow/sequencer/*) \
    flow/report_timing.tcl scripts/run_flow.sh
	FLOW_WORK=build/routed/flow NUM_CORES=2 scripts/run_flow.sh

build/routed/sequencer.v: $(ROUTED)/6_final.v
	cp $< $@

build/routed/sequencer.spice: $(ROUTED)/6_final.v $(ROUTED)/6_final.spef scripts/routed_netlist.py
	$(PYTHON) scripts/routed_netlist.py $(ROUTED)/6_final.v $(ROUTED)/6_final.spef $(STDCELLS) $@

# behavioural model, compiled for ngspice
model: build/model/frontend_analog.osdi

build/model/frontend_analog.osdi: model/frontend_analog.va
	mkdir -p build/model
	openvaf $< -o $@

# drawn leaves: GDS of the leaves and iq_core, checked for space beside wide metal, then their extracted
# netlists with merged fingers
DRAWN := gilbert tia_amp tia_feedback iq_core lna_core balun_core bias

layout: setup
	$(PYTHON) layout/draw.py
	$(PYTHON) scripts/wide_space.py $(DRAWN:%=build/gds/%.gds)

extracted: layout
	$(SIGNOFF) extract signoff/support/magic.toml $(DRAWN) --to build/extracted/magic
	for cell in $(DRAWN); do \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/magic/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done
	$(PYTHON) scripts/ground_line.py build/extracted/merged/iq_core.spice build/gds/iq_core.line.json \
	  build/extracted/line/iq_core.spice

# whole sign-off of every configuration, as CI runs it
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup cosim routed model extracted
	status=0; for config in $(CONFIGS); do \
	  echo "-- signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=$$?; \
	done; exit $$status

# gm/ID sizing tables
tables:
	$(PYTHON) scripts/gmid.py

# longer sweeps, recorded in runs/
# one sweep records both LNA modes at every corner; IIP3_ARGS narrows it, for example --corners tt
iip3: setup cosim routed model extracted
	$(PYTHON) scripts/iip3_sweep.py $(IIP3_ARGS)

# the transistors' one-tone compression at codes 0 and 15 in both modes, typical corner
compression: setup cosim routed model extracted
	$(PYTHON) scripts/compression_sweep.py

# active supply current of each pin in both modes at 1.08, 1.2 and 1.32 V, typical corner
supply: setup cosim routed model extracted
	$(PYTHON) scripts/supply_sweep.py

crossings: setup cosim routed model extracted
	$(PYTHON) scripts/crossings.py

# LABEL names the design in runs/mismatch.csv, for example make mismatch LABEL="shared gm reference"
mismatch: setup routed model extracted
	@test -n "$(LABEL)" || { echo "make mismatch needs LABEL, the design's name in runs/mismatch.csv"; exit 1; }
	$(PYTHON) scripts/mismatch.py --label "$(LABEL)"

records: setup routed model extracted
	$(PYTHON) scripts/model_records.py

cpu: setup cosim routed model extracted
	$(PYTHON) scripts/bench_cpu.py

clean:
	rm -rf build
