# NITKA

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := $(patsubst signoff/%.toml,run-%,$(CONFIGS))
LAYOUT := build/layout/pumps.gds
MERGED := build/layout/pumps.merged.spice
BENCHES := vco drift div out stop bias loop model pump logic reset wake
CROSSINGS := slow_cold,fast_hot,fast_wcs,slow_bcs
CROSSING_BENCHES := vco div out bias pump
CROSSING_CORES ?= 3

export FLOW_HOME ?= /opt/orfs/flow

export PYTHONPATH := $(CURDIR)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all $(BENCHES) unit rtl flow layout layout-plot signoff $(RUNS) test params plots datasheet filter-noise crossings clean

all: test

# python environment for the benches and plots
$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# one bench at one corner (loop: the settling run and the transistor run)
$(BENCHES): $(PYTHON)
	$(SIGNOFF) sim signoff/nitka.toml $@ --corner $(CORNER)

# measurement code against known answers
unit: $(PYTHON)
	$(PYTHON) -m unittest discover -s tests -t . -v

# CTRL through Icarus, Verilator's lint and Yosys synthesis, each of which must be clean
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/ctrl.vvp rtl/ctrl.sv
	verilator --lint-only -Wall rtl/ctrl.sv
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/ctrl.sv; synth -top ctrl; check -assert; stat"

# CTRL through the kit's stock OpenROAD flow, with all of its output under build/flow
# The kit's makefile doesn't see a change of the configuration or its scripts, so any change of
# an input starts the flow afresh. It runs one step at a time (-j1): under the sign-off's parallel make
# it would inherit the job server, and its floorplan and route steps write .sdc files that no rule
# names, so a parallel run asks for them before they exist.
flow: build/flow/ctrl.done

build/flow/ctrl.done: rtl/ctrl.sv $(wildcard flow/*)
	rm -rf build/flow
	$(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/ctrl.mk
	touch $@

# the drawn pumps from the kit's PCells and gates; the cache prefix keeps bytecode out of the kit
layout: $(LAYOUT) $(MERGED)

$(LAYOUT): layout/pumps.py blocks/pumps.sp $(PYTHON)
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON) layout/pumps.py $@

# the extracted pumps with each device's fingers merged, which the benches simulate; Magic's extraction
# runs with the merged netlist unset, since it is made from that extraction
$(MERGED): $(LAYOUT) layout/merge.py
	$(SIGNOFF) extract -D merged= signoff/pumps.toml pumps
	$(PYTHON) layout/merge.py build/extracted/pumps.spice $@

# picture of the drawn pumps
layout-plot: $(LAYOUT)
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON) layout/plot.py $(LAYOUT) doc/pumps_layout.png

# every configuration, whole and side by side, each one's output printed when it ends
signoff: $(PYTHON) $(MERGED)
	@$(MAKE) --no-print-directory -k -j $(words $(RUNS)) --output-sync=target $(RUNS)
	$(PYTHON) tools/cpu.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

$(RUNS): run-%:
	$(SIGNOFF) run signoff/$*.toml

test: unit rtl signoff

# the logic's parameter sets from the last model bench runs at tt, slow and fast
params: $(PYTHON)
	$(PYTHON) tools/params.py build/signoff tests/cases

# the plots and the datasheet name the run that made their figures
NEED_RUN = test -n "$(RUN)" || { echo "RUN is not set, for example RUN='CI run of 1a2b3c4'"; exit 1; }

# README plots from the last tt runs of the vco, loop and model benches; RUN names that run
plots: $(PYTHON)
	$(NEED_RUN)
	$(PYTHON) tools/plots.py build/signoff doc "$(RUN)"

# longer sweeps outside CI, whose results doc/sweeps.md records
SWEEP_CORNERS ?= slow fast
SWEEP_SAMPLES ?= 100
SWEEP_CORES ?= 2
.PHONY: sweep-settle sweep-pump

# pull-in from both ends of vint's window, one corner at a time, each with its two settling runs side by side
sweep-settle: $(PYTHON)
	@status=0; \
	for corner in $(SWEEP_CORNERS); do \
		echo "sweep-settle: $$corner"; \
		$(SIGNOFF) sim -j 1 --out build/sweeps/settle_$$corner sweeps/nitka.toml settle --corner $$corner \
			|| status=1; \
	done; \
	exit $$status

# the pump bench's mismatch run at slow, where the static phase error is worst
sweep-pump: $(PYTHON)
	$(SIGNOFF) sim -j $(SWEEP_CORES) --out build/sweeps/pump signoff/nitka.toml pump --corner slow \
		--samples $(SWEEP_SAMPLES)

# the datasheet from the last whole run of every configuration; RUN names that run
datasheet: $(PYTHON)
	$(NEED_RUN)
	$(PYTHON) tools/datasheet.py build/signoff "$(RUN)" doc/datasheet.md

# oscillator phase noise by source with the tail filter as built and detuned, at tt
filter-noise: $(PYTHON)
	$(PYTHON) tools/filter_noise.py build/filter_noise doc/phase_noise_vco.png

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
# A bench that crashes or misses a row does not stop the others, and make fails at the end if any did.
crossings: $(PYTHON)
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $(CROSSINGS)"; \
		$(SIGNOFF) sim -j $(CROSSING_CORES) --out build/crossings/$$bench crossings/nitka.toml $$bench \
			--corner $(CROSSINGS) || status=1; \
	done; \
	echo "crossings: charge at $(CROSSINGS)"; \
	$(SIGNOFF) sim -j $(CROSSING_CORES) --out build/crossings/charge crossings/pumps.toml charge \
		--corner $(CROSSINGS) || status=1; \
	exit $$status

clean:
	rm -rf build
