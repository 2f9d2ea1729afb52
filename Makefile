PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SETUP := build/.setup

.PHONY: setup lane check test signoff figures clean sweep-post

setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# transistor lane at tt, 14 dB channel
lane: $(SETUP)
	$(SIGNOFF) sim signoff/lane.toml lane14 --corner tt
	mkdir -p build/lane
	cp build/signoff/lane.sim.lane14/spec/lane14/tt/eye.png build/lane/eye_lane14_tt.png
	@echo "far-end eye: build/lane/eye_lane14_tt.png"

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: $(SETUP)
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

figures: $(SETUP)
	$(PYTHON) -m lowstack.figures channel

clean:
	rm -rf build

# short post-code sweep of the transistor lane at tt, results in build/sweep
POST_CODES ?= 4 6 8 10 12
sweep-post: $(SETUP)
	$(PYTHON) -m lowstack.sweep lane14 post $(POST_CODES) --workers 4

# each block's shortest bench at the crossed corners, results in build/crossed
CROSSED_WORKERS ?= 4
.PHONY: crossed
crossed: $(SETUP)
	$(PYTHON) -m lowstack.crossed --workers $(CROSSED_WORKERS)

# RTL training trace on the nominal link model, drawn into doc/figures
.PHONY: figure-training
figure-training: $(SETUP)
	$(PYTHON) -m lowstack.training figure
