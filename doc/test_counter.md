# test_counter

The test-mode logic turns the oscillating filter into a count that a production tester can read. It times a window of exactly 20 tester clock cycles (200 ns at 100 MHz) and counts the rising edges of `div_clk`, the oscillation divided by 16, inside it. At 2.44 GHz the expected count is 2.44 GHz x 200 ns / 16 = 30.5, so a count reads 30 or 31 depending on the phase of the two clocks. Eight bits cannot overflow over the whole `div_clk` range (about 137 to 169 MHz).

The logic is in `rtl/test_counter.sv`. It has two clock domains, 34 flops after a generic Yosys synthesis, and no delays, so the same source goes to the flow and to Icarus.

## Ports

| Port | Direction | Domain | Function |
|------|-----------|--------|----------|
| tclk | input | 100 MHz tester clock | sequencer clock |
| test | input | asynchronous | oscillation test mode |
| rst_n | input | asynchronous assert | logic reset, active low |
| div_clk | input | 137 to 169 MHz | oscillation divided by 16 |
| div_en | output | combinational | divider enable, `test & rst_n` |
| boost_en | output | combinational | Q boost enable, `test & rst_n` |
| count[7:0] | output | tclk | held count of `div_clk` edges |
| done | output | tclk | count valid |

## Sequence

- Raising `test` sets `div_en` and `boost_en` at once through a single AND gate with `rst_n`, so a reset also returns the filter to filter mode.
- `test` is synchronised to `tclk` by two flops. The synchronised level is also the reset of the `tclk` domain.
- Ten `tclk` cycles after the synchronised `test` rises, `window` goes high for exactly 20 cycles.
- In the `div_clk` domain the counter increments on every edge at which the synchronised window is high. When that window has been seen high and then low, the counter freezes and `closed` is set.
- `closed` returns to `tclk` through two flops. On its arrival the count is copied into `count` and `done` rises.
- If `closed` has not arrived 10 `tclk` cycles after the window closes, `done` rises with `count` left at zero. This covers a tank that never started and a divider that never ran.
- `count` and `done` hold until `test` falls.

Within the `div_clk` range `done` rises 35 to 37 `tclk` cycles after `test`, and 41 to 42 cycles on the timeout.

While `test` or `rst_n` is low, every flop of both domains is cleared asynchronously. Each domain has its own two-flop reset synchroniser, so the release is synchronous to its clock. The `div_clk` domain stays in reset when `div_clk` is absent, which leaves the counter at zero. Note that `count` reads zero until `done`, because the tester sees only the captured copy.

Both domains must clear with no clock edge at all, because the divider does not run until `test` rises. The gate `enable = test & rst_n` is therefore an `always_comb`, not an `assign`. An `always_comb` runs once at time zero after every flop process has started, so a low `enable` reaches the asynchronous clears as a falling edge. With the `assign` of the first cut, Icarus could settle `enable` at 0 before the flops waited on it. With `test` and `rst_n` low from power-up the `div_clk` domain then stayed unknown, and the first count read 0. In silicon the clears are level-sensitive, and synthesis gives the same gates for either form.

## Clock crossings

| Signal | From | To | Flops | Notes |
|--------|------|----|-------|-------|
| test & rst_n | pins | tclk | tclk_sync[1:0] | reset synchroniser, its output is the synchronised test |
| test & rst_n | pins | div_clk | div_sync[1:0] | reset synchroniser |
| window | tclk | div_clk | window_meta, window_sync | opens and closes 2 to 3 `div_clk` periods late |
| closed | div_clk | tclk | closed_meta, closed_sync | returns the end of the count |
| edges[7:0] | div_clk | tclk | none | captured into `count` on `closed_sync` |

The eight count bits cross without synchronisers. They have been still for at least two `tclk` cycles when they are captured, so the flow must treat them as a false path, together with the two clocks as asynchronous.

## Co-simulation wrapper

`spice/test_logic.spice` places the compiled logic in ngspice through `d_cosim` with Icarus (`simulation="ivlng"`). `make rtl` builds `build/rtl/test_counter.vvp` with `iverilog -g2012`.

```
.subckt test_logic tclk test rst_n div_clk div_en boost_en count0 count1 count2 count3
+ count4 count5 count6 count7 done vdd vss
```

- Each input passes through two sg13_lv inverters and an `adc_bridge` with a 0.6 V threshold against `vss` and 10 ps delays. The inverters give the driving block a real gate load and a threshold that follows vdd.
- `d_cosim` has a 50 ps output delay. Icarus hands over the vector `count` MSB first, so the instance lists `count7` to `count0`.
- Each output passes through a `dac_bridge` (0 to 1.2 V, 50 ps edges) and two sg13_lv inverters powered from `vdd` and `vss`, which drive the analog side.

The path to the compiled logic is the parameter `test_logic_vvp`, set once at the top of the file to `build/rtl/test_counter.vvp`. ngspice opens it relative to its working directory, not to the deck, and expands no environment variable or `~`. It also lowercases the whole string, so a path with capitals fails. A bench run from another folder sets `.param test_logic_vvp="..."` after including the file, because the last definition wins. A missing file is only a warning and leaves every output at zero, so each bench must check that `done` rises.

## Icarus benches

`benches/logic.tcl` is the sign-off bench `logic`. It compiles two testbenches from `benches/logic/` together with `rtl/test_counter.sv` (`iverilog -g2012 -Wall`), runs each in `vvp`, and writes the logs to `$SIGNOFF_DIR`, or to `build/logic` when run by hand. It exits with status 1 when either tool fails, and when a summary line is missing, printed twice, not a whole number, or differs from the number of `FAIL` lines above it. Its figures come from RTL simulation, which has no process, supply or temperature.

| Figure | Meaning |
|--------|---------|
| cases | measurements checked by the counter bench |
| counter_failures | failed checks in the counter bench |
| reset_failures | failed checks in the reset test other than unknown outputs |
| failures | the sum of the two, judged against the specification's limit of 0 |
| reset_unknown | output bits found unknown after reset, judged against 0 |

Both testbenches drive the logic from `benches/logic/oscillator.sv`, a behavioural tank and divider. The tank starts a set delay after `div_en` rises and stops when it falls, and four toggle stages divide it by 16. The divider is cleared while `div_en` is low. Each tank edge is placed from the start time, so the 1 ps rounding of the delays does not add up over a window.

### Counter bench

`counter_tb.sv` runs the cases below in one simulation, with `tclk` at 100 MHz. The expected count is f0 x 200 ns / 16. A check fails when:

- the count is unknown or more than one away from the expected value, or not exactly 0 when `done` comes from the timeout
- `done` rises less than 320 ns after `div_en` rose, or while `test` or `rst_n` is low
- `done` has not risen 450 ns after `test` (or `rst_n`) rose
- `done` falls while `test` and `rst_n` are high
- `count` or `done` changes within 120 ns after `done` rose
- `div_en`, `boost_en`, `done` or `count` is not cleared 1 ns after `test` or `rst_n` falls

The fixed cases start the tank 10 ns after `div_en` rises. The random phases draw the start-up from 5 to 25 ns and delay the `test` edge by 0 to 10 ns, one `tclk` period, from `$dist_uniform` with the seed 24405 set in the source. Interruptions come 200 ns after `test` rises, inside the window.

| Case | Runs | Expected | Read | done after test (ns) | Result |
|------|------|----------|------|----------------------|--------|
| 2.2 GHz | 1 | 27.5 | 28 | 362.0 | pass |
| 2.44 GHz | 1 | 30.5 | 31 | 356.0 | pass |
| 2.7 GHz | 1 | 33.75 | 34 | 356.0 | pass |
| 2.2 GHz, random phases | 50 | 27.5 | 27 to 28 | 350.2 to 369.7 | pass |
| 2.44 GHz, random phases | 50 | 30.5 | 30 to 31 | 350.3 to 359.6 | pass |
| 2.7 GHz, random phases | 50 | 33.75 | 33 to 34 | 350.1 to 359.3 | pass |
| no `div_clk` | 1 | 0 on the timeout | 0 | 416.0 | pass |
| `div_clk` stops mid-window | 1 | 0 on the timeout | 0 | 416.0 | pass |
| `test` dropped for 0.2 ns and raised | 1 | 30.5 | 31 | 355.8 | pass |
| `test` dropped for 2 ns and raised | 1 | 30.5 | 30 | 354.0 | pass |
| `test` dropped for 50 ns and raised | 1 | 30.5 | 31 | 356.0 | pass |
| `rst_n` low for 30 ns mid-count | 1 | 30.5 | 31 | 356.0 | pass |
| two runs, `test` low for 10 ns between | 2 | 30.5 | 31, 30 | 354.3, 350.0 | pass |

After an interruption the time is taken from the edge that raised `test` or `rst_n` again. Every case also passed the hold and clear checks.

### Reset test

`reset_tb.sv` powers up three instances with no edge on any pin, `tclk` included, for the first 100 ns. Instance 0 has `test` and `rst_n` low, instance 1 has `test` high and `rst_n` low, and instance 2 has `test` low and `rst_n` high. Each has its own tank at 2.44 GHz.

- At 50 ns every output must be known and at its reset level (all low).
- `tclk` starts at 100 ns, `rst_n` rises at 150 ns and `test` at 162 ns. The first count of every instance must lie within one of 30.5, with no output unknown.
- In the next count `tclk` is stopped and `rst_n` is asserted 200 ns after `test` rises. 1 ns later every output must be known and low.
- `rst_n` is released, `tclk` restarts, and the count must again lie within one of 30.5.

`reset_unknown` counts output bits (`div_en`, `boost_en`, `count[7:0]` and `done`, 11 an instance) that are x or z, summed over the three instances and the two reset checks. An output at a wrong level, a missing `done` or a wrong count adds to `reset_failures`.

### Results

`signoff sim signoff/narrow_gyre.toml logic --corner tt` on the RTL with the `always_comb` gate printed the figures below (RTL simulation, Icarus 13.0). Both rows were met.

| Figure | Value |
|--------|-------|
| cases | 161 |
| counter_failures | 0 |
| reset_failures | 0 |
| failures | 0 |
| reset_unknown | 0 |

`tclsh benches/logic.tcl` on a copy of the tree with the first cut's `assign` printed `counter_failures = 1` (the first count read 0 at 2.2 GHz), `reset_failures = 3` (every instance read 0 first) and `reset_unknown = 27` (`count` and `done` of each instance at power-up).

The planted fault `tests/faults/logic_window_one_long.patch` closes the window one `tclk` cycle late, so it lasts 21 cycles. Applied to a copy of the tree by hand, it gave `counter_failures = 151`, `reset_failures = 6` and `failures = 157`, and both benches ran to the end. A missing synchroniser stage cannot be seen here, because RTL simulation has no metastability. With one window stage removed by hand the counter bench still printed `failures = 0`.

## Runs

`benches/blocks/logic_cosim_tb.sp` runs the wrapper alone at tt, 1.2 V and 27 C. Every pin is driven through 50 ohm with 50 ps edges, `div_clk` at 152.5 MHz (2.44 GHz / 16), and each output is loaded with about 20 fF of MIM capacitance. One 2.1 us transient holds four cases in turn: a full count, `test` falling after it, a count with `div_clk` stopped, and `test` dropped for 50 ns in the middle of the window and raised again.

| Case | Sampled at | count | done | div_en |
|------|-----------|-------|------|--------|
| full count (expected 30.5) | 650 ns | 31 | 1 | 1 |
| after test falls | 720 ns | 0 | 0 | 0 |
| div_clk absent | 1300 ns | 0 | 1 | 1 |
| test dropped mid-window | 1610 ns | 0 | 0 | 0 |
| run again after the drop | 2060 ns | 31 | 1 | 1 |

The bench printed `failures = 0` and exits with status 1 on any failure. With `test_logic_vvp` pointed at a missing file it printed `failures = 7` and exited with status 1. The transient took about 40 s of CPU time on one thread with a 40 ps maximum step, and 122 s with a 10 ps step, which gave the same results.

It is run from the project root as `ngspice -b benches/blocks/logic_cosim_tb.sp`, so that the default `test_logic_vvp` path resolves, with a `.spiceinit` that loads the kit's OSDI models and adds the kit's ngspice model folder to `sourcepath`. After the `always_comb` change it was run again on a fresh `make rtl`. Every value that it prints matched the table above, and it printed `failures = 0` (78 s of CPU time at a 40 ps maximum step, with other jobs on the machine).

Not run yet: the wrapper bench at other corners.

## Flow

We take the logic through the stock OpenROAD flow scripts for ihp-sg13g2 with `tclsh flow/flow.tcl` from the project root, or `make flow`. The script runs the flow in `build/flow`, or in its own run folder under signoff, whose bench `flow` runs the same script. It then checks the routed layout and times it at the slow and the fast Liberty corner of sg13g2_stdcell. Yosys reads the RTL through its slang frontend. The die is 150 um square with a 110 um core, because the kit's power ring wants a core of about 100 um. The logic fills 23% of it.

| Constraint | Setting |
|---|---|
| div_clk | 5 ns (200 MHz) on port div_clk |
| tclk | 10 ns (100 MHz) on port tclk |
| div_clk and tclk | asynchronous clock groups |
| edges[7:0] to count[7:0] | false path |
| test, rst_n | false path from the ports |
| count[7:0], done | output delay 2 ns against tclk, 10 fF load |
| inputs | driven by sg13g2_buf_4 |

- The count bits are named in their own false path, although the clock groups already cut them, because they are the one crossing without a synchroniser. The SDC stops with an error unless each end finds exactly 8 registers, so a renamed register cannot leave the exception empty.
- div_en and boost_en are combinational from the asynchronous pins and are not timed.
- The flow repairs at both corners with a hold margin of 0.1 ns, builds the clock tree with a cluster size of 8 and a buffer distance of 100 um (the Liberty fanout limit of 8 binds the tree), lays its tracks on the cell grid, and fills with fill cells only, because decap cells break rule M1.b.

Each corner is timed in its own OpenROAD session on `6_final.odb` with the constraints above, propagated clocks, and a derate of 0.95 early and 1.05 late on cell and net delays. The parasitics are the flow's SPEF, one OpenRCX extraction with the platform's rules, used at both corners. Setup and hold slack are the worst over div_clk, tclk and the recovery and removal checks of the reset synchronisers. Route violations are the larger of the router's final count and a fresh check of the final layout with its fill cells.

| Corner | Liberty | Setup slack | Hold slack |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 3.626 ns | 0.294 ns |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 4.440 ns | 0.124 ns |

| Figure | Value | Limit |
|---|---|---|
| setup slack | 3.626 ns | at least 0 |
| hold slack | 0.124 ns | at least 0 |
| route violations | 0 | at most 0 |
| slew, capacitance and fanout violations | 0 | |
| cells without fill and taps | 122 | |
| cell area | 2613 um² | |

These figures are extracted, from the routed layout with OpenRCX parasitics. They come from `signoff sim signoff/narrow_gyre.toml flow --corner tt`, and `tclsh flow/flow.tcl` gave the same. The flow took 82 s and the whole bench about 85 s on 2 cores.

Not run:
- LVS of the logic. The flow's own `make lvs` fails as installed, so the routed layout is not compared with its netlist.
- KLayout DRC of the flow's GDS. Only the router's own checker has judged the layout.
- Timing at typical, and with minimum and maximum RC extraction.
- Gate-level simulation of the routed netlist.
