# Verilog-A model

The model in `model/narrow_gyre.va` is the filter in filter mode, written as the equations of its half circuit. It has the ports of the filter's signal path (inp, inn, outp, outn) and holds the input transconductor, the two gyrator integrators at X and Y, the Q cell's negative conductances, the buffer and the white noise of each part. OpenVAF compiles it into `build/model/narrow_gyre.osdi` (`make model`), and ngspice loads it with `osdi`. It uses no event or delay function, so it is valid for AC, noise and transient alike.

The `model` bench builds the model at each corner from block runs of the same schematic, at the codes that the fixed sweep picks there, and compares it with the transistors.

## Equations

Every value is for one side. Voltages are deviations from the bias point, vin is the differential voltage at the input pins, and currents are those leaving the node.

```
X:  cx dvx/dt + c12 dvy/dt + gx vx + ib1 tanh(gm1 vy / ib1) + ib2 tanh(gm2 vx / ib2)
      - il1 tanh(g1 vx / il1) - imi tanh(gmi vin / (2 imi)) = 0
Y:  cy dvy/dt + c21 dvx/dt + gy vy - ib2 tanh(gm2 vx / ib2) - il2 tanh(g2 vy / il2) = 0
out = abuf vx,    each input pin: gin + cin to ground
```

M1 is the current ib1 tanh(gm1 vy / ib1) from X to ground, and M2 the current ib2 tanh(gm2 vx / ib2) from X into Y, which is both the gyrator's forward path and the loss at X. G1 and G2 are cross-coupled pairs, so they see the differential voltage and can steer no more than half their tail into each side. In small signal the model gives

```
w0^2 = [gm1 gm2 + (gx + gm2 - g1)(gy - g2)] / (cx cy)        (c12 and c21 left out)
2a   = (gx + gm2 - g1) / cx + (gy - g2) / cy                  Q = w0 / 2a
```

which is the thesis' equation 4.49 with the output conductance of M2 folded into gm1, gm2 and gy. The fold is exact for the linear part, because M2's output conductance and its transconductance cannot be told apart at the ports.

Every tanh is odd, so the model has no rectification and no bias shift. Its gyrator compresses through the limit Ib alone, which stands for the fall of the bias point that the transistors show.

## Parameters

The bench writes every parameter into the `.model` card. All of them come from one copy of filter_core at the corner and the centre codes, with the real bias block, the wire loads and the mixer load. The bench reads filter_core from `spice/narrow_gyre.spice` and writes it out flat with a 0 V source in series with each block's connection to X and Y, so each block's current is read where it sits. A node is driven or held through 10 nF, which leaves its bias to the circuit. The Y matrix is solved from the node voltages as they are, so the small swing left on a held node does not matter. Nothing is read from a device operating point or by device name, because extraction renames the devices of the resonator and the Q cell. The bench has not been run on an extracted netlist yet.

| Parameter | Meaning | Block run |
|---|---|---|
| gm1, c12 | real and imaginary Y12 of X and Y | AC at the schematic f0, X driven with Y held, then Y driven with X held |
| gm2, c21 | real and imaginary Y21, sign reversed for gm2 | the same two AC runs |
| cx, gx | imaginary Y11 over w, and real Y11 less gm2 plus g1 | the same two AC runs, every block at X |
| cy, gy | the same at Y | the same two AC runs, every block at Y |
| g1, g2 | real Y11 and Y22 of the Q cell alone, sign reversed | the same two AC runs, Q cell ammeters |
| gmi | input stage current into X over the pin voltage, magnitude with its sign | AC with the source driven and X and Y held |
| gin, cin | input admittance at the pins | the same run |
| gmp | Ib source transconductance (noise only) | the same run, with a common-mode drive on vpb |
| abuf | buffer gain from X to the mixer gates, magnitude with its sign | the X-driven AC run |
| ib1, ib2 | half the resonator's supply current | operating point of the AC runs |
| il1, il2 | tanh limits of G1 and G2 | transient, X (or Y) driven at its fit swing |
| imi | tanh limit of the input stage | transient, source driven at -30 dBm |
| gamma | excess noise factor of every device, 1 | fixed |

The tanh limits come from the fundamental of the block current over 24 cycles after 20 ns, at the swing that the linear model gives each block for a -30 dBm source. The ratio of the large-signal to the small-signal value gives the tanh argument through its describing function, and the limit follows from it. The Q cell and the input stage reach X and Y through their own coupling capacitors, so their bias is free under a held drive. The resonator is different, because X and Y carry its own bias, which a 10 nF hold freezes for the length of the run. A held drive of the resonator showed no compression of gm1 or gm2 at the fit swing (ratio 1.00 at tt, in a trial version of the bench), while a copy of the -30 dBm filter transient at tt showed the mean of Y falling by 5 mV against the -50 dBm run, and f0 falling. We therefore take ib1 and ib2 from the resonator's bias current, as the tanh form intends, and not from a held fit.

The noise sources are 4kT gamma times gm1, gm2, gmp, g1, g2 and gmi at the nodes where those devices deliver current, and 4kT times gx, gy and gin as thermal noise. The load devices of the Q cell and of the input stage are counted in gx as thermal noise, not with gamma.

## Results

Each corner was run once with `signoff sim signoff/narrow_gyre.toml model --corner CORNER --out build/signoff/model_CORNER`. The model figures are labelled model, and the transistor figures schematic, as no block is extracted yet.

| Corner | f0 code, Q code | f0 schematic | f0 model | f0 error | Q schematic | Q model | gain schematic | gain model | NF schematic | NF model | P1dB model |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25, 49 | 2.4506 GHz | 2.4511 GHz | 0.018% | 7.99 | 7.83 | 8.72 dB | 8.72 dB | 21.30 dB | 20.45 dB | -30.8 dBm |
| ss_hot | 44, 58 | 2.4481 GHz | 2.4489 GHz | 0.033% | 8.01 | 7.80 | 7.66 dB | 7.66 dB | 22.89 dB | 21.92 dB | -28.4 dBm |
| ss_cold | 26, 36 | 2.4416 GHz | 2.4420 GHz | 0.017% | 7.97 | 7.84 | 9.44 dB | 9.44 dB | 19.26 dB | 18.47 dB | -33.7 dBm |
| ff_cold | 13, 38 | 2.4348 GHz | 2.4350 GHz | 0.007% | 7.96 | 7.82 | 9.58 dB | 9.58 dB | 19.49 dB | 18.68 dB | -34.3 dBm |

The f0 error is far inside the specification's 2% at every corner, because the model is built from the admittances at the schematic f0 itself. What is left is the frequency slope of the coupling networks, which the model's constant elements do not follow. The model's Q is 2 to 3% low, which the same slope can explain, and its gain matches to 0.01 dB. A run takes about 2 minutes at tt and 1.5 minutes at the other corners on one core. The model's NF reads 0.8 to 1.0 dB below the schematic's, because it counts the load devices as thermal noise and uses gamma of 1.

The P1dB row of the specification (at least -20 dBm, a stretch row) is missed by the model at every corner, by 8 to 14 dB.

## Compression at typical

At tt the bench also drives filter_core with a 2.44 GHz tone at -50 and -30 dBm from the 50 ohm source and reads the gain over the same window as the model's tones.

| Figure | Schematic | Model |
|---|---|---|
| gain at -50 dBm | 8.69 dB | 8.71 dB |
| gain at -30 dBm | 7.58 dB | 7.44 dB |
| compression at -30 dBm | 1.11 dB | 1.27 dB |
| phase at the tone, -30 against -50 dBm | -19.0 degrees | -38.7 degrees |

Both compress through the same mechanism. G1 gives way first (2.2% at the -30 dBm swing at tt), the net loss at X grows, and Q falls, while the gyrator's compression pulls f0 down. A falling phase at the tone means f0 has moved below it. The amount of compression agrees within 0.2 dB, but the model's f0 pull is twice the schematic's, and the bench prints that disagreement. The model has not been adjusted to close it. The likely cause is the gyrator limit, since a tanh limited at Ib compresses faster than the square-law devices, whose fundamental stays nearly linear while their bias point falls. A fit of the resonator's own compression needs a drive that leaves its bias free at low frequency, which the bench does not have yet.

## Planted faults

Two circuit faults are planted by `signoff run` in copies of the tree. Each is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug.

`circuit_output_coupling.patch` draws the output coupling capacitors of the input stage 1.6 um square instead of 16 um, a slipped decimal point, so they hold about a hundredth of their 380 fF. It is caught by the gain row of the centre bench. It was applied by hand to a copy of the tree in /tmp, the netlists were rebuilt, and the centre and model benches were run there with `signoff sim`.

| Figure | Clean | With the fault |
|---|---|---|
| gain at tt (at least 0 dB), schematic | 8.72 dB | -17.39 dB |
| gain at ss_hot, schematic | 7.66 dB | -18.01 dB |
| gain at ss_cold, schematic | 9.44 dB | -16.23 dB |
| gain at ff_cold, schematic | 9.58 dB | -17.26 dB |
| model gmi at tt | 4.10 mS | 0.17 mS |
| model gain at tt | 8.72 dB | -17.38 dB |
| model P1dB at tt | -30.8 dBm | -14.7 dBm |
| f0 error at tt | 0.018% | 0.078% |

The model's gain follows the transistors' to 0.01 dB with the fault in, because gmi is read from the same block run. Its P1dB rises, because the input stage now delivers far less current into X for the same source power.

`circuit_g2_tail_width.patch` draws the G2 tail device of the Q cell at 160 um instead of 16 um, a slipped zero, so G2 overcompensates the loss at Y. It is aimed at the q_low row of the qtune bench. In the sign-off run on commit 5550fc0 it read q_low 15.3 at tt, 5.2 at ss_hot and 218 at ss_cold (schematic), against at most 4, but at ff_cold even Q code 0 grows on the f0 code that the sweep probes, so qtune stops with an error. signoff counts a run without a value as no catch, so this fault is listed as a miss in `signoff/pending`. In an earlier hand run at tt the model's G2 moved from 0.178 to 1.25 mS, its Q from 7.83 to 14.08 and its gain from 8.72 to 14.10 dB.

## Not run

- The model was not built from extracted blocks, because none is extracted yet.
- No mismatch sample and no crossing of the ranges was run for the model.
- The transistor transients at -50 and -30 dBm run at tt only, and no transistor power sweep was run, so the P1dB is the model's alone.
- The f0 pull is compared through the phase at one tone, not through a swept large-signal f0.
- The model bench was run with the planted faults at tt only.
- The model has no common mode, no buffer compression and no bias shift, and the absolute phase of its gain differs from the schematic's because gmi and abuf are taken as real.
