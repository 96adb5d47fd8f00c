# NITKA

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := $(patsubst signoff/%.toml,run-%,$(CONFIGS))
LAYOUT := build/layout/pumps.gds
MERGED := build/layout/pumps.merged.spice
BENCHES := vco drift div out bias loop model pump logic reset

export PYTHONPATH := $(CURDIR)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all $(BENCHES) unit rtl layout layout-plot signoff $(RUNS) test params plots filter-noise clean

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

# README plots from the last tt runs of the vco, loop and model benches
plots: $(PYTHON)
	$(PYTHON) tools/plots.py build/signoff doc

# oscillator phase noise by source with the tail filter as built and detuned, at tt
filter-noise: $(PYTHON)
	$(PYTHON) tools/filter_noise.py build/filter_noise doc/phase_noise_vco.png

clean:
	rm -rf build
