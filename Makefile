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
	$(PYTHON) scripts/logic_reset.py

check:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the whole circuit at the typical corner
sim: cosim
	signoff sim signoff/bobrec.toml convert --corner typical --samples 0

# every configuration, whole; the pending list is printed either way
test: cosim check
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

clean:
	rm -rf build
