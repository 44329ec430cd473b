# Verilog-A model

The model in `model/narrow_gyre.va` is the filter in filter mode, written as the equations of its half circuit. It has the ports of the filter's signal path (inp, inn, outp, outn) and holds the input transconductor, the two gyrator integrators at X and Y, the Q cell's negative conductances, the buffer and the white noise of each part. OpenVAF compiles it into `build/model/narrow_gyre.osdi` (`make model`), and ngspice loads it with `osdi`. It uses no event or delay function, so it is valid for AC, noise and transient alike.

The `model` bench builds the model at each corner from block runs of the same netlist (resonator and Q cell extracted), at the codes that the fixed sweep picks there, and compares it with the transistors. The block runs are taken at 2.44 GHz, the centre of the band, and not at the transistors' own f0, so the model's f0 is a prediction that the model_f0 row tests.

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

The bench writes every parameter into the `.model` card. All of them come from one copy of filter_core at the corner and the centre codes, with the real bias block, the wire loads and the mixer load. The bench reads filter_core from `spice/narrow_gyre.spice` and writes it out flat with a 0 V source in series with each block's connection to X and Y, so each block's current is read where it sits. A node is driven or held through 10 nF, which leaves its bias to the circuit. The Y matrix is solved from the node voltages as they are, so the small swing left on a held node does not matter. Nothing is read from a device operating point or by device name, because extraction renames the devices of the resonator and the Q cell.

| Parameter | Meaning | Block run |
|---|---|---|
| gm1, c12 | real and imaginary Y12 of X and Y | AC at 2.44 GHz, X driven with Y held, then Y driven with X held |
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

From the `signoff run signoff/narrow_gyre.toml` of `make test` in a clean clone of commit b32fe10 (its model runs, read from the run folders before the run had ended), with the resonator and the Q cell extracted (capacitance only) and every other block schematic; "circuit" below means that netlist, and the model's figures are labelled model.

| Corner | f0 code, Q code | f0 circuit | f0 model | f0 error | Q circuit | Q model | gain circuit | gain model | NF circuit | NF model | P1dB model |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28, 51 | 2.4416 GHz | 2.4444 GHz | 0.116% | 7.92 | 7.78 | 15.22 dB | 15.23 dB | 14.12 dB | 14.18 dB | -37.8 dBm |
| ss_hot | 44, 49 | 2.4351 GHz | 2.4379 GHz | 0.115% | 8.18 | 8.04 | 13.83 dB | 13.83 dB | 16.28 dB | 16.24 dB | -35.5 dBm |
| ss_cold | 27, 44 | 2.4474 GHz | 2.4500 GHz | 0.105% | 8.09 | 8.00 | 15.02 dB | 15.04 dB | 13.25 dB | 13.34 dB | -39.1 dBm |
| ff_cold | 16, 44 | 2.4760 GHz | 2.4793 GHz | 0.131% | 7.95 | 7.82 | 16.83 dB | 16.87 dB | 11.62 dB | 11.72 dB | -39.0 dBm |

The model predicts f0 within 0.14% at every corner, far inside the specification's 2%, although its block runs are taken at 2.44 GHz and the circuits' f0 lies 0.2 to 1.5% away. It reads 0.1 to 0.3% high, which the frequency slope of the coupling networks, held constant in the model, can explain. Its Q is 1 to 2% low and its gain matches within 0.05 dB. Its NF is within 0.1 dB of the circuit's. A run took 6 to 7 minutes a corner on one core in that run.

The P1dB row of the specification (at least -20 dBm, a stretch row) is missed by the model at every corner, by 15 to 19 dB.

## Compression at typical

At tt the bench also drives the circuit with a 2.44 GHz tone at -50 and -30 dBm from the 50 ohm source and reads the gain over the same window as the model's tones (the same run as above).

| Figure | Circuit | Model |
|---|---|---|
| gain at -50 dBm | 15.15 dB | 15.27 dB |
| gain at -30 dBm | 10.94 dB | 10.77 dB |
| compression at -30 dBm | 4.21 dB | 4.50 dB |
| phase at the tone, -30 against -50 dBm | -38.9 degrees | -58.6 degrees |

Both compress through the same mechanism. G1 gives way first, the net loss at X grows, and Q falls, while the gyrator's compression pulls f0 down. A falling phase at the tone means f0 has moved below it. The amount of compression agrees within 0.3 dB, but the model's f0 pull is 1.5 times the circuit's, and the bench prints that disagreement. The model has not been adjusted to close it. The likely cause is the gyrator limit, since a tanh limited at Ib compresses faster than the square-law devices, whose fundamental stays nearly linear while their bias point falls. A fit of the resonator's own compression needs a drive that leaves its bias free at low frequency, which the bench does not have yet.
