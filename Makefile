# python from a virtual environment under build/, made from the system python3;
# signoff's command benches and post scripts run "python3", so the
# environment's bin folder goes first on PATH for every target
SHELL := /bin/bash
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run test pytest layout signoff pending plots datasheet clean venv crossings sweep-mismatch

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# main job: the whole circuit from enable at tt
run: venv
	signoff sim signoff/lobar.toml startup --corner tt --samples 0

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# core and tune GDS in build/gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lobar_layout.py

# the drawn cells' configurations take under a minute each, so they run beside
# the whole circuit's; each log is printed when all have ended
signoff: venv layout
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

# crossings and the sweep's mismatch run, outside CI; each run's output,
# failures too, is kept under runs/ and committed. two runs at a time, because
# eight sweeps of four points each on 8 cores ran past the 30-minute time-out
CROSSING_BENCHES ?= startup midtune sweep
CROSSING_JOBS ?= 2
crossings: venv layout
	mkdir -p runs/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at every crossing"; \
	  signoff sim runs/crossings.toml $$bench -j $(CROSSING_JOBS) --samples 0 2>&1 | sed 's|$(CURDIR)/||g' > runs/crossings/$$bench.txt; \
	  status=$${PIPESTATUS[0]}; [ $$status = 0 ] || echo "exit $$status from signoff sim" >> runs/crossings/$$bench.txt; \
	  grep -v "^band [0-7] vtune" runs/crossings/$$bench.txt | tail -n 12; \
	done

sweep-mismatch: venv layout
	mkdir -p runs
	signoff sim signoff/lobar.toml sweep -j 2 --corner tt --samples 10 2>&1 | sed 's|$(CURDIR)/||g' > runs/sweep_mismatch.txt; \
	  status=$${PIPESTATUS[0]}; [ $$status = 0 ] || echo "exit $$status from signoff sim" >> runs/sweep_mismatch.txt
	tail -n 5 runs/sweep_mismatch.txt

# document plots and the datasheet's tables from the last whole run, which RUN names
plots: venv
	$(PYTHON) -m lobar.plots build/signoff/lobar doc

datasheet: plots
	@test -n "$(RUN)" || { echo "datasheet: name the run, make datasheet RUN=\"...\"" >&2; exit 1; }
	$(PYTHON) -m lobar.datasheet build/signoff/lobar doc/datasheet_figures.rst "$(RUN)"

clean:
	rm -rf build
