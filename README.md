# narrow-gyre

narrow-gyre is an inductorless, tunable band-pass filter IP for the 2.4 GHz preselect
position of a multistandard receiver, on IHP SG13G2 with sg13_lv MOS at 1.2 V. Its tank is
a differential two-transistor gyrator-C simulated inductor. A DC-decoupled cross-coupled
pair cancels the loss at the tank node and a small second pair cancels the loss at the
gyrator's inner node, so that Q can be tuned while f0 stays put. Binary current DACs set
f0 and Q from code pins. In test mode a boost current makes the tank oscillate and on-chip
logic counts the divided frequency for a production tester.

This is the first cut: every block is drawn as transistors and simulated as a schematic.
No block is laid out yet, and the Verilog-A model, the logic's own bench and its flow are
not built. What is open stands in `signoff/pending`.

## Block diagram

```
   50 ohm differential source
              |
        [gm_input]  NMOS pair, PMOS loads, AC-coupled in and out
              |  through cap_cmim
   +------ X+/X- ----------------------+        f0[5:0]  q[5:0]  iref
   |  [resonator] M1 (CS) + M2 (CG)    |           |       |       |
   |       per side, PMOS Ib source    |     [bias] iref mirror, f0 DAC,
   |  [qcell] G1 pair at X, G2 at Y    |<---  multiplying Q DAC, boost leg,
   +-----------------------------------+      replica biases
              |
        [buffer]  AC-coupled PMOS source followers --> outp/outn (mixer gates, 20 fF)
              |
        [divider] limiter, CML /2, CML to CMOS, TSPC /2 x3 --> div_clk (f0 / 16)
              |
        [test_counter] tclk 100 MHz, test, rst_n --> div_en, boost_en, count[7:0], done
```

## Results

RESULTS_TABLE

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with d_cosim, xschem, Icarus Verilog, tclsh, GNU make, and the sign-off command `signoff`.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the logic, then runs the main job: the whole filter at typical on the codes its sweep picks, printing f0, Q, gain, rejection, NF and the whole-circuit tone gain with the run that made them |
| `make test` | builds everything, runs the tcltest cases of the measurement library and `signoff run` on each configuration in `signoff/`, prints `signoff/pending`, and ends with `N passed, N failed` |

`.ci/run` installs what it needs and calls `make test`.

## Sign-off

`signoff run signoff/narrow_gyre.toml` simulates every bench at the four locked corners
(tt; ss at 1.08 V and 85 C; ss at 1.08 V and -40 C; ff at 1.32 V and -40 C) and a
fixed-seed mismatch run, and holds each figure to its row. Its last line is the verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, with its reason. While designing, one bench at one corner is run
with `signoff sim signoff/narrow_gyre.toml BENCH --corner tt`.

| Bench | Rows | What it runs |
|---|---|---|
| range | f0_low, f0_high | AC at f0 codes 0 and 63, Q near 8; largest step and centre code |
| qtune | q_low, q_high, f0_shift | AC over Q codes at the f0 code nearest 2.44 GHz; growing codes are rejected |
| centre | nf, nf_typical, gain, rejection | AC and .noise at the centre codes, source held at 290 K, noise shares of each group |
| ringdown | decay, decay_mismatch | 2 mV step at Q code 63 and f0 codes 0, 32, 63 |
| powerup | startup | supply ramp at f0 codes 0 and 63, Vds - Vdsat of the tank, Q-cell and follower devices, G1 / gX at full scale |
| testmode | osc_start, count | whole circuit with the logic in d_cosim, test raised, seeded source noise |
| whole | whole_typical, whole | whole circuit with the logic, 2.44 GHz tone to the mixer gates |
| power | power | whole circuit at the top codes in filter mode |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | hand-written top level (`narrow_gyre.spice`) and the logic's d_cosim wrapper |
| `rtl/` | `test_counter.sv` and its build rule |
| `benches/` | sign-off benches; `benches/blocks/` holds block benches used while designing |
| `scripts/` | measurement library, bench and sweep helpers, test driver |
| `signoff/` | configuration, the copy of the locked limits, and the open items |
| `tests/` | tcltest cases; inputs in `tests/cases/` |
| `doc/` | design review, block notes, and a note on each design failure in `doc/notes/` |
