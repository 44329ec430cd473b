PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD       := build
NETLIST_DIR := $(BUILD)/netlist
HOME_DIR    := $(CURDIR)/$(BUILD)/home
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(LEAVES)))

export PDK_ROOT
export PDK := ihp-sg13g2

include rtl/build.mk
include model/build.mk
include layout/build.mk
include benches/probe/input.mk
include benches/probe/testmode.mk
include benches/probe/qwindow.mk
include benches/probe/fourth.mk

.PHONY: all run netlist build check test crossings flow datasheet clean

all: run

# MAIN JOB
# The whole filter at typical: codes from the sweep, then f0, Q, gain, NF and the
# whole-circuit tone gain.
# Both benches run even when the first misses a row; the exit status still reports it.
run: build
	status=0; \
	signoff sim signoff/narrow_gyre.toml centre --corner tt || status=1; \
	signoff sim signoff/narrow_gyre.toml whole --corner tt || status=1; \
	if [ $$status -ne 0 ]; then echo "run: a row above is missed or a run failed (open items: signoff/pending)"; fi; \
	exit $$status

build: netlist rtl model layout

# LEAF NETLISTS
# xschem wants a writable $HOME/.xschem, and a memory undo buffer when several start at once.
netlist: $(NETLISTS)

$(NETLIST_DIR)/%.spice: xschem/%.sch
	mkdir -p $(NETLIST_DIR) $(HOME_DIR)/.xschem
	HOME=$(HOME_DIR) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(NETLIST_DIR)) --netlist_filename $*.spice $<
	grep -q '^\.subckt $* ' $@

# TESTS
check:
	tclsh tests/all.tcl

test: build
	bash scripts/test.sh $(CONFIGS)

# CROSSINGS
# The block benches at the crossings that the locked corners leave out, outside CI; the
# table is recorded in doc/crossings.md.
CROSSINGS_JOBS ?= 4
crossings: build
	signoff run benches/crossings/crossings.toml -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings

# LOGIC FLOW
# Stock OpenROAD flow of test_counter in build/flow, timed at the slow and fast corners.
flow:
	tclsh flow/flow.tcl

# DATASHEET
# Tables and plots come from the last `make test` (its signoff run of the whole configuration).
# make test also writes one into build/datasheet, to show that the generator reads the run.
DATASHEET_RUN ?= $(BUILD)/signoff/narrow_gyre
DATASHEET_DIR ?= doc

datasheet:
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	mkdir -p $(DATASHEET_DIR)
	tclsh scripts/datasheet.tcl $(DATASHEET_RUN) signoff/narrow_gyre.limits.toml \
	    doc/datasheet.md.in $(DATASHEET_DIR)/datasheet.md $(DATASHEET_DIR)

clean:
	rm -rf $(BUILD)
