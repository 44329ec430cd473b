RTL_DIR   := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
RTL_BUILD := build/rtl
IVERILOG  ?= iverilog

# Restore the includer's default goal, which the first rule here would take.
RTL_GOAL  := $(.DEFAULT_GOAL)

.PHONY: rtl
rtl: $(RTL_BUILD)/test_counter.vvp

$(RTL_BUILD)/test_counter.vvp: $(RTL_DIR)/test_counter.sv $(RTL_DIR)/build.mk
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s test_counter -o $@ $(RTL_DIR)/test_counter.sv

.DEFAULT_GOAL := $(RTL_GOAL)
