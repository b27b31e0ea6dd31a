# poplna build and checks

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise stab tran stress p1db trim
LAYOUTS := lna_core lna_cex_bank lna_bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Put the environment's python3 first, because the bench scripts call python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check test signoff sim layout sizing crossings datasheet clean

# Python tests, then every sign-off configuration on the drawn blocks
check: test signoff

# Make the Python environment from requirements.txt when it is missing or older
$(VENV)/ready: requirements.txt
	@echo "make: creating $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -v tests

# Draw each block from its Magic script into build/layout
# Always rebuilt, because a planted layout fault patches a script in a copy of the tree.
layout:
	@mkdir -p build/layout
	@set -e; for cell in $(LAYOUTS); do \
	  echo "== layout $$cell"; \
	  rm -f build/layout/$$cell.gds; \
	  if ! magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1 \
	     || [ ! -s build/layout/$$cell.gds ]; then \
	    tail -n 30 build/layout/$$cell.log; echo "layout: $$cell failed" >&2; exit 1; \
	  fi; \
	  grep -E '^layout:' build/layout/$$cell.log || true; \
	done

# Run each configuration whole, check its corner coverage and print what is still open
signoff: $(VENV)/ready layout
	@set -e; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	  $(PYTHON) -m lna.corners $$config build/signoff/$$name/spec/values.csv signoff/pending $$name; \
	done
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# The amplifier at tt: S11, gain, NF, mu, stress, P1dB, power and the trimmed codes
sim: $(VENV)/ready layout
	$(SIGNOFF) sim signoff/lna.toml $(BENCHES) --corner tt --samples 0

sizing: $(VENV)/ready
	$(PYTHON) -m lna.sizing

# Sign-off benches at the crossings of the specification's ranges, written to doc/crossings.rst
crossings: $(VENV)/ready layout
	SIGNOFF="$(SIGNOFF)" $(PYTHON) -m lna.crossings

# Datasheet plots from the last sign-off run of the amplifier and its model
datasheet: $(VENV)/ready layout
	$(PYTHON) -m lna.datasheet build/signoff/lna doc
	$(PYTHON) -m lna.layout_png $(LAYOUTS)

clean:
	rm -rf build
