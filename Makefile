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

.PHONY: all run netlist build check test clean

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

build: netlist rtl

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

clean:
	rm -rf $(BUILD)
