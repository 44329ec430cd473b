Noise figure and the input stage
================================

The input stage is a complementary transconductor. An NMOS pair and a PMOS pair are
driven from the same input through their own cap_cmim couplings and carry one current, so
the PMOS devices add their transconductance instead of loading the drains. The drains reach
X through cap_cmim, so none of the stage's DC current flows in the resonator.

Design
------

- The NMOS pair (160/0.2 um) has its sources at vss. Its gates are fed from the drain
  common mode through a divider and an RC filter, so the drains settle at about 1.55 times
  the pair's Vgs. The drain common mode is ground-referenced and does not follow vdd.
- Each NMOS device has a cascode (60/0.13 um) with its gate on vcm. The cascode halves the
  conductance that X sees and keeps the NMOS Cgd feedback off X.
- The PMOS pair (80/0.2 um) has its sources at vdd. Its gates are biased from a PMOS
  replica at one tenth of its width, fed with 40 uA from the iref diode, and this replica
  sets the stage current.
- Input couplings are 3.8 pF a gate and pass 0.91 to 0.96 of the input voltage to the
  gates, so each is at least ten times its gate node. Output couplings are 2.4 pF a side
  against a drain node near 100 fF.
- The common-mode loop has its dominant pole at the filter node (110 kohm rhigh with
  1.9 pF, plus the NMOS input couplings through the gate resistors).
- Two start-up devices (1/2 um) from vdd to the filter node are gated by the drains. At
  power-up the drains rise to vdd with the NMOS pair off, and the filter node would charge
  through 110 kohm for over 2 us. The devices pull it up until the pair conducts, and leak
  about 0.13 uA into it at ff, 1.08 V and 85 C once the loop holds the drains. The loop
  has no state at zero current, because the PMOS pair is biased from iref and always
  drives the drains up.

The stage takes 0.85 mA at typical, replica included, against 0.84 mA in the first cut.

The PMOS pair was kept at 80 um because its drain capacitance reaches X. With a
160 um PMOS pair the stage added 151 fF at X and the top f0 code at ss_hot fell to
2.63 GHz, below the range row.

Centre results
--------------

Schematic, ``signoff sim signoff/narrow_gyre.toml centre --corner C`` at each corner in
turn, on commit e686b48:

========  ========  =========  ==============  =======  ======
Corner    NF (dB)   Gain (dB)  Rejection (dB)  f0 code  Q code
========  ========  =========  ==============  =======  ======
tt        14.22     15.86      13.64           26       42
ss_hot    16.52     14.14      13.60           45       51
ss_cold   13.43     15.25      13.50           27       29
ff_cold   11.61     17.93      13.80           14       33
========  ========  =========  ==============  =======  ======

The 18 dB row is met at every corner, and the aim of 16 dB at typical and 17 dB at the
worst corner holds on the schematic. The margin at ss_hot is 0.48 dB. The 14 dB stretch
row is missed at typical by 0.22 dB.

The same runs print the shares of the output noise at f0, in percent:

=================  ====  ======  =======  =======
Group              tt    ss_hot  ss_cold  ff_cold
=================  ====  ======  =======  =======
M2                 22.4  23.4    22.5     20.4
Ib source          18.3  18.2    19.8     18.5
G1 PMOS loads      16.3  17.9    15.8     14.6
G1 pair            10.2  11.0    9.0      9.3
M1                 7.7   8.4     7.6      6.8
input PMOS pair    9.3   7.8     9.0      10.9
input NMOS pair    6.2   5.0     5.8      7.4
input cascodes     0.8   0.9     1.0      0.8
G2 pair            0.5   0.6     0.6      0.5
=================  ====  ======  =======  =======

The source now gives 3.8% of the output noise at typical and 2.2% at ss_hot, against 0.74%
in the first cut. The rest of each column is the source, the resistors and the bias and
buffer devices. The tank still dominates, so the lower-noise Q cell will take NF down
further without a change here.

Stage at X
----------

``make probe-input`` (benches/probe/input.tcl) places filter_core's lines at the top level
at f0 code 25 and Q code 0, with the stage reaching X through zero-volt probes. Gm is the
short-circuit current into X over the source EMF, and gX and CX are the real and imaginary
parts of the stage's own admittance at X with the source legs on its input, all at
2.44 GHz. The margins are Vds - Vdsat of the cascode and the PMOS device, whose drains
reach X, and of the NMOS pair device. Schematic, with the circuit of commit e686b48:

===============  ======  =======  =======  =======  ========  ========  ========
Case             I (mA)  Gm (mS)  gX (mS)  CX (fF)  Cascode   PMOS      NMOS
                                                    (mV)      (mV)      (mV)
===============  ======  =======  =======  =======  ========  ========  ========
tt               0.846   4.80     0.302    102      269       395       71
ss_hot           0.766   4.05     0.293    103      272       243       65
ss_cold          0.672   4.66     0.342    102      457       161       94
ff_cold          0.942   5.83     0.323    101      283       541       81
tt 1.08 V 85 C   0.825   4.21     0.302    104      184       328       46
tt 1.32 V 85 C   0.923   4.61     0.290    102      167       558       64
tt 1.08 V -40 C  0.743   4.89     0.338    102      376       236       77
tt 1.32 V -40 C  0.872   5.55     0.313    101      357       463       98
ss 1.32 V -40 C  0.805   5.37     0.302    101      435       387       118
ff 1.08 V 85 C   0.885   4.42     0.313    104      108       408       29
===============  ======  =======  =======  =======  ========  ========  ========

The stage's conductance at X is 0.29 to 0.34 mS a side, about half of the first cut's
0.58 mS, and moves by under 8% between 1.08 and 1.32 V at either temperature. The first
cut's cell gave 2.03 mS of Gm, 0.556 mS and 90 fF at X at typical in a one-off deck of the
same kind that was not kept.

The input couplings pass 0.91 to 0.96 of the input voltage to the gates at the four
corners. The gate load is 22 - j125 ohm a leg at 2.44 GHz and typical, five times the
25 ohm source.

The NMOS pair keeps only 29 to 118 mV of Vds - Vdsat, because the cascode gate sits on vcm.
Its drain does not reach X. The stage current follows the PMOS replica, which sees a
smaller Vds than the pair, so it moves by about 12% over the supply.

Common-mode loop and power-up
-----------------------------

The same make target opens the loop at the sense resistors and at the start-up gates,
closed at DC through 1 GH and driven in AC through 1 F. T is the returned drain common mode
over the injected one. The deck holds the input at 25 ohm a leg and X at the tank, so the
drain node carries its full coupling capacitance, the slow case for this loop. It also
runs the powerup bench's supply ramp (f0 code 0, Q code 63) and gives the time from the
ramp's end until the drains, the NMOS gate line and the PMOS gate bias stay within 2%.

========  =================  =========  ==================  ===============
Corner    DC loop gain (dB)  UGF (MHz)  Phase margin (deg)  Power-up (ns)
========  =================  =========  ==================  ===============
tt        29.4               5.8        70                  414
ss_hot    27.7               4.7        75                  499
ss_cold   26.3               2.5        88                  562
ff_cold   30.8               7.1        66                  490
========  =================  =========  ==================  ===============

Open points
-----------

- The stage takes about 0.28 mS less from X than the first cut, so the Q cell's full scale
  now sits about 4% closer to the loss it cancels. ``ringdown`` (schematic, ``signoff sim``
  at each corner on commit d9c13aa, nominal only) reads these decay ratios, against 0.0005,
  0.0023, 0.060 and 0.94 in the first cut:

  ========  ===========  ==============================
  Corner    Decay ratio  Top Q code grows at f0 codes
  ========  ===========  ==============================
  tt        0.036        none
  ss_hot    0.026        none
  ss_cold   4.56         0 and 32
  ff_cold   5.72         0, 32 and 63
  ========  ===========  ==============================

  The Q DAC's full scale has to take the new conductance at X.
- ``testmode``, ``whole`` and ``model`` were not run with this stage.
- The powerup bench does not watch this stage's nodes. The ramp in the probe stands in.
- After extraction the bottom plates of the 2.4 pF output couplings sit on X, and the
  3.8 pF input couplings load the gates with their plates.

Steps taken
-----------

All schematic, ``centre`` at the corners named, on working copies that were not committed
unless stated.

1. Complementary stage with a 160 um PMOS pair and no cascode: 14.3 dB at tt and 16.5 dB
   at ss_hot, but 0.67 mS at X at typical, and ss_hot needed Q code 60 for Q 8.
2. The NMOS cascode added: 14.1 dB at tt and 16.4 dB at ss_hot, with Q code 54 at ss_hot.
   The stage added 151 fF at X and ``range`` at ss_hot read 2.63 GHz at the top f0 code.
3. PMOS pair narrowed to 80 um, cascodes to 60 um, NMOS pair widened to 160 um behind the
   cascodes: 14.13 dB at tt and 16.45 dB at ss_hot (commit bfb7acd). A ramp deck at
   ss_cold then showed the drains at vdd and the NMOS gate line still charging at 2 us.
4. Start-up devices added. Gated by the drains at 2/0.5 um, they leaked about 0.25 uA
   into the gate line at ff, 1.08 V and 85 C and cut the cascode margin there to 81 mV.
   Gated by the sense node instead, they left the stage unsettled at 2 us at ss_cold. At
   1/2 um on the drains the leak fell to about 0.13 uA, and with the drain common mode
   raised from 1.5 to 1.55 times Vgs this is the design above (commit e686b48).

On e686b48, ``range`` at ss_hot reads 2.729 GHz at the top f0 code (2.76 GHz in the first
cut), and ``qtune`` at ss_hot reads q_high 13.1 (9.6 in the first cut), because the Q cell
now cancels less conductance at X. Both are schematic runs of ``signoff sim`` at ss_hot
alone.

First cut
---------

The first cut read 21.3 dB at 2.44 GHz and Q 8 at typical and 22.9 dB at ss_hot
(``centre`` in the ``signoff run`` of the whole configuration, schematic). Its input pair
(80/0.2 um at 0.45 mA a side) had a small transconductance next to the noise conductance
at X, and only 64% of it reached X, so the source gave under 1% of the output noise. The
``centre`` run printed these shares at f0:

=====================  =========
Group                  Share (%)
=====================  =========
M2                     24
Ib source              19
G1 PMOS loads          18
G1 pair                11
M1                     8
input loads            8
input pair             6
G2 pair                1
=====================  =========

M2 and the Ib source dominate because every noise current at Y reaches X multiplied by
r = gm1 CX / (gm2 CY). The G1 loads are PMOS current sources sized for headroom, with a
short length and no degeneration.

Three attempts were made on the first cut:

1. First cut as described: 21.3 dB at tt.
2. The input pair widened to 200/0.3 um at 0.9 mA a side, and rppd degeneration added
   under the Ib sources, the G1 loads and the input loads, with level shifts to keep
   their gates in range. This reached 17.1 dB at tt in an AC and .noise run of the
   schematic, but the G1 loads could no longer carry their current at ss_cold, and the top
   f0 code at ss_hot fell to 2.39 GHz, below the range row. It was set aside, and the
   decks of that run were not kept.
3. Lower transconductance in the PMOS sources at the same currents: every mirror from
   vpb (the Ib sources, the vpb diode and the Q DAC legs) lengthened from 0.3 to 0.6 um
   and the G1 loads from 0.2 to 0.4 um, at the same widths. ``centre`` at tt on the
   schematic read 21.0 dB, with the Ib source's share down from 19% to 17% and the G1
   loads' from 18% to 16%. The gain of 0.3 dB did not justify the lost headroom, so the
   change was not kept.

Extracted core
--------------

With the resonator and the Q cell drawn and extracted, and the other blocks schematic,
the signoff run of ``make test`` on commit 7700f18 read 14.0 dB at tt, 16.2 dB at ss_hot,
13.2 dB at ss_cold and 11.4 dB at ff_cold. The stretch row at tt misses by 0.02 dB.
