# murrep build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists test signoff check macro sweeps clean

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

# sweeps too long for CI, their printed figures kept in doc/sweeps/, failures too
sweeps: netlists
	mkdir -p doc/sweeps
	-$(SIGNOFF) sim signoff/murrep.toml sleep_race --corner tt -j 4 --out build/sweeps/sleep_race \
		--at sleep_offset=-1,-0.2,0,0.05,0.07,0.1,0.2,0.3,1,3 > doc/sweeps/sleep_race_tt.txt 2>&1
	-$(SIGNOFF) sim signoff/murrep.toml sleep_short --corner tt -j 4 --out build/sweeps/sleep_short \
		--at sleep_width=0.45,0.55,0.65,1.0,2.5,3.0,3.5 > doc/sweeps/sleep_short_tt.txt 2>&1

clean:
	rm -rf build
