# ----------------------------------------------------------------------------
# Makefile    Bobrec logic model, tests and benches
# ----------------------------------------------------------------------------
NGSPICE  ?= ngspice
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen
PYTHON   ?= python3

RTL      := rtl/sar.sv rtl/sar_cosim.sv
COSIM    := build/cosim
COSIM_SO := $(COSIM)/sar_cosim.so

.PHONY: all cosim logic check sim test clean

all: cosim check

# ----------------------------------------------------------------------------
# Verilator model for d_cosim
# ----------------------------------------------------------------------------
cosim: $(COSIM_SO)

# vlnggen names its library after the first argument ending in .v and calls
# it plain ".so" otherwise, so the result is renamed here. A stale inputs.h
# in the working directory stops vlnggen, so the folder is built afresh.
$(COSIM_SO): $(RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && $(NGSPICE) -- $(VLNGGEN) --top-module sar_cosim \
	    $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $(COSIM)/.so || { cat $(COSIM)/vlnggen.log; exit 1; }
	mv $(COSIM)/.so $@

# ----------------------------------------------------------------------------
# Logic benches and tests
# ----------------------------------------------------------------------------
logic:
	$(PYTHON) scripts/logic_bench.py
	$(PYTHON) scripts/logic_model.py
	$(PYTHON) scripts/logic_reset.py

check:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------
.PHONY: flow

# the SAR through ORFS into build/flow, NUM_CORES from the environment
flow:
	$(PYTHON) scripts/flow.py

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the whole circuit at the typical corner
sim: cosim layout extracted
	signoff sim signoff/bobrec.toml convert --corner typical --samples 0

# every configuration, whole; the pending list is printed either way
test: cosim layout extracted check
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := build/layout
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

# Magic writes its p+ poly resistors without EXTBlock (111/0), so the layer
# is added over each resistor body (PolyRes, 128/0) grown by 0.18 um.
define EXTBLOCK
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
body = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        region = db.Region(cell.begin_shapes_rec(body)).sized(180)
        cell.shapes(block).insert(region.merged())
layout.write(sys.argv[1])
endef
export EXTBLOCK

.PHONY: layout

layout: $(LAYOUT)/ota_core.gds

# Magic loads a stale .mag of the same name in place of drawing afresh, so
# the folder is emptied first.
$(LAYOUT)/ota_core.gds: layout/ota_core.tcl
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/ota_core.tcl < /dev/null > magic.log 2>&1 \
	    || { cat magic.log; exit 1; }
	test -f $@ || { cat $(LAYOUT)/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) -c "$$EXTBLOCK" $@

# The whole circuit simulates the extracted core with its fingers joined,
# which signoff/bobrec.toml names as the core's extracted netlist.
EXTRACTED := build/extracted/ota_core.merged.spice

.PHONY: extracted

extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT)/ota_core.gds scripts/merge_fingers.py
	signoff extract signoff/ota_core.toml ota_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/ota_core.spice $@

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Crossings and long mismatch runs, outside CI
# ----------------------------------------------------------------------------
CROSSING_CONFIG  := crossings/bobrec.toml
CROSSING_CORNERS := cold fast_hot slow_bcs fast_wcs
CROSSING_BENCHES := convert settle cmreset cmstep clockgen switches comparator \
                    loop cmloop capdac noise ota_ac
CROSSING_DIR     := build/crossings
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS), \
                      $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_DIR)/$(corner)/$(bench).status))

MISMATCH_CONFIG  := signoff/bobrec.toml
MISMATCH_ALL     := fast cold
MISMATCH_CORNERS := $(MISMATCH_ALL)
MISMATCH_SAMPLES := 16
MISMATCH_DIR     := build/mismatch
MISMATCH_JOBS    ?= 3
MISMATCH_COMMAND  = signoff sim $(MISMATCH_CONFIG) convert --corner $(1) \
                      --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_DIR)/$(1)/convert

PARALLEL         := 3
TIME             := /usr/bin/time -f "%e %U %S"

.PHONY: crossings crossings-table mismatch mismatch-table

# every bench at every crossing, three at a time, then doc/crossings.md
crossings: cosim layout extracted
	rm -rf $(CROSSING_DIR)
	mkdir -p $(CROSSING_DIR)
	touch $(CROSSING_DIR)/started
	$(MAKE) -j$(PARALLEL) crossings-table

crossings-table: $(CROSSING_RUNS)
	$(PYTHON) scripts/collect_figures.py crossings --config $(CROSSING_CONFIG) \
	    --runs $(CROSSING_DIR) --corners $(CROSSING_CORNERS) \
	    --benches $(CROSSING_BENCHES) --command "make crossings" \
	    --output doc/crossings.md

# One bench at one corner into DIR/CORNER/BENCH. A run that misses a row
# exits non-zero, so the status is kept for the collector and the recipe
# itself always succeeds.
define CORNER_RUN
$(2)/%.status:
	mkdir -p $$(@D)
	$$(TIME) -o $(2)/$$*.time \
	    signoff sim $(1) $$(notdir $$*) --corner $$(notdir $$(@D)) \
	    --samples 0 -j 1 --out $(2)/$$* \
	    > $(2)/$$*.log 2>&1; echo $$$$? > $$@
endef

$(eval $(call CORNER_RUN,$(CROSSING_CONFIG),$(CROSSING_DIR)))

# ----------------------------------------------------------------------------
# Benches recorded outside CI
# ----------------------------------------------------------------------------
RECORD_CONFIG  := records/bobrec.toml
RECORD_CORNERS := typical slow cold fast
RECORD_BENCHES := memory calrange clockstop supply icmrange
RECORD_DIR     := build/records
RECORD_RUNS    := $(foreach corner,$(RECORD_CORNERS), \
                    $(foreach bench,$(RECORD_BENCHES),$(RECORD_DIR)/$(corner)/$(bench).status))

.PHONY: records records-table

# every recorded bench at the four corners, three at a time, then
# doc/records.md
records: cosim layout extracted
	rm -rf $(RECORD_DIR)
	mkdir -p $(RECORD_DIR)
	touch $(RECORD_DIR)/started
	$(MAKE) -j$(PARALLEL) records-table

records-table: $(RECORD_RUNS)
	$(PYTHON) scripts/collect_figures.py records --config $(RECORD_CONFIG) \
	    --runs $(RECORD_DIR) --corners $(RECORD_CORNERS) \
	    --benches $(RECORD_BENCHES) --budgets records/budgets.toml \
	    --command "make records" --output doc/records.md

$(eval $(call CORNER_RUN,$(RECORD_CONFIG),$(RECORD_DIR)))

# convert with mismatch samples at each corner, one corner after the other
mismatch: cosim layout extracted
	rm -rf $(MISMATCH_DIR)
	mkdir -p $(MISMATCH_DIR)
	touch $(MISMATCH_DIR)/started
	for corner in $(MISMATCH_CORNERS); do \
	    mkdir -p $(MISMATCH_DIR)/$$corner; \
	    $(TIME) -o $(MISMATCH_DIR)/$$corner/convert.time \
	        $(call MISMATCH_COMMAND,$$corner) \
	        > $(MISMATCH_DIR)/$$corner/convert.log 2>&1; \
	    echo $$? > $(MISMATCH_DIR)/$$corner/convert.status; \
	done
	$(MAKE) mismatch-table

mismatch-table:
	$(PYTHON) scripts/collect_figures.py mismatch --bench convert \
	    --runs $(MISMATCH_DIR) --corners $(MISMATCH_CORNERS) \
	    --samples $(MISMATCH_SAMPLES) \
	    --command "make mismatch$(if $(filter-out $(MISMATCH_CORNERS),$(MISMATCH_ALL)), MISMATCH_CORNERS='$(MISMATCH_CORNERS)')" \
	    $(foreach corner,$(MISMATCH_CORNERS),--run-command "$(call MISMATCH_COMMAND,$(corner))") \
	    --left-out $(filter-out $(MISMATCH_CORNERS),$(MISMATCH_ALL)) \
	    --output doc/mismatch.md

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
PLOT_CONFIG := signoff/bobrec.toml
PLOT_DIR    := build/plots

.PHONY: plots

# Old runs are removed first to avoid plotting a stale record.
plots: cosim layout extracted
	rm -rf $(PLOT_DIR)
	signoff sim $(PLOT_CONFIG) settle --corner slow --samples 0 --out $(PLOT_DIR)/settle
	signoff sim $(PLOT_CONFIG) noise --corner typical --samples 0 --out $(PLOT_DIR)/noise
	$(PYTHON) scripts/plot_settling.py $(PLOT_DIR)/settle doc/settling_slow.png
	$(PYTHON) scripts/plot_noise.py $(PLOT_DIR)/noise doc/noise_density.png

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
MODEL_CONFIG  := signoff/bobrec.toml
MODEL_CORNERS := typical slow cold fast
MODEL_DIR     := build/model
MODEL_SAMPLES := 16
MODEL_RUNS    := $(MODEL_DIR)/typical.status $(MODEL_DIR)/comparator.status \
                 $(foreach corner,$(filter-out typical,$(MODEL_CORNERS)),$(MODEL_DIR)/$(corner).status)

.PHONY: model-records model-records-doc

# the model bench at every corner and the comparator's mismatch run, two at
# a time, then doc/model.md and doc/model_ramp.png
model-records: cosim layout extracted
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	$(MAKE) -j2 model-records-doc

model-records-doc: $(MODEL_RUNS)
	$(PYTHON) scripts/model_records.py --runs $(MODEL_DIR) \
	    --corners $(MODEL_CORNERS) --command "make model-records" \
	    --output doc/model.md --figure doc/model_ramp.png

# A failed run is kept as its status for the records, so the recipe itself
# always succeeds.
$(MODEL_DIR)/comparator.status:
	mkdir -p $(@D)
	$(TIME) -o $(MODEL_DIR)/comparator.time \
	    signoff sim $(MODEL_CONFIG) comparator --corner typical \
	    --samples $(MODEL_SAMPLES) -j 1 --out $(MODEL_DIR)/comparator \
	    > $(MODEL_DIR)/comparator.log 2>&1; echo $$? > $@

$(MODEL_DIR)/%.status:
	mkdir -p $(@D)
	$(TIME) -o $(MODEL_DIR)/$*.time \
	    signoff sim $(MODEL_CONFIG) model --corner $* --samples 0 -j 1 \
	    --out $(MODEL_DIR)/$* > $(MODEL_DIR)/$*.log 2>&1; echo $$? > $@
