PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run test pytest signoff pending plots clean

# main job: the whole circuit from enable at tt
run:
	signoff sim signoff/lobar.toml startup --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

# document plots from the last whole run
plots:
	$(PYTHON) -m lobar.plots build/signoff/lobar doc

clean:
	rm -rf build
