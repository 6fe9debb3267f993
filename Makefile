# murrep build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists layout render test signoff check macro model bist flow sweeps crossings low_supply plots clean

all: netlists layout

# generated netlists and benches, typed out from their scripts
netlists:
	$(PYTHON) scripts/gen_row_decoder.py
	$(PYTHON) scripts/gen_tops.py cells
	$(PYTHON) scripts/gen_benches.py benches
	$(PYTHON) scripts/gen_cases.py benches
	$(PYTHON) scripts/gen_write_pulse.py benches

# the drawn column, build/gds/column.gds
layout:
	$(KLAYOUT_PYTHON) layout/column.py

# the pictures of the drawn column in doc/
render: layout
	$(KLAYOUT_PYTHON) layout/render.py

# the committed netlists are compared with fresh ones before anything regenerates them
test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: netlists layout
	@echo "== open items, signoff/pending"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: test signoff

# the main job: the macro bench at the typical corner
macro: netlists layout
	$(SIGNOFF) sim signoff/murrep.toml macro --corner tt

# the model bench at the typical corner: block runs, fit, prediction against supply, transistor read
model: netlists layout
	$(SIGNOFF) sim signoff/murrep.toml model --corner tt

# the self-test benches in Icarus and the RTL lint
bist:
	sh tb/run_bist.sh
	sh tb/run_bist.sh reset
	verilator --lint-only -Wall --top-module murrep_bist rtl/bist_march.sv rtl/bist_mux.sv rtl/murrep_bist.sv

# the self-test through the kit's OpenROAD flow, into build/flow
flow:
	sh flow/run.sh

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_high,ff_hot_low,sf_hot,fs_cold,ss_cold_passive_best,ff_hot_passive_worst
CROSSING_RUNS := "blocks:snm write drv sense decoder:" "read:read:--samples 0" "sleep_short:sleep_short:"
crossings: netlists layout
	mkdir -p doc/crossings
	@for run in $(CROSSING_RUNS); do \
		name=$${run%%:*}; rest=$${run#*:}; benches=$${rest%%:*}; extra=$${rest#*:}; \
		command="$(SIGNOFF) sim crossings/murrep_crossings.toml $$benches --corner $(CROSSINGS) -j 4 $$extra --out build/crossings/$$name"; \
		echo "== $$name: $$command"; \
		{ echo "# $$command"; $$command 2>&1; echo "# exit $$?"; } > doc/crossings/$$name.txt; \
		tail -n 3 doc/crossings/$$name.txt; done

# sweeps too long for CI, their printed figures kept in doc/sweeps/, failures too
# Each record starts with the command that wrote it, and a failed run still leaves its record.
SWEEP = $(SIGNOFF) sim signoff/murrep.toml
RECORD = sh -c 'record=$$1; shift; echo "$$*" > "$$record"; "$$@" >> "$$record" 2>&1' record
# signoff's line for a run stops after 30 figures, so benches that print many also get their last ones from each log.
# A run that ngspice aborted is void even where its log printed figures before the stop.
FIGURES = sh -c 'runs=$$1; shift; echo "figures from each run.log in $$runs/spec"; \
	for run in $$runs/spec/*/*/; do line="$$(basename $$run):"; \
	grep -q "simulation(s) aborted" $$run/run.log && line="$$(basename $$run) (aborted, void):"; for name in "$$@"; do \
	value=$$(sed -n "s/^$$name = //p" $$run/run.log | head -n 1); line="$$line $$name=$${value:-missing}"; done; \
	echo "$$line"; done' figures

.PHONY: ready_sweep vvdd_sweep sleep_sweep race_sweep short_sweep sleep_state
sweeps: ready_sweep vvdd_sweep sleep_sweep race_sweep short_sweep cycle_periods cycle_sweep clock_width_sweep window_sweep

# clock_offset counts from READY at tt, so the corners where READY comes later or sooner get a wider sweep
ready_sweep: netlists layout
	-$(RECORD) doc/sweeps/ready_race_tt.txt $(SWEEP) ready_race --corner tt -j 4 --out build/sweeps/ready_race \
		--at clock_offset=-1,-0.5,-0.2,0,0.1,0.2,0.3,0.5,1
	-$(RECORD) doc/sweeps/ready_race_ss_cold_ff_hot.txt $(SWEEP) ready_race --corner ss_cold,ff_hot -j 4 \
		--out build/sweeps/ready_race_corners --at clock_offset=-1,-0.5,-0.2,0,0.3,0.6,0.9,1.2,1.5,2

vvdd_sweep: netlists layout
	-$(RECORD) doc/sweeps/vvdd_force_ff_hot.txt $(SWEEP) vvdd_force --corner ff_hot -j 4 --out build/sweeps/vvdd_force \
		--at vvdd_force=0,0.2,0.4,0.6,0.8,1.0,1.2,1.32

sleep_sweep: netlists layout
	-$(RECORD) doc/sweeps/wake_sleep_offset_tt.txt $(SWEEP) wake --corner tt -j 4 --out build/sweeps/wake \
		--at sleep_offset=-1,-0.2,0,0.1,0.3,1,3
	$(FIGURES) build/sweeps/wake t_wake_ns t_ready_ns bit_errors clock_high_errors winner t_grant_ns t_vvdd_low_ns \
		>> doc/sweeps/wake_sleep_offset_tt.txt

race_sweep: netlists layout
	-$(RECORD) doc/sweeps/sleep_race_tt.txt $(SWEEP) sleep_race --corner tt -j 4 --out build/sweeps/sleep_race \
		--at sleep_offset=-1,-0.2,0,0.05,0.07,0.1,0.2,0.3,1,3

short_sweep: netlists layout
	-$(RECORD) doc/sweeps/sleep_short_tt.txt $(SWEEP) sleep_short --corner tt -j 4 --out build/sweeps/sleep_short \
		--at sleep_width=0.45,0.55,0.65,1.0,2.5,3.0,3.5
	$(FIGURES) build/sweeps/sleep_short bit_errors read_sleep_errors vvdd_min_mv t_grant_ns release_after_grant_ns \
		q_lead_ns >> doc/sweeps/sleep_short_tt.txt

# the long run that the wake and sleep benches take their start state from
sleep_state: netlists
	mkdir -p doc/sweeps
	-$(SIGNOFF) sim signoff/murrep.toml sleep_state --corner tt,ff_hot -j 3 --out build/sweeps/sleep_state \
		> doc/sweeps/sleep_state.txt 2>&1

# back-to-back accesses: the period down to the first failure at each corner on nominal devices, then
# mismatch around that failure at the slow corners, the CLK high time and the input change times
# Both rows of the cycle bench take the swept period, so signoff exits non-zero where either fails.
.PHONY: cycle_sweep cycle_periods clock_width_sweep window_sweep
CYCLE_PERIOD := 5
CYCLE_PERIODS := 5 4.5 4.2 4 3.8 3.6 3.4 3.2 3 2.6 2.2
# the last passing periods of the nominal sweep at sf_cold and ss_cold (3.6 and 4.5), and the stated cycle
CYCLE_SAMPLE_PERIODS := 3.6,4.5,5
CYCLE_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
CYCLE_SAMPLE_CORNERS := ss_cold sf_cold
CLOCK_HIGHS := 0.3,0.5,1,1.5,2.5,3.5,4,4.5,4.7
CLOCK_CORNERS := ss_cold,ff_hot
INPUT_GROUPS := input_change ce_change we_change address_change data_change
INPUT_CHANGES := 0.2,0.5,0.8,1.1,4,4.5,4.8
WINDOW_CORNERS := ss_cold,ff_hot
SWEEP_CORES := 6

# every period at one corner in one call, so the runs share the cores; the first failure is read
# from the record, and the mismatch runs take the periods around it (CYCLE_SAMPLE_PERIODS)
cycle_periods: netlists layout
	mkdir -p doc/sweeps
	-@for corner in $(CYCLE_CORNERS); do \
		$(RECORD) doc/sweeps/cycle_periods_$$corner.txt $(SWEEP) cycle --corner $$corner -j $(SWEEP_CORES) \
			--at period=$(shell echo $(CYCLE_PERIODS) | tr ' ' ',') --out build/sweeps/cycle/$$corner; \
		$(FIGURES) build/sweeps/cycle/$$corner bit_errors partial_accesses ignored_edges act_delay_ns \
			>> doc/sweeps/cycle_periods_$$corner.txt; \
		grep "^row" doc/sweeps/cycle_periods_$$corner.txt; done

cycle_sweep: netlists layout
	-@for corner in $(CYCLE_SAMPLE_CORNERS); do \
		$(RECORD) doc/sweeps/cycle_samples_$$corner.txt $(SWEEP) cycle --corner $$corner --samples 10 -j $(SWEEP_CORES) \
			--at period=$(CYCLE_SAMPLE_PERIODS) --out build/sweeps/cycle_samples/$$corner; \
		$(FIGURES) build/sweeps/cycle_samples/$$corner bit_errors partial_accesses ignored_edges act_delay_ns \
			>> doc/sweeps/cycle_samples_$$corner.txt; \
		grep "^row" doc/sweeps/cycle_samples_$$corner.txt; done

clock_width_sweep: netlists layout
	-$(RECORD) doc/sweeps/cycle_clock_high.txt $(SWEEP) cycle --corner $(CLOCK_CORNERS) -j $(SWEEP_CORES) --out build/sweeps/cycle_clock_high \
		--at period=$(CYCLE_PERIOD) --at clock_high=$(CLOCK_HIGHS)
	tail -n 3 doc/sweeps/cycle_clock_high.txt

# Each group takes the next edge's value its change time after an edge: a hold of that time and a
# setup of the period less that time.
window_sweep: netlists layout
	-@for group in $(INPUT_GROUPS); do \
		$(RECORD) doc/sweeps/cycle_$$group.txt $(SWEEP) cycle --corner $(WINDOW_CORNERS) -j $(SWEEP_CORES) --out build/sweeps/cycle_$$group \
			--at period=$(CYCLE_PERIOD) --at $$group=$(INPUT_CHANGES); \
		tail -n 3 doc/sweeps/cycle_$$group.txt; done

# the datasheet's records, outside CI: decks typed out by scripts/gen_datasheet_decks.py
DATASHEET = $(SIGNOFF) sim datasheet/murrep_datasheet.toml
datasheet_decks: netlists
	$(PYTHON) scripts/gen_datasheet_decks.py build/datasheet

# reads at low supply, 100 mismatch samples at ss_cold, against the model at the same supplies
LOW_SUPPLIES := 0.5,0.55
low_supply: datasheet_decks layout
	mkdir -p doc/low_supply
	-$(RECORD) doc/low_supply/read_ss_cold.txt $(DATASHEET) read_slow --corner ss_cold --at vdd=$(LOW_SUPPLIES) \
		--samples 100 -j 6 --out build/low_supply/read
	$(FIGURES) build/low_supply/read split_mv split_detector_mv sense_errors bit_errors >> doc/low_supply/read_ss_cold.txt
	-$(RECORD) doc/low_supply/model_ss_cold.txt env MODEL_SUPPLIES="0.45 0.5 0.55 0.6" \
		$(SIGNOFF) sim signoff/murrep.toml model --corner ss_cold --out build/low_supply/model
	$(PYTHON) scripts/low_supply.py build/low_supply/read build/low_supply/model/spec/model/ss_cold/model_results.json \
		> doc/low_supply/summary.txt

# the datasheet's curves from the last `make signoff` (RUN), the plot decks and the low-supply summary
RUN ?= build/signoff/murrep
plots: datasheet_decks
	$(DATASHEET) snm_plot wake_plot --corner tt --samples 0 -j 2 --out build/datasheet/plots
	$(PYTHON) scripts/plots.py $(RUN) build/datasheet/plots doc/low_supply/summary.txt doc/plots

clean:
	rm -rf build
