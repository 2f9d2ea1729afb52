PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SETUP := build/.setup

.PHONY: setup layout extract lane check test signoff figures clean sweep-post

setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# drawn blocks into build/gds
KLAYOUT ?= klayout
LAYOUT_SCRIPTS := $(filter-out layout/kit.py,$(wildcard layout/*.py))
# the kit's PCell library writes code files into TMPDIR, so each tree keeps its own
layout:
	@mkdir -p build/tmp
	@for script in $(LAYOUT_SCRIPTS); do \
	  echo "layout: $$script"; \
	  TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $$script || exit 1; \
	done

# extracted netlists of the drawn blocks, fingers merged, into build/merged
DRAWN := mux_core clock_coupling cml_latch clock_buffer tail_dac driver pad replica_servo gate_trim bias duty_detector
extract: $(SETUP) layout
	$(SIGNOFF) extract layout/extract.toml $(DRAWN)
	$(PYTHON) -m lowstack.fingers build/extracted build/merged $(DRAWN)

# transistor lane at tt, 14 dB channel, on the codes that the RTL trains on the link model
# A missed row that is not the lane's own (the model's agreement, say) is printed by signoff sim
# but does not fail this target; a simulation error or a bit error does.
# signoff keeps a command bench's output in its log until the run ends, so the bench's progress
# lines are followed from that log while it runs.
# With CHANNEL=FILE.s4p PORTS=in+,in-,out+,out- (or a differential FILE.s2p) the lane runs on that
# channel instead, as the bench lane_channel. The file is checked and fitted before anything else.
# The fit reaches the bench as LANE_CHANNEL in the environment, which signoff hands on to a command
# bench, because signoff also writes an --at value into the corner header as a .param, which a path breaks.
CHANNEL ?=
PORTS ?=
ifeq ($(strip $(CHANNEL)),)
LANE_BENCH := lane14
LANE_ENV :=
LANE_ERRORS := lane_14db_typical_errors
LANE_BITS := lane_14db_typical_bits
else
LANE_BENCH := lane_channel
LANE_ENV := LANE_CHANNEL=build/lane/channel/channel.json
endif
LANE_RUN := build/signoff/lane.sim.$(LANE_BENCH)
LANE_VALUES := $(LANE_RUN)/spec/values.csv
LANE_LOG := $(LANE_RUN)/spec/$(LANE_BENCH)/tt/command.log
.PHONY: lane-channel
lane-channel: $(SETUP)
ifneq ($(strip $(CHANNEL)),)
	rm -rf build/lane/channel
	$(PYTHON) -m lowstack.model.touchstone fit $(CHANNEL) $(if $(strip $(PORTS)),--ports $(PORTS)) --out build/lane/channel
endif

lane: $(SETUP) lane-channel extract
	rm -rf $(LANE_RUN)
	@echo "lane: $(LANE_BENCH) at tt, about 10 CPU minutes: block simulations, training in Icarus, then the transistor lane"
	@$(LANE_ENV) $(SIGNOFF) sim signoff/lane.toml $(LANE_BENCH) --corner tt & sim=$$!; \
	  tail -n +1 -F --pid=$$sim $(LANE_LOG) 2>/dev/null | grep --line-buffered -v ' = '; \
	  wait $$sim || true
ifeq ($(strip $(CHANNEL)),)
	@awk -F, '$$2 == "tt" && $$1 == "$(LANE_ERRORS)" { errors = $$3 } \
	  $$2 == "tt" && $$1 == "$(LANE_BITS)" { bits = $$3 } \
	  END { if (errors == "" || bits == "") { print "lane: no error count or bit count in $(LANE_VALUES)"; exit 1 } \
	        printf "lane: %d errors in %d bits\n", errors, bits; \
	        if (errors + 0 != 0 || bits + 0 < 127) exit 1 }' $(LANE_VALUES)
else
	@awk '$$2 == "=" && $$1 ~ /^(errors|bits|eye_width_ui|eye_height_mv)$$/ { value[$$1] = $$3 } \
	  END { if (!("errors" in value) || !("bits" in value)) { print "lane: no error count or bit count in $(LANE_LOG)"; exit 1 } \
	        printf "lane: %d errors in %d bits on $(CHANNEL)\n", value["errors"], value["bits"]; \
	        printf "lane: far-end eye %s UI, %s mV\n", value["eye_width_ui"], value["eye_height_mv"]; \
	        if (value["errors"] + 0 != 0 || value["bits"] + 0 < 127) exit 1 }' $(LANE_LOG)
endif
	mkdir -p build/lane
	cp $(LANE_RUN)/spec/$(LANE_BENCH)/tt/eye.png build/lane/eye_$(LANE_BENCH)_tt.png
	@echo "far-end eye: build/lane/eye_$(LANE_BENCH)_tt.png"

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) extract
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: $(SETUP) extract
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

figures: $(SETUP) extract
	$(PYTHON) -m lowstack.figures channel
	$(PYTHON) -m lowstack.figures layout
	$(SIGNOFF) sim signoff/lane.toml return_loss --corner tt
	$(PYTHON) -m lowstack.figures return_loss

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

# lane logic through the stock OpenROAD flow and timed at both corners, work in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# lane14 at tt and ss_hot with D[7:0] behind kit delay gates, bracketing the routed logic's
# earliest and latest D arrival; results in build/arrival
ARRIVAL_CELLS ?= 0 4
comma := ,
empty :=
space := $(empty) $(empty)
.PHONY: data-arrival
data-arrival: $(SETUP) extract
	-$(SIGNOFF) sim signoff/lane.toml lane14 --corner tt,ss_hot --at delay_cells=$(subst $(space),$(comma),$(strip $(ARRIVAL_CELLS))) -j 4 --out build/arrival
	@awk -F, '$$1 == "lane_14db_errors" { runs++; if ($$3 + 0 != 0) bad++ } \
	  $$1 == "lane_14db_bits" && $$3 + 0 < 127 { bad++ } \
	  END { if (runs != 2 * $(words $(ARRIVAL_CELLS))) { print "data-arrival: " runs + 0 " lane runs gave an error count"; exit 1 } \
	        if (bad) { print "data-arrival: a run had errors or too few bits"; exit 1 } \
	        print "data-arrival: " runs " runs without error" }' build/arrival/spec/values.csv
	@grep -h "d_arrival" build/arrival/spec/lane14/*/command.log
