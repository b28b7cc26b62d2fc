PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/krasp.toml
STAMP := build/.setup

.PHONY: setup test pytest loop loop-corners plots clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

# the README's test command: unit tests, then the whole sign-off
test: setup
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

pytest: setup
	$(PYTHON) -m pytest -q tests

# main job: the typical closed loop on transistors
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

plots: setup
	$(PYTHON) -m krasp.plots

clean:
	rm -rf build

# the whole transistor loop at ss and ff, over an hour a corner, so outside CI
loop-corners: setup
	KRASP_LOOP_CORNERS=tt,ss,ff $(SIGNOFF) sim $(CONFIG) loop --corner ss,ff
