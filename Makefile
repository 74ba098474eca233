# Mudlin

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= modulator

LAYOUT_PYTHON ?= python3

.PHONY: all modulator bench layout crossings test check clean

all: modulator

# Whole modulator at typical
modulator:
	signoff sim signoff/mudlin.toml modulator --corner tt

# One bench at one corner
bench:
	signoff sim signoff/mudlin.toml $(BENCH) --corner $(CORNER)

# Drawn cells into build/layout
layout:
	$(LAYOUT_PYTHON) layout/mudlin_layout.py build/layout

# Block benches at the crossings, table in doc/crossings.rst
crossings: layout
	python3 benches/crossings.py

test:
	python3 -m pytest -v tests

# Tests, then sign-off of every configuration
check: layout test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
