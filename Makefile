# murrep build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
GENERATED := cells/row_decoder.sp cells/murrep.sp cells/murrep_critical.sp \
	benches/macro.sp benches/pilot.sp benches/access.sp benches/wake.sp benches/sleep.sp benches/powerup.sp

.PHONY: all netlists test signoff check macro clean

all: netlists

# generated netlists and benches, typed out from their scripts
netlists:
	$(PYTHON) scripts/gen_row_decoder.py
	$(PYTHON) scripts/gen_tops.py cells
	$(PYTHON) scripts/gen_benches.py benches

test: netlists
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: netlists
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: test signoff

# the main job: the macro bench at the typical corner
macro: netlists
	$(SIGNOFF) sim signoff/murrep.toml macro --corner tt

clean:
	rm -rf build
