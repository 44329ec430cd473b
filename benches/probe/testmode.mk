# TEST-MODE PROBES
# Block runs outside signoff, one ngspice at a time. Results go to build/probe and are
# recorded in doc/notes.

PROBE_DIR := $(BUILD)/probe
DIVIDER_SEEDS := 1 2 3 4 5 6 7 8 9 10

.PHONY: probe-divider probe-divider-idle probe-divider-sel

# ngspice reads the kit's compiled MOS and resistor models from a .spiceinit in its run folder.
OSDI_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
define probe_spiceinit
printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'osdi $(OSDI_DIR)/psp103.osdi' \
    'osdi $(OSDI_DIR)/psp103_nqs.osdi' 'osdi $(OSDI_DIR)/r3_cmc.osdi' 'osdi $(OSDI_DIR)/mosvar.osdi' > $(1)/.spiceinit
endef

# Division at 12 and 100 mV peak at X, at 1.2 and 2.44 GHz and the corner's top-code
# frequency (the f0 table of the datasheet from the signoff run of 902b19f), no input and
# disabled, at the four corners.
DIVIDER_CORNERS := tt:tt:typ:1.2:27:3.35e9 ss_hot:ss:wcs:1.08:85:2.80e9 \
    ss_cold:ss:wcs:1.08:-40:3.41e9 ff_cold:ff:bcs:1.32:-40:3.99e9
MODELS_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

probe-divider: netlist
	status=0; \
	for entry in $(DIVIDER_CORNERS); do \
	    set -- $$(echo $$entry | tr : ' '); \
	    corner=$$1; mos=$$2; rc=$$3; vsupply=$$4; temp=$$5; ftop=$$6; \
	    dir=$(PROBE_DIR)/divider/$$corner; \
	    mkdir -p $$dir; \
	    $(call probe_spiceinit,$$dir); \
	    sed 's|\.\./\.\./build/netlist/|../../../netlist/|; s|\.\./\.\./spice/|../../../../spice/|' \
	        benches/blocks/divider_tb.sp > $$dir/divider_tb.sp; \
	    printf '%s\n' ".lib $(MODELS_DIR)/cornerMOSlv.lib mos_$$mos" ".lib $(MODELS_DIR)/cornerRES.lib res_$$rc" \
	        ".lib $(MODELS_DIR)/cornerCAP.lib cap_$$rc" ".param vsupply=$$vsupply" ".temp $$temp" \
	        ".csparam f_top=$$ftop" > $$dir/corner.spice; \
	    (cd $$dir && ngspice -b divider_tb.sp > divider_tb.log 2>&1); \
	    [ $$? -eq 0 ] || status=1; \
	    echo "$$corner:"; \
	    grep -E '^(edges|expected|ratio|idd|start|static|failures)' $$dir/divider_tb.log || status=1; \
	done; \
	exit $$status

# The fourth-order chain: each tank selected in turn, 12 mV at its X against 100 mV on the
# other tank at another frequency, no input, and disabled with tsel high, at the four corners.
DIVIDER_SEL_CORNERS := $(DIVIDER_CORNERS)

probe-divider-sel: netlist
	status=0; \
	for entry in $(DIVIDER_SEL_CORNERS); do \
	    set -- $$(echo $$entry | tr : ' '); \
	    corner=$$1; mos=$$2; rc=$$3; vsupply=$$4; temp=$$5; ftop=$$6; \
	    dir=$(PROBE_DIR)/divider_sel/$$corner; \
	    mkdir -p $$dir; \
	    $(call probe_spiceinit,$$dir); \
	    sed 's|\.\./\.\./build/netlist/|../../../netlist/|; s|\.\./\.\./spice/|../../../../spice/|' \
	        benches/blocks/divider_sel_tb.sp > $$dir/divider_sel_tb.sp; \
	    printf '%s\n' ".lib $(MODELS_DIR)/cornerMOSlv.lib mos_$$mos" ".lib $(MODELS_DIR)/cornerRES.lib res_$$rc" \
	        ".lib $(MODELS_DIR)/cornerCAP.lib cap_$$rc" ".param vsupply=$$vsupply" ".temp $$temp" \
	        ".csparam f_top=$$ftop" > $$dir/corner.spice; \
	    (cd $$dir && ngspice -b divider_sel_tb.sp > divider_sel_tb.log 2>&1); \
	    [ $$? -eq 0 ] || status=1; \
	    echo "$$corner:"; \
	    grep -E '^(edges|expected|ratio|idd|div_clk|forceb|failures)' $$dir/divider_sel_tb.log || status=1; \
	done; \
	exit $$status

# No input, ten fixed mismatch seeds at tt; any div_clk edge from 40 ns is a failure.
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

# FOURTH-ORDER TEST MODE
# The core run with tsel from sources (testsel4) and the counting transient (testmode4),
# through a scratch copy of the configuration that lists the fourth-order cells.
TSEL_CONFIG := $(BUILD)/scratchsel.toml
TSEL_CELLS := "lim_x", "gm_couple", "bias4", "qref", "tank_sel", "lim_sel"
TSEL_CELL_LIST := "resonator", "qcell", "gm_input", "buffer", "bias", "div_amp", "cml_div2", "cml2cmos", "tspc_div2", "amp_loop", $(TSEL_CELLS)
TSEL_BENCH ?= testmode4
TSEL_CORNER ?= tt

.PHONY: probe-tsel-config probe-tsel
probe-tsel-config: build
	sed 's/"lim_x"\]/$(TSEL_CELLS)]/' signoff/narrow_gyre.toml > $(TSEL_CONFIG)
	printf '%s\n' '' '[[bench]]' 'name = "testsel4"' 'command = "tclsh benches/testsel4.tcl"' \
	    'cell = [$(TSEL_CELL_LIST)]' 'minutes = 60' \
	    '' '[[bench]]' 'name = "testmode4"' 'command = "tclsh benches/testmode4.tcl"' \
	    'cell = [$(TSEL_CELL_LIST)]' 'minutes = 120' >> $(TSEL_CONFIG)

probe-tsel: probe-tsel-config
	signoff sim $(TSEL_CONFIG) $(TSEL_BENCH) --corner $(TSEL_CORNER) --samples 0

# EXTRACTED-CORE PROBES
# One command bench on the extracted core through a scratch copy of the configuration, at
# cases corner:vdd:temp (each with the passives of its locked corner), JOBS at a time.
# $(1) name, $(2) command, $(3) cases, $(4) jobs, $(5) lines to print from each log.
comma := ,
PROBE_CELLS := "resonator", "qcell", "gm_input", "buffer", "bias", "div_amp", "cml_div2", "cml2cmos", "tspc_div2", "amp_loop", "lim_x"
define probe_cases
	mkdir -p $(BUILD)/probe
	cp signoff/narrow_gyre.toml $(BUILD)/probe/$(1).toml
	printf '%s\n' '' '[[bench]]' 'name = "$(1)"' 'command = "$(2)"' 'cell = [$(PROBE_CELLS)]' \
	    'minutes = 30' >> $(BUILD)/probe/$(1).toml
	status=0; \
	echo $(3) | tr ' ' '\n' | xargs -P $(4) -I CASE sh -c \
	    'set -- $$(echo CASE | tr : " "); \
	    signoff sim $(BUILD)/probe/$(1).toml $(1) --corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0 \
	        --out $(BUILD)/probe/$(1)_$$1_$$2_$$3 > $(BUILD)/probe/$(1)_$$1_$$2_$$3.log 2>&1' || status=1; \
	for case in $(3); do \
	    run=$(BUILD)/probe/$(1)_$$(echo $$case | tr : _); \
	    echo "$$case:"; \
	    cat $$run/spec/$(1)/*/command.log 2>/dev/null | grep -E '$(5)' \
	        || { echo "  no result, see $$run.log"; status=1; }; \
	done; \
	exit $$status
endef

# TEST-MODE WINDOW
# G1 / gX at full scale in filter mode and with the loop's whole boost in test mode, at the
# twelve crossings of tt, ss and ff with 1.08 and 1.32 V and -40 and 85 C.
WINDOW_JOBS ?= 4
WINDOW_CASES := $(foreach corner,tt ss_hot ff_cold,$(foreach vdd,1.08 1.32,$(foreach temp,-40 85,$(corner):$(vdd):$(temp))))

.PHONY: probe-testmode-window
probe-testmode-window: build
	$(call probe_cases,window,tclsh benches/probe/testmode_window.tcl,$(WINDOW_CASES),$(WINDOW_JOBS),^(# (low|centre|high|bottom|top)$(comma)|(code|full_scale|test)_))

# TEST MODE ON THE EXTRACTED CORE
# The loop's envelope, integrator, sink gate and Q reference over 300 ns at the f0 code
# nearest CORE_TARGET.
CORE_TARGET ?= 2.44e9
CORE_JOBS ?= 5
CORE_CASES ?= tt:1.2:27 ss_hot:1.08:85 ss_cold:1.08:-40 ff_cold:1.32:-40 ff_cold:1.08:85

.PHONY: probe-testmode-core
probe-testmode-core: build
	$(call probe_cases,core,tclsh benches/probe/testmode_core.tcl $(CORE_TARGET),$(CORE_CASES),$(CORE_JOBS),^(# |f0_|swing_|pull_))
