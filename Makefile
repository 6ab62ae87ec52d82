# Transmit-leakage canceller
PYTHON ?= python3
CORNER ?= tt_27C_1v80
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

EXTRACTED := build/extracted/vm_core.spice

.PHONY: all extract fixture check-fixture test unit signoff calibrate headroom sense clean

all: check-fixture

# The tank is tuned with the drawn core attached, so the fixture is sized on its extraction.
extract: layout
	signoff extract signoff/vm_core.toml vm_core
	test -s $(EXTRACTED)

# The committed fixtures must be the generator's output for the committed netlists and layout.
FIXTURES := fixture.spice fixture_weak.spice fixture_delay.spice

check-fixture: extract
	rm -rf build/fixture
	$(PYTHON) -m canceller.fixture --core $(EXTRACTED) --out build/fixture --workdir build/fixture/runs
	@status=0; for name in $(FIXTURES); do cmp build/fixture/$$name bench/$$name || status=1; done; exit $$status

fixture: extract
	$(PYTHON) -m canceller.fixture --core $(EXTRACTED)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$config"; signoff run $$config; done

# signoff sim keeps the calibration's progress in its run log and prints only the figures at
# the end, so we follow that log while it runs. Its own summary is held back until the log
# has been followed to the end, so that it comes last. The exit status is signoff's.
# It runs one corner, so its AC sessions and transients take every core (CALIBRATE_JOBS at
# once); the bench's own default, for CI's four corners at once, is two.
CALIBRATE_OUT ?= build/calibrate
CALIBRATE_LOG = $(CALIBRATE_OUT)/spec/calibrate/$(CORNER)/command.log
CALIBRATE_JOBS ?= $(shell nproc 2>/dev/null || echo 2)

calibrate: layout
	@rm -f $(CALIBRATE_LOG); summary=$$(mktemp); \
	CALIBRATE_JOBS=$(CALIBRATE_JOBS) signoff sim signoff/canceller.toml calibrate --corner $(CORNER) --out $(CALIBRATE_OUT) >$$summary & sim=$$!; \
	tail -F -n +1 --pid=$$sim $(CALIBRATE_LOG) 2>/dev/null & \
	wait $$sim; status=$$?; wait; cat $$summary; rm -f $$summary; exit $$status

headroom:
	$(PYTHON) -m canceller.headroom

# Capacitance from each output to each lower-pair drain in the extracted core
.PHONY: coupling
coupling: extract
	$(PYTHON) -m canceller.coupling --core $(EXTRACTED)

sense:
	$(PYTHON) -m canceller.sense

clean:
	rm -rf build

# Mismatch sweep, recorded outside CI
MISMATCH := build/mismatch
MISMATCH_JOBS ?= 2
SWEEP = signoff sim signoff/canceller.toml

.PHONY: mismatch
mismatch: layout
	@status=0; \
	$(SWEEP) dnl --corner ss_n40C_1v62 --samples 30 -j $(MISMATCH_JOBS) --out $(MISMATCH)/dnl_ss_n40C_1v62 || status=1; \
	$(SWEEP) dnl --corner ss_85C_1v62 --samples 30 -j $(MISMATCH_JOBS) --out $(MISMATCH)/dnl_ss_85C_1v62 || status=1; \
	$(SWEEP) linearity --corner ss_n40C_1v62 --samples 10 -j $(MISMATCH_JOBS) --out $(MISMATCH)/linearity_ss_n40C_1v62 || status=1; \
	$(SWEEP) linearity --corner ss_n40C_1v62_low --samples 10 -j $(MISMATCH_JOBS) --out $(MISMATCH)/linearity_ss_n40C_1v62_low || status=1; \
	$(SWEEP) calibrate --corner ss_n40C_1v62 --samples 3 -j $(MISMATCH_JOBS) --out $(MISMATCH)/calibrate_ss_n40C_1v62 || status=1; \
	$(PYTHON) -m canceller.mismatch $(MISMATCH)/dnl_ss_n40C_1v62:dnl:30 $(MISMATCH)/dnl_ss_85C_1v62:dnl:30 \
	  $(MISMATCH)/linearity_ss_n40C_1v62:linearity:10 $(MISMATCH)/linearity_ss_n40C_1v62_low:linearity:10 \
	  $(MISMATCH)/calibrate_ss_n40C_1v62:calibrate:3 || status=1; \
	exit $$status

# Core layout, drawn by Magic from the kit's device generators
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: layout layout-picture
layout:
	mkdir -p build/layout
	rm -f build/layout/vm_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vm_core.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	test -s build/layout/vm_core.gds || { tail -20 build/layout.log; exit 1; }

# doc/vm_core_layout.png is generated from the layout by layout/plot.py
layout-picture: layout
	$(KLAYOUT_PYTHON) layout/plot.py

# Recorded sweeps on the model and the extracted core, outside CI
SWEEPS := build/sweeps
SWEEP_JOBS ?= 2

.PHONY: tap-sweep ism gain-sweep plots
tap-sweep: extract
	$(PYTHON) -m canceller.sweeps tap --out $(SWEEPS) --jobs $(SWEEP_JOBS)

ism: extract
	$(PYTHON) -m canceller.sweeps ism --out $(SWEEPS) --jobs $(SWEEP_JOBS)

gain-sweep: extract
	$(PYTHON) -m canceller.sweeps gain --out $(SWEEPS) --jobs $(SWEEP_JOBS)

# Channel tables on the delayed leakage path at the five corners, one corner after another
# with CHANNELS_JOBS simulations at once
CHANNELS_JOBS ?= 2

.PHONY: channels
channels: extract
	$(PYTHON) -m canceller.channels --out build/channels --jobs $(CHANNELS_JOBS)

# doc/*.png are generated from the recorded sweeps by canceller/plots.py
plots: layout-picture
	$(PYTHON) -m canceller.plots --sweeps $(SWEEPS) --coverage build/coverage --characterise $(CHARACTERISE) --out doc

# Cancellation over the leakage plane at the four corners, extracted core
.PHONY: coverage
coverage: extract
	$(PYTHON) -m canceller.coverage --core $(EXTRACTED) --out build/coverage --workdir build/coverage/runs

# The datasheet's generated tables, from a signoff run of canceller.toml and make characterise
DATASHEET_RUN ?= build/signoff/canceller
DATASHEET_RUN_NAME ?= signoff run in $(DATASHEET_RUN)

.PHONY: datasheet
datasheet:
	$(PYTHON) -m canceller.datasheet --run $(DATASHEET_RUN) --run-name "$(DATASHEET_RUN_NAME)" --characterise build/characterise

# Datasheet figures at the five corners, extracted core, recorded outside CI
CHARACTERISE := build/characterise
CHARACTERISE_CORNERS := tt_27C_1v80 ss_n40C_1v62 ss_85C_1v62 ff_85C_1v98 ss_n40C_1v62_low

.PHONY: characterise
characterise: extract
	@status=0; \
	for corner in $(CHARACTERISE_CORNERS); do \
	  signoff sim signoff/canceller.toml supply --corner $$corner --out $(CHARACTERISE)/supply_$$corner || status=1; \
	done; \
	$(PYTHON) -m canceller.characterise --core $(EXTRACTED) --out $(CHARACTERISE) $(CHARACTERISE_CORNERS) || status=1; \
	exit $$status

# Output capacitance with en high and low and the tank's move, extracted core, outside CI
.PHONY: output-capacitance
output-capacitance: extract
	@mkdir -p $(CHARACTERISE); status=0; \
	for corner in $(CHARACTERISE_CORNERS); do \
	  $(PYTHON) -m canceller.outcap --corner $$corner --core $(EXTRACTED) --workdir $(CHARACTERISE)/outcap_$$corner \
	    > $(CHARACTERISE)/outcap_$$corner.txt || status=1; \
	  echo "$$corner"; cat $(CHARACTERISE)/outcap_$$corner.txt; \
	done; exit $$status

# Output admittance against frequency, on and off, every corner, for the datasheet plot
.PHONY: admittance
admittance: extract
	$(PYTHON) -m canceller.admittance --core $(EXTRACTED) --out $(CHARACTERISE)/admittance.csv \
	  --workdir $(CHARACTERISE)/admittance $(CHARACTERISE_CORNERS)

# Short benches at crossings of the supply, temperature, process and passive ranges, outside CI
.PHONY: crossed
crossed: extract
	$(PYTHON) -m canceller.crossed --out build/crossed --core $(EXTRACTED)
