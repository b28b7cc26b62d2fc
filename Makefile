PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/krasp.toml
STAMP := build/.setup

.PHONY: setup test pytest loop loop-corners blocks plots clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

# block benches that no row reads yet, so that signoff run leaves them out
BLOCKS := bias sampler gm_pump charge_pump pfd divider loop_behavioural

# the README's test command: unit tests, the whole sign-off, and the block
# benches at every corner beside it
test: setup
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) $(BLOCKS) --corner tt,ss,ff --out build/signoff/blocks \
	    > build/blocks.log 2>&1 & blocks=$$!; \
	$(SIGNOFF) run $(CONFIG); verdict=$$?; \
	wait $$blocks; block_status=$$?; \
	echo "== block benches (signoff sim, exit $$block_status)"; cat build/blocks.log; \
	test $$verdict -eq 0 && test $$block_status -eq 0

pytest: setup
	$(PYTHON) -m pytest -q tests

# main job: the typical closed loop on transistors
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

blocks: setup
	$(SIGNOFF) sim $(CONFIG) $(BLOCKS) --corner tt,ss,ff --out build/signoff/blocks

# from the run folders that make test leaves
plots: setup
	$(PYTHON) -m krasp.plots build/signoff/krasp/spec/ring/tt build/signoff/krasp/spec/loop/tt doc

clean:
	rm -rf build

# the whole transistor loop at ss and ff, over an hour a corner, so outside CI
loop-corners: setup
	KRASP_LOOP_CORNERS=tt,ss,ff $(SIGNOFF) sim $(CONFIG) loop --corner ss,ff
