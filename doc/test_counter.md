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

Not run yet: other corners, a self-checking Icarus bench with a sweep of `div_clk` phase and frequency, the Icarus reset test, and the flow.
