PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/krasp.toml
STAMP := build/.setup
# runs of the same deck on the same cells are simulated once and shared by the
# benches, corners and faults of a sign-off (krasp/runcache.py)
export KRASP_RUN_CACHE ?= $(CURDIR)/build/runs

.PHONY: setup test pytest loop loop-whole blocks crossings plots cpu-table results clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

# the README's test command: unit tests, the open items, then the whole sign-off,
# the crossings' short benches first
test: setup
	$(PYTHON) -m pytest -q tests
	@echo "Open items, signoff/pending (rows without a colon are the project's own):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/crossings.toml
	$(SIGNOFF) run $(CONFIG)

pytest: setup
	$(PYTHON) -m pytest -q tests

# main job: the typical closed loop on transistors
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# the whole transistor loop in one run at tt (over 30 minutes, so outside CI)
loop-whole: setup
	$(SIGNOFF) sim $(CONFIG) loop_whole --corner tt --out build/loop_whole

# block benches whose runs the model bench repeats in lean form
BLOCKS := bias sampler gm_pump charge_pump pfd divider

blocks: setup
	$(SIGNOFF) sim $(CONFIG) $(BLOCKS) --corner tt,ss,ff --out build/signoff/blocks

# each block's shortest bench and the model at the crossings of the specification's
# ranges (sweeps/crossings.toml), outside CI; doc/crossings.md records the results
CROSSINGS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
CROSSING_BENCHES := bias ring sampler gm_pump charge_pump pfd divider loop_behavioural model

crossings: setup
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--out build/crossings

# the datasheet's plots, from the run folders that make test leaves or from RUNS
RUNS ?= build/signoff/krasp/spec

plots: setup
	$(PYTHON) -m krasp.plots $(RUNS) doc

# the README's results tables from the same run
results: setup
	$(PYTHON) -m krasp.results $(RUNS)

# the README's CPU table from the run folders that make test leaves
cpu-table: setup
	$(PYTHON) -m krasp.cputable build/signoff/krasp

clean:
	rm -rf build
