SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORES := $(shell nproc)
CI_CORNER := nominal

.PHONY: run test bench step-study venv test-venv clean

venv: $(BIN)/trips

$(BIN)/trips: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

test-venv: venv
	$(BIN)/pip install --quiet -e ".[test]"

# the main job: merged netlist against the fingers, characterise, sign off, then publish the library
run: venv
	$(BIN)/python -m trips.checks.merged --cores $(CORES)
	$(BIN)/trips characterise --corner $(CI_CORNER) --cores $(CORES)
	signoff run signoff/trips.toml -j $(CORES)
	$(BIN)/python -m trips.checks.pending --config signoff/trips.toml --misses build/trips/*/misses.txt
	mkdir -p liberty
	cp build/liberty/trips_$(CI_CORNER).lib liberty/

# the tests, the CI sample and its sign-off, with the wall and CPU time of each stage; the CPU time
# holds every process the stage waited for, ngspice included
test: test-venv
	@echo "cores: $(CORES)"
	@TIMEFORMAT="stage pytest: %0R s wall, %0U s user and %0S s system CPU"; \
	  time $(BIN)/python -m pytest -q -n $(CORES) --dist worksteal --durations=15
	@TIMEFORMAT="stage characterise: %0R s wall, %0U s user and %0S s system CPU"; \
	  time $(BIN)/trips characterise --corner $(CI_CORNER) --cores $(CORES)
	@TIMEFORMAT="stage characterise again, warm cache: %1R s wall, %1U s user and %1S s system CPU"; \
	  time $(BIN)/trips characterise --corner $(CI_CORNER) --cores $(CORES) --require-cache
	@echo "signoff before the step change: 398 s on 8 cores (CI run of commit c739c21), 1107 s on 2 cores (commit 644de20)"
	@TIMEFORMAT="stage signoff: %0R s wall, %0U s user and %0S s system CPU"; \
	  time signoff run signoff/trips.toml -j $(CORES); status=$$?; \
	  $(BIN)/python -m trips.checks.pending --config signoff/trips.toml --misses build/trips/*/misses.txt \
	  || status=1; exit $$status

# candidate option sets of every arc family against the reference at the three corners; its
# figures and choice are in doc/method.rst (Time step), and it is not part of make test
step-study: venv
	$(BIN)/python -m trips.step_study --cores $(CORES)

# transients per core-second, core use and launch cost of the nominal corner, cache off
bench: venv
	$(BIN)/python -m trips.bench --cores $(CORES)

clean:
	rm -rf build
