# Transmit-leakage canceller
PYTHON ?= python3
CORNER ?= tt_27C_1v80
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all fixture check-fixture test unit signoff calibrate headroom sense clean

all: check-fixture

# The committed fixture must be the generator's output for the committed netlists.
check-fixture:
	$(PYTHON) -m canceller.fixture --out build/fixture.spice --workdir build/fixture
	cmp build/fixture.spice bench/fixture.spice

fixture:
	$(PYTHON) -m canceller.fixture

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$config"; signoff run $$config; done

calibrate:
	signoff sim signoff/canceller.toml calibrate --corner $(CORNER)

headroom:
	$(PYTHON) -m canceller.headroom

sense:
	$(PYTHON) -m canceller.sense

clean:
	rm -rf build
