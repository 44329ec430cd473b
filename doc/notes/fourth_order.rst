Fourth-order core
=================

The fourth-order filter is two tanks in cascade on the same f0 and Q codes. Tank A is
driven by the input stage from the source, tank B by a coupling stage from X_A, and the
buffer hangs on X_B. Each tank is the drawn resonator and Q cell, unchanged. The netlist is
``spice/narrow_gyre4.spice`` (``filter_core4`` and ``narrow_gyre4``), and its new leaves are
``gm_couple``, ``bias4`` and ``qref`` in ``xschem/``.

Circuit
-------

=============  ==========================================================================
Instance       Contents
=============  ==========================================================================
xbias          bias4: the second-order bias without its Q DAC (iref mirror, f0 DAC,
               vb replica, G2 reference, input common mode, fixed references, divider
               reference)
xqrefa, xqrefb qref: one Q reference leg a tank, with the tank's Q code, force and off
xin            gm_input into X_A
xresa, xqa     tank A
xcouple        gm_couple from X_A into X_B
xresb, xqb     tank B
xbuf           buffer from X_B to outp/outn
xloopa, xloopb amp_loop on X_A and vqa, on X_B and vqb
xlima, xlimb   lim_x from X_A and from X_B
xdiv           divider4: the second-order divider without its limiter
=============  ==========================================================================

Both tanks hang on the same gate lines of one f0 DAC: vpb (the Ib reference diode, 1:8
with each resonator source), vb, vq2, vgp and vcm. A mismatch between the tanks therefore
only detunes the two sections, and both move together with code and corner.

Each qref leg is the second-order Q DAC with its diode, mirrored from vpb. Its force
input turns every bit on, as boost_en does in the second-order bias. Its off input pulls vq
down through a 4/0.13 um NMOS, which turns the Q cell's G1 tail off. In this netlist
forcea, forceb, offa and offb are held low by tie devices, and so is limiter B's tail line,
so only limiter A reaches the divider. The test-mode selection replaces these ties. In a
copy of the probe's deck at tt (f0 code 29, Q code 30) with forcea and offb driven high,
vqa rose from 0.462 to 0.543 V, and vqb fell to 10 mV with tank B's tail gate at 1.09 V.

The wire loads of the second-order core are kept on each tank. The coupling stage sits
between the tanks, about 40 um from either X, which adds 4 fF on X_A and on X_B; the
shared bias lines carry twice the second-order load.

Coupling stage
--------------

gm_couple is the buffer's follower pair driving a copy of the input stage. X_A therefore
carries a follower gate as X_B carries the buffer's, and X_B is driven through the same
output coupling, cascode, PMOS device and drain common-mode network as X_A. Three sizes
depart from the copies, because an exact copy gave a G_AB of 0.86 at f0 code 28 and Q
code 20 (overall Q 4.1) at tt (``FOURTH_CODES=28,20 FOURTH_QUICK=1`` on commit 2323df1).
The follower figures below come from copies of the probe's AC deck at tt with the cell
edited by hand.

- The follower drives about 0.5 pF of gate node through the input stage's couplings, so
  its gain fell to 0.31. The NMOS pair is 48 um wide instead of 160 um. In moderate
  inversion it keeps most of its gm at a third of the gate load, and behind the cascode
  X_B does not see it. This raised the follower's gain to 0.43.
- Under that load the follower's gate node is near 40 fF, so the buffer's 150 fF
  coupling would pass only four fifths of X_A to the gate. It is 380 fF (16 um square), which raised G_AB at the
  tt centre codes (f0 code 29, Q code 46) from 1.80 to 2.06 and moved tank A down by
  0.4%. The first figure is from a probe run of the uncommitted cell with the narrow pair
  and the buffer's coupling, the second from commit 1449641.
- The follower current source mirrors vpb instead of vpf, sized for the buffer's 0.4 mA
  at the centre f0 code at tt. At ss_hot the centre code is higher (46 against 29), so
  the follower gains current where the copy's gm per current falls. At 1.08 V the source
  has too little headroom to take the whole gain: the stage drew 1.66 mA against 1.60 mA
  at tt. G_AB at ss_hot rose from 1.61 to 1.75, and at ff_cold, whose centre code is 16,
  fell from 2.62 to 2.34 (probe runs on commits 1449641 and 1d3152c).

A wider follower at the same current did not raise its gain (0.387 at 40 and 80 um, f0
code 28 and Q code 40), and twice the current raised it from 0.31 to 0.39 only (160 um
pair, Q code 20).

Q range
-------

Two identical sections at loaded Q_t give an overall Q of Q_t / 0.644. The base leg of
the Q DAC is 0.2 of full scale (0.42 in the second order), so Q code 0 gives an overall Q
under 4 at ss_cold. The binary legs take the rest, an LSB of 1.3% of full scale. The Q
reference diode is 4.5% wider than the second-order one, with its rsil shorter in
proportion. Full scale is still above an overall Q of 12 at tt. Together with the
follower bias above, this took the round trip at the top code at ff_cold from 0.41 to
0.23 (commits 1449641 and 1d3152c).

Results
-------

Every figure below is from ``signoff sim build/probe/fourth.toml fourth --corner CORNER
--samples 0`` on commit 73f8311, the command that ``make probe-fourth`` runs on the scratch
copy of ``signoff/narrow_gyre.toml`` that it writes. The resonator and the Q cell are
extracted (capacitance only) and every other block is a schematic.
Codes are chosen at each corner by the second-order sweep run on the overall response:
the f0 code nearest 2.44 GHz, then the Q code nearest an overall Q of 8.

- Tank A's f0 is the peak of V(X_A) / V(source), tank B's the peak of V(X_B) / V(X_A),
  and the offset is their difference over the overall f0.
- A tank's own f0 is the peak of its impedance, with a current into its X and the source
  idle.
- G_AB is |V(X_B) / V(X_A)| at the overall f0.
- The round trip is |G_AB G_BA|, with G_BA = V(X_A) / V(X_B) from a current into X_B with
  the source idle. It is given at f0 and as the largest value within 20% of f0.
- The decay ratio is that of the ringdown bench, at X_B after a 0.5 mV step at Q code 63.
- The current excludes iref, and the power includes it.

=======================================  ========  ========  ========  ========
Figure                                   tt        ss_hot    ss_cold   ff_cold
=======================================  ========  ========  ========  ========
f0 code, Q code                          29, 50    46, 46    28, 43    16, 44
overall f0 (GHz)                         2.436     2.442     2.445     2.436
overall Q                                8.09      7.87      8.03      7.96
tank A f0 (GHz)                          2.4344    2.4405    2.4453    2.4351
tank B f0 (GHz)                          2.4430    2.4479    2.4493    2.4398
tank offset                              0.35%     0.30%     0.16%     0.19%
tank A own f0 (GHz)                      2.4357    2.4420    2.4468    2.4364
tank B own f0 (GHz)                      2.4337    2.4441    2.4414    2.4275
own offset                               0.08%     0.09%     0.22%     0.37%
tank B / tank A impedance peak           0.77      0.81      0.75      0.74
G_AB at the centre codes                 2.11      1.75      1.88      2.34
round trip at Q code 63, at f0           0.114     0.120     0.164     0.229
round trip at Q code 63, largest         0.117     0.123     0.170     0.243
overall Q at Q code 0                    2.79      2.80      3.14      2.97
overall Q at Q code 63                   13.9      15.9      17.7      19.2
largest stable Q code                    63        63        63        63
decay ratio at Q code 63                 0.0007    0.0005    0.0003    0.0004
gain to outp/outn (dB)                   18.9      15.2      17.5      21.6
rejection at 1.8 GHz (dB)                19.6      19.3      19.6      19.3
noise figure (dB)                        14.7      17.2      14.0      12.1
current at the centre codes (mA)         7.31      7.97      5.81      6.71
power at the centre codes (mW)           8.83      8.66      6.33      8.93
=======================================  ========  ========  ========  ========

The stage currents at tt are: input stage 0.85 mA, each resonator 1.10 mA, each Q cell
0.75 mA, coupling stage 1.60 mA, buffer 0.79 mA, bias 0.17 mA and each Q reference
0.09 mA.

Open items
----------

- G_AB misses 2 at ss_hot (1.75) and ss_cold (1.88). At ss_hot the follower's gain was
  0.46 in a copy of the probe's deck, so most of the loss is in the input-stage copy,
  whose gm per current falls when hot. The follower also runs short of headroom at
  1.08 V (see above). Biasing the follower gates from vss instead of vbf gave 1.82 and
  1.91 in such copies. More follower current at tt would take the power over 9 mW, which
  the centre codes reach at 8.83 mW. The noise figure still holds 18 dB at ss_hot
  (17.2 dB).
- The tank offset includes the slope of the follower's gain across the band, which moves
  the peak of V(X_B) / V(X_A) away from tank B's own resonance. The tanks' own peaks
  differ by up to 0.37% (ff_cold, tank B lower), which the per-tank counts will see.
- The round trip at ff_cold (0.243 at its largest) leaves little margin, and no mismatch
  sample has been run.
- Tank B's own Q is below tank A's at the same code (see the ratio of their impedance
  peaks), so X_B carries more loss than X_A. The cause has not been separated; the two
  candidates are the coupling follower's input conductance under its heavy load and the
  copy's PMOS gate, which is driven from the follower instead of the source. Equal Q
  would raise G_AB at the same overall Q.
