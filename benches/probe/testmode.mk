# TEST-MODE PROBES
# Block runs outside signoff, one ngspice at a time. Results go to build/probe and are
# recorded in doc/notes.

PROBE_DIR := $(BUILD)/probe
DIVIDER_SEEDS := 1 2 3 4 5 6 7 8 9 10

.PHONY: probe-divider probe-divider-idle

# ngspice reads the kit's compiled MOS and resistor models from a .spiceinit in its run folder.
OSDI_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
define probe_spiceinit
printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'osdi $(OSDI_DIR)/psp103.osdi' \
    'osdi $(OSDI_DIR)/psp103_nqs.osdi' 'osdi $(OSDI_DIR)/r3_cmc.osdi' 'osdi $(OSDI_DIR)/mosvar.osdi' > $(1)/.spiceinit
endef

# Division at 30 and 100 mV from 1.2 to 4 GHz, no input and disabled, at tt.
probe-divider: netlist
	mkdir -p $(PROBE_DIR)/divider
	$(call probe_spiceinit,$(PROBE_DIR)/divider)
	cp benches/blocks/divider_tb.sp $(PROBE_DIR)/divider/
	sed -i 's|\.\./\.\./build/netlist/|../../netlist/|; s|\.\./\.\./spice/|../../../spice/|' $(PROBE_DIR)/divider/divider_tb.sp
	cd $(PROBE_DIR)/divider && ngspice -b divider_tb.sp > divider_tb.log 2>&1 || { cat divider_tb.log; exit 1; }
	grep -E '^(edges|expected|ratio|idd|start|static|failures)' $(PROBE_DIR)/divider/divider_tb.log

# No input, ten fixed mismatch seeds; any div_clk edge is a failure.
probe-divider-idle: netlist
	status=0; \
	for seed in $(DIVIDER_SEEDS); do \
	    dir=$(PROBE_DIR)/divider_idle/seed$$seed; \
	    mkdir -p $$dir; \
	    $(call probe_spiceinit,$$dir); \
	    sed 's|\.\./\.\./build/netlist/|../../../netlist/|; s|\.\./\.\./spice/|../../../../spice/|' \
	        benches/blocks/divider_idle_tb.sp > $$dir/divider_idle_tb.sp; \
	    echo ".option seed=$$seed" > $$dir/seed.spice; \
	    (cd $$dir && ngspice -b divider_idle_tb.sp > run.log 2>&1) || { echo "seed $$seed: ngspice failed"; status=1; continue; }; \
	    edges=$$(sed -n 's/^edges_no_input = //p' $$dir/run.log); \
	    clock=$$(sed -n 's/^static_clock_mv = //p' $$dir/run.log); \
	    if [ -z "$$edges" ] || [ -z "$$clock" ]; then echo "seed $$seed: no result"; status=1; continue; fi; \
	    echo "seed $$seed: edges $$edges, static clock $$clock mV"; \
	    [ "$$edges" = "0" ] || status=1; \
	done; \
	exit $$status

# AMPLITUDE LOOP
# Test mode on filter_core, boost_en and div_en stepped at 5 ns, one run a corner and code.
LOOP_CORNERS := tt ss_hot ss_cold ff_cold
LOOP_CODES := centre 0 63
LOOP_SEEDS := 1 2 3 4 5

.PHONY: probe-testmode-loop probe-testmode-seeds probe-testmode-step

probe-testmode-loop: netlist
	for corner in $(LOOP_CORNERS); do for code in $(LOOP_CODES); do \
	    tclsh benches/probe/testmode_loop.tcl $$corner $$code || exit 1; \
	done; done

probe-testmode-seeds: netlist
	for seed in $(LOOP_SEEDS); do tclsh benches/probe/testmode_loop.tcl tt centre $$seed || exit 1; done

# The set point lowered by 20 nA at 150 ns, at ss_hot on both code ends.
probe-testmode-step: netlist
	for code in 0 63; do tclsh benches/probe/testmode_loop.tcl ss_hot $$code 0 20 || exit 1; done
