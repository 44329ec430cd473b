# Restore the includer's default goal, which the first rule here would take.
PROBE_FOURTH_GOAL := $(.DEFAULT_GOAL)

# FOURTH-ORDER PROBE
# filter_core4 with the resonator and Q cell extracted, run through a scratch copy of the
# configuration that lists the new cells and adds the probe as a bench. One corner a run.
FOURTH_CONFIG := $(BUILD)/probe/fourth.toml
FOURTH_CELLS := "lim_x", "gm_couple", "bias4", "qref", "tank_sel", "lim_sel"
FOURTH_CORNERS ?= tt ss_hot ss_cold ff_cold

.PHONY: probe-fourth
probe-fourth: build
	mkdir -p $(BUILD)/probe
	sed 's/"lim_x"\]/$(FOURTH_CELLS)]/' signoff/narrow_gyre.toml > $(FOURTH_CONFIG)
	printf '%s\n' '' '[[bench]]' 'name = "fourth"' 'command = "tclsh benches/probe/fourth.tcl"' \
	    'cell = ["resonator", "qcell", "gm_input", "buffer", "bias", "div_amp", "cml_div2", "cml2cmos", "tspc_div2", "amp_loop", $(FOURTH_CELLS)]' \
	    'minutes = 60' >> $(FOURTH_CONFIG)
	status=0; \
	for corner in $(FOURTH_CORNERS); do \
	    signoff sim $(FOURTH_CONFIG) fourth --corner $$corner --samples 0 \
	        --out $(BUILD)/signoff/fourth_$$corner || status=1; \
	done; \
	exit $$status

.DEFAULT_GOAL := $(PROBE_FOURTH_GOAL)
