MODEL_DIR   := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
MODEL_BUILD := build/model
OPENVAF     ?= openvaf

# Restore the includer's default goal, which the first rule here would take.
MODEL_GOAL  := $(.DEFAULT_GOAL)

.PHONY: model
model: $(MODEL_BUILD)/narrow_gyre.osdi

$(MODEL_BUILD)/narrow_gyre.osdi: $(MODEL_DIR)/narrow_gyre.va $(MODEL_DIR)/build.mk
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

.DEFAULT_GOAL := $(MODEL_GOAL)
