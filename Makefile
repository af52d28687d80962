# HAZEL build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps arrays gds extract demo test signoff check mc sweeps clean

all: arrays

# Python packages and the tools the benches call
deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || $(PYTHON_EXE) -m pip install --no-cache-dir -q klayout
	@for tool in ngspice signoff magic netgen; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

arrays:
	$(PYTHON) tools/capgen.py --out spice

demo: deps arrays extract
	signoff sim signoff/hazel.toml chain --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# the drawn blocks' GDS, from their layout scripts
gds: deps
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/gain.py
	$(PYTHON_EXE) layout/trim.py

# Magic's netlists of the drawn blocks, with their parallel fingers merged for the chain benches
extract: gds
	signoff extract signoff/core.toml hazel_core
	signoff extract signoff/gain.toml hazel_gain
	signoff extract signoff/trim.toml hazel_trimcap
	@for cell in hazel_core hazel_gain hazel_trimcap; do \
	  $(PYTHON) tools/merge_parallel.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

# The configurations run side by side. The chain's fills every core, and the
# drawn blocks' own runs are short, so CI waits for the chain alone.
signoff: deps arrays extract
	$(MAKE) --no-print-directory -j $(words $(CONFIGS)) -O $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%:
	@echo "== signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Longer runs outside CI, recorded in doc/sweeps/ with their verdict, failures too
mc: deps arrays extract
	$(PYTHON) tools/sweeps.py stamp-mc
	-signoff run tools/mc.toml
	$(PYTHON) tools/sweeps.py mc

sweeps: deps arrays extract
	$(PYTHON) tools/sweeps.py stamp-sweeps
	-signoff run tools/sweeps.toml
	$(PYTHON) tools/sweeps.py datasheet

clean:
	rm -rf build
