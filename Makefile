# NITKA

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := vco drift div out bias loop

export PYTHONPATH := $(CURDIR)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all loop $(filter-out loop,$(BENCHES)) unit signoff test plots clean

all: test

# python environment for the benches and plots
$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# closed loop on transistors at one corner
loop: $(PYTHON)
	$(SIGNOFF) sim signoff/nitka.toml loop --corner $(CORNER)

# one block bench at one corner
$(filter-out loop,$(BENCHES)): $(PYTHON)
	$(SIGNOFF) sim signoff/nitka.toml $@ --corner $(CORNER)

# measurement code against known answers
unit: $(PYTHON)
	$(PYTHON) -m unittest discover -s tests -t . -v

# every configuration, whole
signoff: $(PYTHON)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	$(PYTHON) tools/cpu.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

test: unit signoff

# README plots from the last tt runs of the vco and loop benches
plots: $(PYTHON)
	$(PYTHON) tools/plots.py build/signoff doc

clean:
	rm -rf build
