PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml %.inc.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all run test deps sequencer unit logic headroom noise-table plots datasheet-table crossings layout picture mapping model-records pvt clean

all: sequencer

# gate-level view of the wake-up sequencer
sequencer: cells/sequencer.spice

build/sequencer/sequencer.json: rtl/sequencer.sv scripts/synth_sequencer.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl

cells/sequencer.spice: build/sequencer/sequencer.json scripts/spice_from_netlist.py
	$(PYTHON) scripts/spice_from_netlist.py build/sequencer/sequencer.json -o $@

# biquad2 drawn from the kit's device generators, into build/layout
layout: build/layout/biquad2.gds

build/layout/biquad2.gds: layout/biquad2.tcl layout/run.sh
	sh layout/run.sh

# picture of the layout for the documents
picture: doc/biquad2_layout.png

doc/biquad2_layout.png: build/layout/biquad2.gds layout/picture.py
	$${PYTHON_EXE:-$(PYTHON)} layout/picture.py build/layout/biquad2.gds $@

# main figures at one corner
run: deps sequencer layout
	signoff sim signoff/hueline.toml ac --corner $(CORNER)
	signoff sim signoff/hueline.toml function --corner $(CORNER)

# python packages of the measurements, the model and the tests
deps: build/.deps

build/.deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy control pytest matplotlib
	mkdir -p build && touch $@

unit: deps
	$(PYTHON) -m pytest -q tests

logic: sequencer
	bash scripts/logic_bench.sh

# saturation margins; a crossing moves the lock corners, for example
# make headroom HEADROOM_CORNERS=tt AT="--temp 125 --vdd 1.62 --passives high"
HEADROOM_CORNERS ?= tt ss_cold ff_hot
AT ?=
headroom:
	@set -e; for corner in $(HEADROOM_CORNERS); do $(PYTHON) scripts/headroom.py --corner $$corner $(AT); done

# noise contributions by block at tt and ff_hot, rewrites doc/noise.rst
# the schematic keeps each device's instance path, which the grouping by block needs
NOISE_RUN = signoff sim signoff/hueline.toml noise_table --schematic --corner tt,ff_hot --out build/noise_table
noise-table: deps
	$(NOISE_RUN)
	$(PYTHON) scripts/noise_table.py render tt=build/noise_table/spec/noise_table/tt/noise_devices.txt \
	  ff_hot=build/noise_table/spec/noise_table/ff_hot/noise_devices.txt \
	  --source "schematic of every block, $(NOISE_RUN)" -o doc/noise.rst

# response, noise density and wake-up of the datasheet, from one run at the lock's corners
PLOTS_RUN = signoff sim -j 2 signoff/hueline.toml ac noise wakeup --corner tt,ss_cold,ff_hot --samples 0 --out build/plots
plots: deps sequencer layout
	$(PLOTS_RUN)
	$(PYTHON) scripts/plots.py build/plots -o doc

# electrical table of the datasheet from the folder of a sign-off run, for example
# make datasheet-table RUN=build/signoff/hueline LABEL="signoff run signoff/hueline.toml, clean clone"
RUN ?= build/signoff/hueline
LABEL ?= signoff run signoff/hueline.toml
datasheet-table: deps
	$(PYTHON) scripts/datasheet_table.py $(RUN) --run "$(LABEL)" -o doc/electrical.rst

# each block's shortest bench at the crossings of process, supply, temperature and passives that the
# lock's corners leave out; recorded in doc/design_notes.rst, never part of sign-off
CROSSINGS = ss_cold,tt_hot_low,ff_hot_low,slow_passives_hot,ss_passives_hot,ff_slow_passives_hot,fast_passives_cold,sf,fs
JOBS ?= 4
crossings: sequencer layout
	signoff sim -j $(JOBS) crossings/hueline_crossings.toml ac hd3 stability testmode modes pdown \
	  biquad1_block biquad2_block --corner $(CROSSINGS) --samples 0 --out build/crossings

# the model bench at the three corners; its parameters feed the production test's mapping, which
# `make mapping` fits again and freezes in model/mapping.toml, and the records too long for sign-off
MODEL_RUN = signoff sim -j 3 signoff/hueline.toml model --corner tt,ss_cold,ff_hot --out build/model
MODEL_PARAMETERS = $(foreach corner,tt ss_cold ff_hot,build/model/spec/model/$(corner)/parameters.json)
mapping: deps sequencer layout
	$(MODEL_RUN)
	$(PYTHON) model/derive_mapping.py $(MODEL_PARAMETERS) --run "$(MODEL_RUN)"

model-records: deps sequencer layout
	$(MODEL_RUN)
	$(PYTHON) model/records.py $(MODEL_PARAMETERS) --run "$(MODEL_RUN)" -o doc/model_records.rst

# the short benches over every process, supply, temperature and passives corner of the specification,
# outside sign-off; rewrites doc/pvt.rst and the grid's block of signoff/pending
PVT_POINTS = $(shell $(PYTHON) pvt/grid.py --names)
PVT_SIM = signoff sim -j $(JOBS) pvt/grid.toml ac hd3 noise stability rc --samples 0 --out build/pvt --corner
pvt: JOBS = 8
# signoff sim exits 1 when a row misses at a point, so make goes on and the table script judges every run
pvt: deps sequencer layout
	-$(PVT_SIM) $(PVT_POINTS)
	$(PYTHON) scripts/pvt_table.py build/pvt --run '$(PVT_SIM) $$(python3 pvt/grid.py --names)' \
	  --pending signoff/pending -o doc/pvt.rst

# everything from source, then sign-off of every configuration
test: sequencer layout unit
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	cat signoff/pending

clean:
	rm -rf build
