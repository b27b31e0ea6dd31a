# poplna build and checks

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise stab tran startup power_down stress p1db trim
LAYOUTS := lna_core lna_cex_bank lna_tank_bank lna_bias lna_macro
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: check test signoff sim venv layout sizing crossings datasheet received pdk clean

# Python tests, then every sign-off configuration on the drawn blocks
check: pdk test signoff

# Stop before any tool runs when PDK_ROOT does not hold the kit, because Magic and signoff
# would fail deep inside without naming it
pdk:
	@if [ -z "$(PDK_ROOT)" ]; then \
	  echo "make: PDK_ROOT is not set; set it to the folder that holds sky130A" >&2; exit 1; \
	elif [ ! -d "$(PDK_ROOT)/sky130A" ]; then \
	  echo "make: PDK_ROOT is $(PDK_ROOT), which holds no sky130A" >&2; exit 1; \
	fi

# Make the Python environment from requirements.txt when it is missing or older
$(VENV)/ready: requirements.txt
	@echo "make: creating $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(VENV)/ready

# The probe test extracts the drawn macro, so the layout comes first
test: $(VENV)/ready layout
	$(PYTHON) -m pytest -v tests

# Draw each block from its Magic script into build/layout
# Always rebuilt, because a planted layout fault patches a script in a copy of the tree.
layout: pdk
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
signoff: pdk $(VENV)/ready layout
	@set -e; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	  $(PYTHON) -m lna.corners $$config build/signoff/$$name/spec/values.csv signoff/pending $$name; \
	done
	@echo "== signoff/pending: open items"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# The amplifier at tt: S11, gain, NF, mu, stress, P1dB, power and the trimmed codes
sim: pdk $(VENV)/ready layout
	$(SIGNOFF) sim signoff/lna.toml $(BENCHES) --corner tt --samples 0

sizing: $(VENV)/ready
	$(PYTHON) -m lna.sizing

# Sign-off benches at the crossings of the specification's ranges, written to doc/crossings.rst
crossings: pdk $(VENV)/ready layout
	SIGNOFF="$(SIGNOFF)" $(PYTHON) -m lna.crossings

# Datasheet plots from the last sign-off run of the amplifier and its model
datasheet: pdk $(VENV)/ready layout
	$(PYTHON) -m lna.datasheet build/signoff/lna doc
	$(PYTHON) -m lna.layout_png $(LAYOUTS)

# Received level and worst in-band S11 at every C_ex code, written to doc/received_level.rst
received: pdk $(VENV)/ready layout
	SIGNOFF="$(SIGNOFF)" $(PYTHON) -m lna.received

clean:
	rm -rf build
