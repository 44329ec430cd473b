# Restore the includer's default goal, which the first rule here would take.
PROBE_INPUT_GOAL := $(.DEFAULT_GOAL)

# INPUT STAGE PROBE
# Current, transconductance into X, conductance and capacitance at X, drain headroom and
# the common-mode loop's phase margin, at the corners and the supply and temperature ends.
.PHONY: probe-input
probe-input: netlist
	tclsh benches/probe/input.tcl

.DEFAULT_GOAL := $(PROBE_INPUT_GOAL)
