# Mudlin

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= modulator

.PHONY: all modulator bench test check clean

all: modulator

# Whole modulator at typical
modulator:
	signoff sim signoff/mudlin.toml modulator --corner tt

# One bench at one corner
bench:
	signoff sim signoff/mudlin.toml $(BENCH) --corner $(CORNER)

test:
	python3 -m pytest -v tests

# Tests, then sign-off of every configuration
check: test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
