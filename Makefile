# murrep build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists test signoff check macro clean

all: netlists

# generated netlists and benches, typed out from their scripts
netlists:
	$(PYTHON) scripts/gen_row_decoder.py
	$(PYTHON) scripts/gen_tops.py cells
	$(PYTHON) scripts/gen_benches.py benches
	$(PYTHON) scripts/gen_cases.py benches

# the committed netlists are compared with fresh ones before anything regenerates them
test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: netlists
	@echo "== open items, signoff/pending"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: test signoff

# the main job: the macro bench at the typical corner
macro: netlists
	$(SIGNOFF) sim signoff/murrep.toml macro --corner tt

clean:
	rm -rf build
