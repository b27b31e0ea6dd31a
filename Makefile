# poplna build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise stab tran p1db

.PHONY: check test signoff sim sizing p1db-tank-codes clean

# Python tests, then every sign-off configuration
check: test signoff

test:
	$(PYTHON) -m pytest -v tests

# Run each configuration whole, check its corner coverage and print what is still open
# A one-off tank code must never reach a sign-off run, so P1DB_TANK_CODE is cleared.
signoff:
	@set -e; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  env -u P1DB_TANK_CODE $(SIGNOFF) run $$config; \
	  $(PYTHON) -m lna.corners signoff/$$name.limits.toml build/signoff/$$name/spec/values.csv signoff/pending $$name; \
	done
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# The amplifier at tt: S11, gain, NF, mu, P1dB, power and the trimmed codes
sim:
	$(SIGNOFF) sim signoff/lna.toml $(BENCHES) --corner tt --samples 0

sizing:
	$(PYTHON) -m lna.sizing

# One-off P1dB at each tank code, at tt, ff_cold, and ff_cold at 85 C and 1.62 V
p1db-tank-codes:
	@for code in 0 1 2 3; do \
	  P1DB_TANK_CODE=$$code $(SIGNOFF) sim signoff/lna.toml p1db --corner tt --out build/p1db_tank/tt_$$code | head -n 1; \
	  P1DB_TANK_CODE=$$code $(SIGNOFF) sim signoff/lna.toml p1db --corner ff_cold --out build/p1db_tank/ff_cold_$$code | head -n 1; \
	  P1DB_TANK_CODE=$$code $(SIGNOFF) sim signoff/lna.toml p1db --corner ff_cold --at temp=85 --at vdd=1.62 --out build/p1db_tank/ff_hot_$$code | head -n 1; \
	done

clean:
	rm -rf build
