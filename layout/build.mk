LAYOUT_DIR   := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
GDS_DIR      := build/gds
PYTHON_EXE   ?= /opt/eda/bin/python3
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := resonator qcell
GDS          := $(addprefix $(GDS_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

# Restore the includer's default goal, which the first rule here would take.
LAYOUT_GOAL  := $(.DEFAULT_GOAL)

.PHONY: layout layout-png
layout: $(GDS)

# Magic runs in a folder of its own, because a .mag left from an earlier run would be
# loaded in place of the script's fresh cell.
$(GDS_DIR)/%.gds: $(LAYOUT_DIR)/%.tcl $(LAYOUT_DIR)/draw.tcl $(LAYOUT_DIR)/extblock.py
	rm -rf $(GDS_DIR)/$* $@
	mkdir -p $(GDS_DIR)/$*
	cd $(GDS_DIR)/$* && GDS_OUT=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath $<) > magic.log 2>&1 < /dev/null
	test -s $@
	$(PYTHON_EXE) $(LAYOUT_DIR)/extblock.py $@

# The plots in doc/ are committed; this remakes them from the GDS.
layout-png: $(GDS)
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) $(LAYOUT_DIR)/render.py $(GDS_DIR)/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

.DEFAULT_GOAL := $(LAYOUT_GOAL)
