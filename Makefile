PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build test signoff check lane lane-tolerance lane-behavioural blocks offset logic logic-slips training plant-cases plots channel crossed start-sweep match-sigma pull clean

all: build

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

build: setup
	$(PY) -c 'from benches import logic_cosim; logic_cosim.build("build/cosim")'

test: build
	$(PY) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=$$?; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	for config in $(CONFIGS); do \
	  $(PY) -m benches.cpu_report build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	exit $$status

check: test signoff

# typical transistor lane, one run
lane: build
	signoff sim signoff/lane.toml lane --corner typical

# clock edges of the lane's count deck at both truncation tolerances, typical corner
lane-tolerance: build
	SIGNOFF_CORNER=typical SIGNOFF_DIR=build/dev/lane_tolerance $(PY) -m benches.lane tolerance

lane-behavioural: build
	LANE_BEHAVIOURAL=1 $(PY) -m benches.lane

blocks: build
	signoff sim signoff/lane.toml blocks --corner typical

offset: build
	signoff sim signoff/lane.toml offset --corner typical --samples 8

logic: build
	signoff sim signoff/lane.toml logic --corner typical

# the logic bench on a copy of the tree for each slip in tests/slips, one after another
logic-slips: build
	$(PY) -m benches.logic_slips

# each device group's share of the ring mismatch, typical corner, no mismatch draws
match-sigma: build
	SIGNOFF_CORNER=typical SIGNOFF_DIR=build/dev/match_sigma $(PY) -m benches.match_sigma

# slave phase wander from the running master, both rings on one package supply, typical corner.
# the drawn pair is extracted first where its configuration exists, else the schematic is run
pull: build
	if [ -f signoff/rings.toml ]; then signoff extract signoff/rings.toml ring_pair || exit 1; fi
	SIGNOFF_CORNER=typical SIGNOFF_DIR=build/dev/pull $(PY) -m benches.pull

# the logic trained on the model of the typical corner, as the lane bench trains it
training: build
	SIGNOFF_CORNER=typical SIGNOFF_DIR=build/dev/training $(PY) -m benches.training

# the logic bench's plant parameters, from ring and sampler block runs at each corner
PLANT_CORNERS := typical slow fast

plant-cases: build
	for corner in $(PLANT_CORNERS); do \
	  SIGNOFF_CORNER=$$corner $(PY) -m benches.plant_cases $$corner tests/cases/plant_$$corner.json || exit 1; \
	done

channel: setup
	$(PY) -m model.channel --write benches/channel.spice

# blocks at the crossed conditions, outside the sign-off (make -j4 crossed)
CROSSED := slow_cold fast_hot_low slow_passives_low fast_passives_high sf_hot_low fs_cold_high

crossed: $(addprefix build/crossed/,$(addsuffix .log,$(CROSSED)))
	@for c in $(CROSSED); do echo "== $$c"; grep -E "^[a-z_0-9]+ = " build/crossed/$$c.log; done

build/crossed/%.log: | build
	mkdir -p build/crossed
	SIGNOFF_CORNER=$* SIGNOFF_DIR=build/crossed/$* $(PY) -m benches.blocks > $@.tmp 2>&1 \
	  || { cat $@.tmp; echo "blocks failed at $*"; exit 1; }
	mv $@.tmp $@

# lane at the slow corner with the data start and the fine preset moved off the bench's own, one run each
START_SWEEP := start_early start_late fine_low fine_high
start_early_shift := LANE_START_SHIFT_UI=-0.25
start_late_shift := LANE_START_SHIFT_UI=0.25
fine_low_shift := LANE_FINE_SHIFT=-3
fine_high_shift := LANE_FINE_SHIFT=3
SWEEP_FIGURES := start_offset_ui|fine_shift|slave_fine_code|slave_error_ppm|errors|bits|lag_bits|phase_start_ui|phase_end_ui|phase_frozen_end_ui|phase_pulled_ui|fine_travel_min|fine_travel_max|fine_travel_end|cpu_s_total

start-sweep: $(addprefix build/start_sweep/,$(addsuffix .log,$(START_SWEEP)))
	@for c in $(START_SWEEP); do echo "== $$c"; grep -E "^($(SWEEP_FIGURES)) = " build/start_sweep/$$c.log; done

build/start_sweep/%.log: | build
	mkdir -p build/start_sweep
	$($*_shift) SIGNOFF_CORNER=slow SIGNOFF_DIR=build/start_sweep/$* $(PY) -m benches.lane > $@.tmp 2>&1 \
	  || { cat $@.tmp; echo "lane failed at $*"; exit 1; }
	mv $@.tmp $@

# lane runs as signoff sim signoff/lane.toml lane --corner typical,slow,fast leaves them, one folder a corner
LANE_RUNS ?= $(addprefix build/signoff/lane.sim.lane/spec/lane/,typical slow fast)
BLOCKS_RUN ?= build/signoff/lane.sim.blocks/spec/blocks/typical

plots: setup
	$(PY) -m model.plots channel doc/img/channel_loss.png
	for run in $(LANE_RUNS); do \
	  corner=$$(basename $$run); \
	  $(PY) -m model.plots eye doc/img/eye_$$corner.png --run $$run || exit 1; \
	  $(PY) -m model.plots fine doc/img/fine_$$corner.png --run $$run || exit 1; \
	done
	$(PY) -m model.plots bathtub doc/img/bathtub_$(notdir $(BLOCKS_RUN)).png --run $(BLOCKS_RUN)

clean:
	rm -rf build spec
