PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/krasp.toml
STAMP := build/.setup

.PHONY: setup test pytest signoff loop plots clean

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
