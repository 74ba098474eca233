# Mudlin

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= modulator

LAYOUT_PYTHON ?= python3

.PHONY: all modulator bench layout pictures crossings trim-montecarlo overload rerun-stopped test check clean

all: modulator

# Whole modulator at typical
modulator:
	signoff sim signoff/mudlin.toml modulator --corner tt

# One bench at one corner
bench:
	signoff sim signoff/mudlin.toml $(BENCH) --corner $(CORNER)

# Drawn cells into build/layout
layout:
	$(LAYOUT_PYTHON) layout/build.py build/layout

# Layout pictures for the documentation
pictures: layout
	$(LAYOUT_PYTHON) doc/plot_layout.py build/layout/integrator1.gds doc/layout_core.png --width 700 --height 1000
	$(LAYOUT_PYTHON) doc/plot_layout.py build/layout/comparator.gds doc/layout_comparator.png --width 900 --height 600
	$(LAYOUT_PYTHON) doc/plot_layout.py build/layout/opamp1.gds doc/layout_opamp1.png --width 500 --height 1100
	$(LAYOUT_PYTHON) doc/plot_layout.py build/layout/network1.gds build/layout/trim_bank1.gds doc/layout_core_passives.png

# Block benches at the crossings, table in doc/crossings.rst
crossings: layout
	python3 benches/crossings.py

# Trim procedure over 30 seeds of model captures at each corner
trim-montecarlo: layout
	signoff sim benches/trim_montecarlo.toml trim_montecarlo --corner tt,slow,fast -j 3 --out build/trim_montecarlo

# Model spectrum and SNDR against level after trim, at the model bench's worst tone and duty of the
# corner with the lowest SNDR (fast in the clean-clone CI of d1f3de5)
SPECTRA_CORNER ?= fast
SPECTRA_OUT ?= build/spectra
.PHONY: spectra plots
spectra: layout
	signoff sim benches/spectra.toml spectra --corner $(SPECTRA_CORNER) -j 1 --out $(SPECTRA_OUT)

# Datasheet plots from the spectra run and a sign-off run
SIGNOFF_OUT ?= build/signoff/mudlin
plots:
	python3 doc/plot_datasheet.py all --spectra $(SPECTRA_OUT)/spec/spectra/$(SPECTRA_CORNER) --signoff $(SIGNOFF_OUT) --out doc

# Stable input range and recovery from a 1.2 FS step after trim, from the model at each corner,
# page in doc/overload.rst
overload: layout
	signoff sim benches/overload.toml overload --corner tt,slow,fast -j 1 --out build/overload
	python3 -m mudlin.overload build/overload/spec/overload doc/overload.rst doc/overload.png

# Stopped modulator decks of the last sign-off run, rerun with another step setting
rerun-stopped:
	python3 benches/rerun_stopped.py --jobs 4

test:
	OPENBLAS_NUM_THREADS=1 python3 -m pytest -v tests

# Sign-off of every configuration, with the tests running beside it
# The tests take one core for about three minutes, so they run while the sign-off's benches
# wait on each other, and their log is printed at the end.
check: layout
	@mkdir -p build
	@OPENBLAS_NUM_THREADS=1 python3 -m pytest -v tests > build/pytest.log 2>&1 & tests=$$!; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		if ! signoff run $$config; then wait $$tests; cat build/pytest.log; exit 1; fi; \
	done; \
	status=0; wait $$tests || status=$$?; \
	echo "python3 -m pytest -v tests"; cat build/pytest.log; \
	if [ $$status -ne 0 ]; then echo "check: the tests failed" >&2; exit 1; fi

clean:
	rm -rf build

# Results table in doc/results.rst and README.md from a sign-off run
SIGNOFF_FOLDER ?= build/signoff
RUN ?= a local run
.PHONY: results
results:
	python3 doc/write_results.py $(SIGNOFF_FOLDER) --run "$(RUN)"
