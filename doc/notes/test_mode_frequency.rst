Test-mode frequency
===================

In test mode the tank oscillates well below its filter-mode f0, so the count misses the
count row at every corner. The ``testmode`` bench (schematic, logic in d_cosim, full-scale
Q plus a boost of 60% of full scale) read, in the ``signoff run`` of the whole
configuration:

=========  ============  ============  ================  =====  ========
Corner     filter f0     test f0       swing at X        count  expected
=========  ============  ============  ================  =====  ========
tt         2.451 GHz     1.783 GHz     179 mV            22     30.6
ss_hot     2.448 GHz     2.082 GHz     176 mV            26     30.6
ss_cold    2.442 GHz     1.727 GHz     177 mV            21     30.5
ff_cold    2.435 GHz     1.684 GHz     153 mV            21     30.4
=========  ============  ============  ================  =====  ========

The tank starts within 15 ns at every corner, so the osc_start row is met. An earlier
run at tt with a boost of a quarter of full scale read 2.22 GHz, a swing of 113 mV and a
count of 28, closer but still outside the row; with that boost G1 / gX stays at 0.95 at
ss_hot and the tank does not start there, so the larger boost was kept.

Cause
-----

The small-signal resonance barely moves with the boost: copies of the AC deck that
``powerup`` uses for G1 / gX, run before the divider was built with boosts of 39% and 53%
of full scale, found the resonance at f0 codes 0 and 63 within 1% of the one without the
boost at all four corners. The shift comes from the amplitude. The oscillation grows
until the G1 pair has compressed by the excess of G1 over gX. Y should swing about twice
as far as X (the swing at Y has not been read from a run yet), so M1 is likely to have
compressed much further by then, and w0, which follows the square root of gm1 gm2, falls
with it. The boost cannot be made
small, because G1 / gX at full scale spreads from 0.84 at ss_hot to 1.00 at ff_cold (see
the note *Q spread over temperature*) and the tank must start at every corner.

Fix being drawn
---------------

- An amplitude loop in test mode: a rectifier at X against a reference sets the boost
  current, so that the swing at X stays near 40 mV differential at every corner. Its
  stability is to be shown with the tank's envelope response.
- Or, in place of the loop, force a lower Q code in test mode and add a small
  cross-coupled pair with a tail of a few tens of uA for the boost. That pair saturates
  at a small swing, so the swing follows its tail current over the missing conductance
  instead of the compression of G1 and M1.
- Narrowing the G1 / gX spread, which lets the boost shrink as well.

Amplitude loop, first attempts
------------------------------

We tried to replace the fixed boost with an amplitude loop that sources a boost current
into ``vq``, the reference node of the G1 tail mirror. None of the attempts below is in
the netlist yet, because none of them starts and regulates at every corner. They were run
as one-off decks on a copy of ``filter_core`` with ``vq``, X and Y brought out, the fixed
boost leg of the bias cell (``XMqt``, ``XMsqt``) removed, and ``boost_en`` and
``div_en`` stepped from sources at 5 ns (schematic, 150 ns, 10 ps step, no source noise
beyond a 2 uA kick at X).

The plant was measured first, with an ideal current into ``vq`` on top of the forced full
scale (tt, f0 code 25, filter-mode f0 2.451 GHz at Q code 49):

===============  ===============  ==============
Boost into vq    swing at X       f_osc
===============  ===============  ==============
20 uA            decays           2.416 GHz
30 uA            22.7 mV          2.409 GHz
38 uA            79 mV            2.318 GHz
50 uA            115 mV           2.203 GHz
100 uA           172 mV           1.858 GHz
150 uA           190 mV           1.615 GHz
===============  ===============  ==============

Swing is the peak differential voltage at X. Two facts follow from the table and from
the loop runs below.

- The frequency pull is not only an amplitude effect. Full scale alone, at a swing of a
  few millivolts, runs 1.4% below the filter-mode f0 at Q 8, and the swing adds about
  0.7% per 10 mV above 25 mV. A swing of 30 to 45 mV therefore gives a pull of 2 to 3% at
  tt, above the 1.5% budget. The count row still holds there (29.5 counts expected
  against 30.6), but the budget needs the Q cell's own shift between Q 8 and full scale
  to shrink.
- The tank's envelope is fast. With the boost below threshold the swing dies in 2 to
  5 ns, and at the largest boost it reaches 180 mV within 10 ns. A slow integrator in the
  loop overshoots, kills the tank, and then winds up.

The rectifier is a pair of source followers (8 um / 0.25 um, 2 uA together), AC-coupled
to X through 54 fF (cap_cmim 6 um x 6 um) and biased from vdd through rppd, against a
replica pair. The mean shift of their common source with a sine at 2.44 GHz is:

=========  ========  ========  ========  ========
Corner     20 mV     40 mV     50 mV     80 mV
=========  ========  ========  ========  ========
tt         0.38 mV   1.51 mV   2.34 mV   5.83 mV
ss_hot     0.35 mV   1.39 mV   2.15 mV   5.39 mV
ss_cold    0.53 mV   2.08 mV   3.22 mV   7.85 mV
ff_cold    0.43 mV   1.72 mV   2.66 mV   6.57 mV
=========  ========  ========  ========  ========

The shift grows with the square of the swing, so at the set point the detector gives only
about 1.5 mV. Every offset after it must stay well under that, and the loop needs a gain
of a few hundred from the detector to the boost.

- A two-stage error amplifier (NMOS pair with a mirror load, PMOS common-source second
  stage, Miller capacitor) after the follower rectifier settled at 55 mV or 28 mV at tt
  for second-stage widths of 3 um and 3.5 um, and the tank died at 3.8 um. The swing was
  set by the amplifier's systematic offset, not by the reference, because its stages gain
  only about 10 each at these lengths.
- A current-mode rectifier (two PMOS at 5.6 uA, cascoded to match their diode reference,
  against an NMOS sink of twice the rectifier bias) drives the gate of a PMOS pair that
  steers a copy of the f0 current (75% of the Q full scale at most) into ``vq``. Its
  control node has only about 100 kohm, so the loop is proportional. It settled within
  60 to 80 ns at 48 mV (tt, f0 code 25, 2.360 GHz, -3.7%), 40 mV (ss_cold, f0 code 26,
  2.357 GHz, -3.5%) and 58 mV (ff_cold, f0 code 13, 2.306 GHz, -5.3%). At ss_hot the
  control node rests near half boost with a dead tank, so the tank died after the first
  overshoot on f0 code 44 and never started on f0 code 63.

- The same rectifier with a cascoded sink, whose cascode is biased from a diode stack so
  that the sink and its reference see the same drain voltage, makes the control node an
  integrator. The boost pair became an NMOS pair steering a copy of the f0 current (75% of
  the Q full scale at most) into a PMOS mirror on ``vq``. With a sink 5% above the
  rectifier bias it settled at 48 mV at tt (f0 code 25, 2.363 GHz, -3.6%), 120 ns after
  ``boost_en``. The tank started only after 60 to 80 ns, and at ss_hot on f0 code 63 it
  never started. The cause is the order in which the loop's own bias comes up: the
  rectifier's PMOS side is biased about 15 ns before the sink's diode stack, so the
  control node winds up towards minimum boost while the tank is still dead, and the 5%
  excess of the sink then needs over 100 ns to pull it back.

- Holding the control node at maximum boost until the sink's cascode bias is up (a
  skewed inverter on that bias drives a clamp) brought the start at tt to about 35 ns and
  the settling to 80 ns, again at 48 mV. At ss_hot on f0 code 63 the tank still did not
  start within 150 ns, because the largest boost this stage delivers is below the first
  cut's 60% of full scale there, with the tail of its NMOS pair close to the triode region.

The next attempt keeps this rectifier, which is ratio-defined, with the start-up clamp,
and gives the boost pair the headroom to pass the full 75% of full scale at ss_hot.
A set point near 37 mV needs the sink about 3% above the rectifier bias. Mismatch of the rectifier has not been
run, and neither has the amplitude-present flag.

Code ends with the fixed boost
------------------------------

The ``testends`` bench runs test mode on ``filter_core`` at f0 codes 0 and 63, with
``boost_en`` and ``div_en`` stepped from sources at 5 ns and the same seeded source noise as
``testmode``, for 150 ns at a 5 ps step. Swing, f_osc and the 90% start time are read over
120 to 150 ns, and the pull is taken against the filter-mode f0 at the Q code nearest Q 8
on the same f0 code. With the first cut's fixed boost it read (schematic, ``signoff sim``
of ``testends`` at each corner, first cut's Q cell):

=========  =======  ===========  ==========  ========  =======  ========
Corner     f0 code  filter f0    f_osc       swing     pull     start
=========  =======  ===========  ==========  ========  =======  ========
tt         0        1.472 GHz    1.009 GHz   145 mV    -31.4%   12.4 ns
tt         63       3.388 GHz    2.603 GHz   210 mV    -23.2%   6.5 ns
ss_hot     0        1.225 GHz    0.900 GHz   147 mV    -26.5%   21.3 ns
ss_hot     63       2.755 GHz    2.640 GHz   98 mV     -4.2%    38.2 ns
ss_cold    0        1.461 GHz    0.920 GHz   141 mV    -37.1%   9.5 ns
ss_cold    63       3.334 GHz    2.967 GHz   141 mV    -11.0%   14.5 ns
ff_cold    0        1.788 GHz    1.171 GHz   136 mV    -34.5%   8.2 ns
ff_cold    63       4.084 GHz    2.980 GHz   200 mV    -27.0%   3.4 ns
=========  =======  ===========  ==========  ========  =======  ========

The tank starts at both ends at every corner, but the pull is far outside the budget
everywhere except on the top code at ss_hot, where the boost only just lifts G1 above gX.
That case is also the slowest start, so the amplitude loop must be checked there first.
One corner took 6.5 to 8.9 CPU-minutes, most of it in the AC runs of the Q code search.

The counting transient now stops at 420 ns with a 10 ps step, in place of 460 ns at 5 ps.
At tt it read 22 counts, f_osc 1.784 GHz, a swing of 179 mV and a start of 6.1 ns, the
same as the first cut's run, in 15.4 CPU-minutes (schematic, ``signoff sim`` of
``testmode`` at tt, first cut's Q cell).

Amplitude loop, detector and integrator
---------------------------------------

A fourth attempt was drawn as a cell of its own, ``amp_loop``, which took the place of
the fixed boost leg (``XMqt``, ``XMsqt``) and sourced the boost into ``vq``. Because it
lets the tank die at ss_hot on the top f0 code (below), it was not kept: the netlist
still has the fixed boost, and the cell and its probe deck are not in the tree. Its
parts were:

- A detector of two NMOS units (1 um / 0.13 um) whose gates are coupled to xp and xn
  through 14 fF of cap_cmim and biased from vbd through 80 um of rppd. Their drains are
  joined, so the summed current rises with the swing. Four units of the same size, fed
  with about 7 uA from ``vpf``, set vbd.
- A reference of two units on vbd. The detector and the reference each sit under an NMOS
  cascode whose gate comes from a wide diode stacked on vbd, so all units see the same
  drain voltage.
- A PMOS mirror (2.03 um into 2.0 um, 1 um long) that copies the detector current into
  the integrator node ``int``, against the reference sinking from it. The loop therefore
  holds the detector 1.5% above its idle current. ``int`` has 200 kohm of rppd in series
  with 24 fF to ground for the zero.
- A boost PMOS (16 um / 0.13 um) from ``int`` to ``vq``, in series with a limit device on
  ``vpb`` (7 um / 0.3 um, about 0.6 of the Q full scale at any f0 code). In filter mode
  ``int`` is held at vdd, so the boost is off, and the integrator capacitor is held at
  ground, so the boost is at its limit when test rises.
- A flag inverter on ``int`` and a NAND gate, so that ``div_clk`` is the divider output
  gated by the flag.

Every bias in the cell comes from ``vpf`` or ``vpb`` through mirrors, so the cell has no
self-biased leg and no start-up device. Besides the boost it draws about 13 uA at tt in
test mode (four bias units, the detector, the reference and the mirror diode at about
1.6 uA a unit) and nothing in filter mode.

The detector is much weaker than planned. With the coupling capacitor at 14 fF the gate
sees 0.72 of the swing at X, and the summed current rises by only 1.1% at 20 mV a side
(40 mV differential) at 3 uA a unit and by 2.2% at 0.9 uA a unit (tt, detector alone
driven by ideal sines at 2.5 GHz). The units run in moderate inversion, and the
weak-inversion figure of about 8% at 20 mV is not reached. At these levels the drain
voltage of the reference matters. Its cascode leaves saturation below ``int`` of about
0.45 V, and between 0.5 V and 0.7 V its current still moves by 1.3 to 2%, as much as the
signal.

Loop runs
---------

Each run was a probe deck of that cell (schematic, filter_core, 150 ns at a 5 ps
step, seeded source noise as in ``testends``). Swing is the peak differential voltage at
X over 120 to 150 ns, and "end" gives the swing and ``int`` at 140 to 150 ns.

=====  ==========================================  =======  ====  =======  ===============
Run    Change                                      Corner   Code  Swing    End
=====  ==========================================  =======  ====  =======  ===============
1      units 2/0.5 um, no cascodes, 600 fF         tt       25    101 mV   96 mV, 331 mV
1                                                  ss_hot   63    42 mV    31 mV, 215 mV
2      cascodes, mirror 19:18 fingers, no limit    tt       25    773 mV   443 mV, 819 mV
2                                                  ss_hot   63    189 mV   189 mV, 171 mV
3      single-device mirror, limit on vpb          tt       25    111 mV   110 mV, 265 mV
3                                                  ss_hot   63    138 mV   136 mV, 244 mV
4      double bias, 24 fF and 200 kohm             tt       25    108 mV   107 mV, 372 mV
4                                                  ss_hot   63    120 mV   116 mV, 339 mV
5      units 1/0.13 um, mirror 1%, small boost     tt       25    46 mV    45 mV, 620 mV
5                                                  ss_hot   63    2 mV     dead, 455 mV
6      int held at vdd in filter mode, no switch   tt       25    33 mV    26 mV, 643 mV
6                                                  ss_hot   63    3 mV     dead, 463 mV
7      boost 16 um, mirror 1.5%                    tt       25    52 mV    46 mV, 710 mV
7                                                  ss_hot   63    35 mV    35 mV, 523 mV
8      reference and mirror three times, boost 8   ss_hot   63    86 mV    86 mV, 439 mV
8                                                  ff_cold  0     88 mV    88 mV, 448 mV
=====  ==========================================  =======  ====  =======  ===============

- Runs 1 to 4 were too slow. The first mirror had 37 fingers of 2 um length, and its
  gate charged from the detector's few microamperes for over 100 ns. Without the limit
  device the boost at tt reached 4.5 times full scale and the tank ran at 0.22 GHz.
- In runs 5 and 6 the loop killed the tank at ss_hot on code 63. With no swing, ``int``
  rests where the reference cascode leaves saturation (0.45 V), and at ss_hot the boost
  there was too small to restart the tank. The wider boost device of run 7 keeps the
  boost at its limit at that point, and the tank recovers.
- Run 7 starts in 18 ns at tt and 32 ns at ss_hot, but at 150 ns neither has settled.
  At tt the swing is still falling (46 mV), and at ss_hot it is recovering from a dip to
  20 mV (35 mV). The net current into ``int`` near the set point is a few tens of nA.
- Run 8 tripled the currents into ``int`` to speed it up, and moved the set point into
  the reference's knee, so the swing stayed near 87 mV.

The ``testends`` bench with the netlist of run 7 read (schematic, ``signoff sim`` of
``testends`` at each corner with the cell in filter_core):

=========  =======  ===========  ==========  ========  =======  ========
Corner     f0 code  filter f0    f_osc       swing     pull     start
=========  =======  ===========  ==========  ========  =======  ========
tt         0        1.624 GHz    1.512 GHz   68.8 mV   -6.9%    24.2 ns
tt         63       3.761 GHz    3.692 GHz   40.3 mV   -1.8%    18.7 ns
ss_hot     0        1.383 GHz    1.330 GHz   50.7 mV   -3.8%    32.3 ns
ss_hot     63       3.150 GHz    3.122 GHz   3.2 mV    -0.9%    27.4 ns
=========  =======  ===========  ==========  ========  =======  ========

The pull is a quarter of the fixed boost's at tt, but code 0 is still outside the 3%
target at both corners, because its swing has not come down by 150 ns. At ss_hot on code
63 the loop kills the tank after the first overshoot, as in runs 5 and 6, so that start
time is read against a dying swing and means nothing. ss_cold and ff_cold have not been
run with the loop, and neither has ``testmode``.

The flag does not work as drawn. A dead tank leaves ``int`` at the reference's knee (0.4
to 0.46 V), and a running tank holds it at 0.52 to 0.71 V. The flag inverter switches
below both, and in runs 5 and 6 the flag read high over a dead tank at ss_hot. A flag needs a detector with a larger signal.

What the loop needs next:

- More detector signal per unit of X loading. A peak-hold follower on the buffer outputs,
  or a detector at Y, which swings about twice as far, would give a set point several
  times above the reference's drain error.
- A reference whose current does not depend on ``int``. The integrator node could be
  moved to a folded node at a fixed voltage, with ``int`` driven from it by a gain stage.
- Mismatch. The detector and reference units are 0.13 um^2, so their current mismatch is
  far above the 1.5% set point. The loop cannot hold its set point under mismatch as
  drawn, and no mismatch run has been made.

Test mode on the extracted core
-------------------------------

In the signoff run of ``make test`` on commit 7700f18 (resonator and Q cell extracted, the
other blocks schematic) ``testmode`` stopped with "done never rose" at tt, ss_cold and
ff_cold, so neither osc_start nor count was measured there. At ss_hot it read a start of
14.2 ns, 1.48 GHz against a filter-mode f0 of 2.44 GHz, a swing of 188 mV and 19 counts
(ratio 7.1). The tank swings X to about 0.9 V
differential (0.92 V at tt, 0.95 V at ss_cold, 0.88 V at ff_cold over 300 to 320 ns), no
count is taken, and the counter's timeout would end after the run's 420 ns. The cause is
the fixed boost leg: the Q DAC was halved in the second cut of the Q cell and its full
scale then raised by 9% for the extracted cell, but the boost leg (``XMqt``, 14 um) was
left as it was, so it now adds about 1.2 times full scale where the first cut added 0.6.
The amplitude loop remains the real fix.

Size of the fixed boost
-----------------------

Until the loop is built, the fixed boost leg was cut down to the smallest width that
starts the tank at the centre code with some margin. Each width was run with the
``testends`` bench changed to the centre codes only (a scratch copy, not kept), resonator
and Q cell extracted, with ``signoff sim ... testends --corner C --samples 0`` on commit
5efb54d with ``XMqt`` edited:

========  =========  ========  ==========  =======  ========
``XMqt``  Corner     Swing     f_osc       Pull     Start
========  =========  ========  ==========  =======  ========
7 um      tt         135 mV    1.812 GHz   -25.7%   15.3 ns
7 um      ff_cold    117 mV    1.723 GHz   -28.2%   12.3 ns
5 um      tt         121 mV    1.999 GHz   -18.0%   17.5 ns
5 um      ff_cold    107 mV    1.898 GHz   -20.9%   14.7 ns
3 um      tt         88 mV     2.233 GHz   -8.4%    30.7 ns
3 um      ff_cold    88 mV     2.103 GHz   -12.4%   20.4 ns
2 um      tt         37 mV     2.392 GHz   -1.9%    128 ns
2 um      ss_hot     81 mV     2.322 GHz   -4.7%    68.3 ns
1.5 um    tt         1.0 mV    dead        --       --
1.5 um    ss_hot     1.8 mV    dead        --       --
========  =========  ========  ==========  =======  ========

Filter-mode f0 was 2.438 GHz at tt, 2.400 GHz at ff_cold and 2.437 GHz at ss_hot. The
threshold lies between 1.5 and 2 um at both corners, and between 2 and 3 um the swing
goes from 37 to 88 mV at tt, which is the steepness the design review predicted for a
fixed boost. We kept 2.5 um, about a fifth of the Q DAC's full scale, as the smallest
width with a margin over the threshold. It is not expected to meet the count row at every
corner.

The counting transient with 2.5 um (``signoff sim ... testmode --corner C --samples 0`` on
commit 4886c6a, resonator and Q cell extracted, logic in d_cosim) read:

=========  ========  ==========  ===========  =======  =====  ========  =====
Corner     Start     f_osc       filter f0    Pull     Count  Expected  Ratio
=========  ========  ==========  ===========  =======  =====  ========  =====
tt         42.9 ns   2.302 GHz   2.438 GHz    -5.6%    29     30.48     0.92
ss_hot     45.0 ns   2.232 GHz   2.437 GHz    -8.4%    28     30.46     1.53
ss_cold    34.2 ns   2.167 GHz   2.448 GHz    -11.5%   27     30.60     2.24
ff_cold    22.0 ns   2.156 GHz   2.400 GHz    -10.2%   27     30.00     1.88
=========  ========  ==========  ===========  =======  =====  ========  =====

The swing at X over 250 to 300 ns was 71 mV at tt, 110 mV at ss_hot, 99 mV at ss_cold and
81 mV at ff_cold. The tank starts inside 100 ns at every corner, so osc_start is met. The
count row is met at tt only. The bench now stops when done rises, which at these corners
took 21 to 24 minutes a run in place of about 35.

At the code ends with the same boost (``signoff sim ... testends --corner C --samples 0``
on commit 4886c6a, extracted core, 150 ns a code):

=========  =======  ===========  ==========  ========  =======  ========
Corner     f0 code  filter f0    f_osc       swing     pull     start
=========  =======  ===========  ==========  ========  =======  ========
tt         0        1.428 GHz    1.303 GHz   66.8 mV   -8.8%    52.7 ns
tt         63       3.351 GHz    3.251 GHz   60.8 mV   -3.0%    43.5 ns
ss_hot     0        1.210 GHz    --          8.8 mV    --       --
ss_hot     63       2.798 GHz    --          3.5 mV    --       --
ss_cold    0        1.469 GHz    1.309 GHz   69.0 mV   -10.9%   50.8 ns
ss_cold    63       3.405 GHz    3.253 GHz   80.7 mV   -4.5%    84.3 ns
ff_cold    0        1.710 GHz    1.434 GHz   82.4 mV   -16.2%   20.7 ns
ff_cold    63       3.982 GHz    3.930 GHz   26.4 mV   -1.3%    107 ns
=========  =======  ===========  ==========  ========  =======  ========

At ss_hot the tank is still growing from the noise at 150 ns at both ends, so neither
frequency nor start means anything there, and at ff_cold the top code is still growing
at 107 ns. A boost that starts the tank at the centre code with margin is therefore too
small at the ends at ss_hot, while it already pulls code 0 by 16% at ff_cold.

Amplitude loop with a sampled idle current
------------------------------------------

A fifth attempt cancels the detector's idle current with a sampled copy of itself, so
that the mismatch and drain errors of the detector and its reference drop out and only a
small deliberate current sets the swing. It was drawn as the cell ``amp_loop`` in
``filter_core``, in place of the fixed boost leg (``XMqt``, ``XMsqt``). Because the
divider did not count at the swing it holds (below), it stayed out of the netlist until
the limiter from X was built (last section). Its probe deck is
``benches/probe/testmode_loop.tcl``. The cell:

- Detector. Two NMOS units (4 um / 0.13 um, two fingers) with their gates coupled to xp
  and xn through cap_cmim (3 um x 3 um) and biased from vbd through 80 um of rppd. Their
  drains are joined under a long NMOS cascode (0.5 um / 2 um), whose drain is the
  integrator node ``int``. Two units of the same size set vbd from about 4 uA of ``vpf``,
  so each detector unit idles near 2 uA.
- Memory. A PMOS (16 um / 2 um) under a PMOS cascode sources into ``int``. Its gate is
  tied to ``int`` through a minimum PMOS switch while ``boost_en`` is low and is held on
  8 um x 8 um of cap_cmim, so in filter mode it sources exactly the current that ``int``
  sinks.
- Set point. A stack of 19 units (2 um / 0.13 um) on vbd sinks from ``int`` through a
  switch that is on only in filter mode. The memory stores the idle current plus this
  current, and in test mode the loop holds the detector that far above its idle current.
- Integrator and steering. ``int`` carries 4 um x 4 um of cap_cmim in series with 300 um
  of rppd. A PMOS at the memory's density (2 um / 2 um) on ``int`` feeds an NMOS diode,
  and an eight-times mirror of that diode sinks current from ``vq``.
- Boost. A limit device on ``vpb`` (2.8 um / 0.3 um, about a quarter of the Q full scale
  at any f0 code) sources into ``vq`` through a PMOS switch. At the start the sink takes
  about 4 uA, so the boost is near its limit. Because the sink acts on ``vq`` itself, the
  loop can also take the G1 tail below full scale where full scale alone oscillates
  (ff_cold). In filter mode the switch and the steering PMOS are off.

Two points depart from the concept we started from. The detector drains sit on ``int``
directly, with the memory on the PMOS side, so the idle current is stored without a
mirror and its mismatch. With that polarity a larger swing pulls ``int`` down, so the
boost is taken away by a sink that grows as ``int`` falls. The set point is sampled with
the idle current and switched off afterwards, which needs no PMOS copy of a small current.
Every bias comes from ``vpf`` or ``vpb`` through mirrors, so the cell has no self-biased
leg.

The detector units were sized from DC sweeps of one device at the four corners (model
curves of the kit at 0.7 V of drain, 14 mV peak at the gate, averaged over a cycle):

=========  ==============  ==============  ==============
Corner     2/0.13 at 1 uA  2/0.13 at 0.1   4/0.25 at 0.25
=========  ==============  ==============  ==============
tt         2.93%           3.78%           4.34%
ss_hot     2.57%           3.28%           3.34%
ss_cold    4.37%           7.03%           7.46%
ff_cold    3.73%           5.28%           6.59%
=========  ==============  ==============  ==============

Deep in weak inversion the gain is larger but spreads 2.2 to 2.4 times from ss_hot to
ss_cold, which moves the swing 1.5 times at a fixed set point. At 1 uA for 2 um the
spread is 1.7, or about 1.3 in swing. The set point is a fixed fraction of the idle
current and has no temperature slope of its own.

Loop runs
~~~~~~~~~

Each run is ``tclsh benches/probe/testmode_loop.tcl CORNER CODE`` (schematic, filter_core,
150 ns at a 5 ps step, seeded source noise as in ``testends``). Swing is the peak
differential voltage at X over 120 to 150 ns in mV, the pull is taken against the
filter-mode f0 at the Q code nearest Q 8, and start is the 90% start time in ns. The
centre codes are now 9 at tt and ss_cold and 16 at ss_hot.

The first seven runs drove the boost PMOS's gate from a common-source stage on ``int``
with a current-source load (detector units 2 um, idle 2 uA):

===  ===================================  ======  ====  ======  =======  =====  ========================
Run  Change                               Corner  Code  Swing   Pull     Start  Swing 20-150 ns
===  ===================================  ======  ====  ======  =======  =====  ========================
1    no series RC, stack 17 x 2 um,       tt      21    87.6    -4.00%   21.1   hunts 12 to 95
     stage 4 um, limit 2.8 um             ss_hot  0     57.2    -1.34%   54.3   hunts 1 to 83
2    stage 1 um, limit 4 um,              tt      9     64.8    -3.88%   19.9   100 falling to 44
     10 um cap with 300 um rppd           ss_hot  0     62.6    -6.16%   34.1   99 falling to 52
3    stack 24 x 1 um, 5 um cap            tt      9     88.6    -5.23%   20.7   dead 70 to 120 ns
                                          ss_hot  0     0.9     dead     25.1   dead from 90 ns
4    stack 24 x 1 um, 10 um cap           tt      9     59.3    -1.76%   19.8   hunts 17 to 102
5    as 4, stage 2 um                     tt      9     71.4    -4.19%   18.0   hunts 28 to 104
6    as 4, 600 um rppd                    tt      9     88.3    -2.11%   20.5   hunts 8 to 92
7    as 6, 20 um cap                      tt      9     87.2    -11.0%   20.5   hunts 64 to 92
===  ===================================  ======  ====  ======  =======  =====  ========================

``int`` moved by only 10 to 30 mV while the stage's output crossed the whole boost range,
so the stage acted almost as a comparator against a steep plant, and the loop hunted with
a period of 50 to 60 ns. A larger resistor or capacitor slowed the hunting but did not
remove it.

The mirrored sink replaced the stage from run 8 on:

===  ===================================  =======  ====  ======  =======  =====  ========================
Run  Change                               Corner   Code  Swing   Pull     Start  Swing 20-150 ns
===  ===================================  =======  ====  ======  =======  =====  ========================
8    sink 8 times, 6 um cap, 100 um       tt       9     53.7    -4.67%   17.0   98 falling to 50
     rppd                                 ss_hot   0     34.6    -2.84%   24.7   87 falling to 33
9    sink 16 times, 4 um cap              tt       9     27.9    -1.33%   16.3   dead 70 to 120 ns
10   as 9, memory cascode                 tt       9     1.2     dead     12.9   dead from 70 ns
11   sink 8 times, memory cascode,        tt       9     49.5    -3.79%   16.9   98 falling to 43
     6 um cap, 300 um rppd
12   as 11, 4 um cap                      tt       9     37.0    -2.48%   16.6   98 falling to 31
                                          ss_hot   16    54.4    -3.66%   18.5   116 falling to 49
                                          ss_cold  9     41.6    -3.33%   16.8   40 from 100 ns
13   as 12, sink 16 times                 tt       9     1.9     dead     13.8   dead from 70 ns
14   as 13, 500 um rppd                   tt       9     17.6    -1.49%   15.9   14 to 17
15   as 12, memory 16 um, stage 4 um      ss_hot   16    46.2    -2.69%   18.2   118 falling to 38
16   as 12, detector units 4 um,          ss_hot   16    58.2    -4.42%   18.6   58 from 90 ns
     stack 24 x 2 um, memory 8 um         tt       9     35.8    -2.72%   16.7   36 from 90 ns
                                          ss_cold  9     53.4    -5.08%   17.0   49 to 57
17   as 16, detector cascode 0.5/2 um,    tt       9     41.4    -2.94%   16.7   102 falling to 36
     memory 16 um, stage 2 um             ss_cold  9     28.4    -2.14%   16.4   28 from 90 ns
18   as 17, stack 19 x 2 um               tt       9     43.4    -3.19%   16.8   102 falling to 38
                                          ss_hot   16    57.4    -3.70%   18.5   120 falling to 49
                                          ff_cold  2     59.9    -7.91%   13.2   60, boost gone
19   as 18, sink on vq                    ff_cold  2     30.4    -2.62%   12.8   30 from 100 ns
                                          ss_hot   16    57.0    -3.61%   18.5   119 falling to 48
                                          ss_cold  9     34.0    -2.51%   16.6   dips to 17, 31 to 34
20   as 19, limit 2.8 um                  ss_hot   16    52.1    -3.27%   20.5   108 falling to 45
                                          ss_hot   0     38.2    -3.02%   30.5   64 falling to 33
                                          tt       9     39.7    -2.95%   19.1   91 falling to 37
                                          ss_hot   63    57.5    -2.35%   19.5   153 falling to 51
                                          ss_cold  9     28.9    -1.82%   17.9   dips to 12, 29 at 150 ns
                                          ff_cold  2     28.7    -2.34%   14.3   28 from 100 ns
===  ===================================  =======  ====  ======  =======  =====  ========================

- The sink lets the loop settle instead of hunting. Eight times is the most the loop
  takes: at sixteen it overshoots after the start, the tank dies, and ``int`` then
  recovers only at the set-point current over its capacitance (about 0.5 mV/ns).
- The series resistor carries the large detector current of the start overshoot as a
  proportional step, so it is not stored on the capacitor. At 300 um the approach from
  the start overshoot has no undershoot at tt, but at ss_cold it still has one (runs 19
  and 20).
- In run 16 the swing at ss_hot and ss_cold was far above tt, against the detector's
  gain. The operating point showed why: the detector drains sat at 0.36 V (ss_hot) and
  0.45 V (ss_cold), and ``int`` settled at 0.40 and 0.43 V, so the detector's cascode
  had left saturation. The long, narrow cascode of run 17 puts the drains at 0.17 V
  (ss_hot), 0.19 V (tt) and 0.31 V (ss_cold), and ss_cold then settled at 28 mV as the
  detector's gain predicts.
- ``int`` falls 120 to 190 mV from its sampled level to the settled point, because the
  sink must grow from its start value to most of the limit current. That travel sets the
  settling time (70 to 120 ns) more than the capacitor does.
- In run 18 the full-scale Q code alone oscillated at ff_cold on code 2, at 60 mV with the
  boost already gone and ``int`` still falling. With the sink on ``vq`` (run 19) the loop
  takes the G1 tail below full scale there and settles at 30 mV.

The cell as kept is run 20. It starts the tank within 20 ns (31 ns at ss_hot on
code 0) and settles without hunting, but it does not yet meet the targets everywhere:

- The settling is too slow for the slow corners. At ss_hot on codes 16 and 63 the swing is
  still falling at 150 ns (45 and 51 mV over the last 10 ns), after a start overshoot of
  108 and 153 mV. At ss_cold it undershoots to 12 mV at 100 ns and has only recovered to
  29 mV at 150 ns. tt settles at 37 mV, ss_hot on code 0 at 33 mV and ff_cold at 28 mV.
- Over 120 to 150 ns the swing reads 28.7 to 57.5 mV against 30 to 45 mV, and the pull
  -1.8% to -3.3% against about 3%.
- The slow tail is the travel of ``int``. The sink starts at a fixed current while the
  limit follows the f0 code, so at ss_hot on the upper codes the sink must grow five to
  ten times. A steering pair that splits the limit current itself between ``vq`` and
  ground, with its reference from a replica of the memory, would make the travel the same
  on every code. That is the next step.

Two mismatch seeds at tt on code 9 (``tclsh benches/probe/testmode_loop.tcl tt 9 SEED``,
schematic) read 42.3 mV (seed 1, pull -3.38%, 38.2 mV over the last 10 ns) and 48.6 mV
(seed 2, pull -3.78%, 42.6 mV and still falling), against 39.7 mV and 36.6 mV nominal.
Neither had settled by 150 ns, so the set point's spread under mismatch cannot be read
from them yet.

The counting transient with the cell in ``filter_core`` and no fixed boost
(``signoff sim ... testmode --corner C --samples 0`` on commit 149fb3d, which merges the
branch into commit d6be870, resonator and Q cell extracted, logic in d_cosim) read:

=========  ========  ==========  ===========  =======  =====  ========
Corner     Start     f_osc       filter f0    Pull     Swing  Count
=========  ========  ==========  ===========  =======  =====  ========
tt         34.4 ns   2.392 GHz   2.429 GHz    -1.49%   26 mV  0
ss_hot     36.3 ns   2.408 GHz   2.447 GHz    -1.61%   38 mV  0
ss_cold    24.2 ns   2.410 GHz   2.438 GHz    -1.16%   34 mV  0
ff_cold    15.6 ns   2.452 GHz   2.487 GHz    -1.44%   25 mV  0
=========  ========  ==========  ===========  =======  =====  ========

Over the longer run the loop holds X at 25 to 38 mV (over 250 to 300 ns) and the tank
within 1.2 to 1.6% of its filter-mode f0 at every corner, inside the 1.5% budget at three
of them, so the loop does what the frequency budget asks. No count arrives at any corner,
because the divider, fed from the buffer outputs, does not divide at that swing. Its
block bench at 2.44 GHz (``benches/blocks/divider_tb.sp`` with the amplitudes changed,
schematic) divides at 30 mV peak differential at tt but not at 20 mV, and at ss_hot not
even at 30 mV. The buffer's followers pass less than the swing at X. This is finding R3
of the design review, and the limiter driven from X, sized for 12 mV peak with offset
cancellation, is what the loop needs before it can replace the fixed boost. With the
filter-mode current the cell adds 8 uA at tt (3.764 mA in all, ``centre`` at tt on the
same netlist, NF 14.04 dB).

Not run on this cell: seeds 3 to 5 (``make probe-testmode-seeds``), the set-point step
(``make probe-testmode-step``), the code ends on the extracted core, and the rows other
than ``centre`` and ``testmode``. The amplitude-present flag and the limiter are not
built.

Limiter from X, the loop in the netlist and the amplitude-present flag
----------------------------------------------------------------------

The divider now takes X itself, through a limiter of its own, and the sampled-idle loop
of the previous section replaces the fixed boost in ``filter_core`` (commit 3a3ef21
merges it).

Limiter (cell ``lim_x``)
~~~~~~~~~~~~~~~~~~~~~~~~

AC runs of the first cut's limiter (``div_amp``, schematic, driven through 200 ohm as in
its block bench) gave a gain from the source to the CML divider's clock of 6.1 at
2.44 GHz at tt and 4.4 at ss_hot, 1.5 to 2.4 a stage: a resistor-loaded pair at 1.08 V
has only some 0.3 V of drop to spend, and the next stage's gate sets the pole. To reach
a few hundred millivolts from 12 mV peak at X at the top-code frequency, the limiter
needs a gain near 20 there. Scratch decks (schematic, four corners) compared:

- Self-biased CMOS inverters with a feedback resistor, AC-coupled: at 1.08 V and
  -40 C they idle near 2 uA and give a gain of 0.5 a stage at 2.44 GHz. Rejected.
- Resistor-loaded NMOS pairs with ideal tails, 2 to 8 um, 0.2 to 0.4 mA, 0.25 or 0.35 V
  of drop: 1.1 to 2.1 a stage at 3.4 GHz. With a 4 um pair at 0.4 mA, a cross-coupled
  NMOS pair across the loads with 0.1 to 0.3 mA of its own raises this to 1.95 to 2.65.

``lim_x`` is four such stages on the ``idiv`` line: stage 1 at half size (4 um pair,
0.2 mA) to keep the gate at X small, stages 2 to 4 with 8 um pairs at 0.4 mA, cross pairs
at half the current, rppd loads of about 1 kohm (0.26 V of drop at ss_cold, 0.12 V left
on the tail). Its input takes X through 2.6 um x 2.6 um of cap_cmim (about 10 fF, about
5 fF in series at each side of X), biased through 40 kohm of rppd. The offset loop feeds
each output back to the opposite input through 270 kohm of rhigh and a 0.5 pF cap_cmim
across the two lines, so the differential pole is near 0.6 MHz while the common mode of
the feedback lines follows the outputs at once (a first version with the capacitors to
ground left the inputs' common mode 0.25 V high for hundreds of nanoseconds). The DC gain
of the four stages divides the input offset, and ``div_amp`` follows through its own
coupling capacitors, so its built-in offset now sets only the resting state with no
input. The limiter draws tail current only while ``idiv`` runs, that is with div_en high:
the divider block takes 2.7 to 3.9 mA then, against 1.0 to 1.4 mA before.

The block bench (``make probe-divider``, ``benches/blocks/divider_tb.sp`` now driven at X
through 200 ohm at the four corners, schematic, edges counted over 40 to 104 ns) gives no
failure at any corner: at 12 mV and 100 mV peak at X, at 1.2 and 2.44 GHz and at the
corner's top-code frequency, the edge count is within one of f/16 and the ratio of the
input to div_clk is 16.00; with no input there is no div_clk edge, and disabled the
block draws under 0.1 uA.

=========  ==========  ============  ===========  ============  ==============
Corner     Top code    Edges at top  Ratio at     Resting       Current while
           frequency   (12 mV)       top (12 mV)  clock         enabled
=========  ==========  ============  ===========  ============  ==============
tt         3.35 GHz    14 of 13.4    16.00        55.5 mV       3.3 to 3.4 mA
ss_hot     2.80 GHz    11 of 11.2    16.00        41.4 mV       2.7 to 2.8 mA
ss_cold    3.41 GHz    13 of 13.6    16.00        53.0 mV       2.7 to 2.9 mA
ff_cold    3.99 GHz    16 of 16.0    16.00        61.9 mV       3.8 to 3.9 mA
=========  ==========  ============  ===========  ============  ==============

The top-code frequencies are those of the datasheet's f0 table (extracted core). The bench
holds the amplitude-present gate open, so its div_clk shows the chain itself.

Amplitude-present flag
~~~~~~~~~~~~~~~~~~~~~~

A flag that gates div_clk was tried in four versions (scratch decks and
``tclsh benches/probe/testmode_loop.tcl``, schematic, and the counting transient):

1. Source-follower rectifier on the limiter's outputs against the same pair on the offset
   loop's low-passed lines, with a built-in threshold: the rectified level rose only 12 to
   16 mV for 30 mV peak at X at ss_hot, under the 26 to 30 mV threshold. Dropped.
2. The same on the post-amplifier's outputs, with a low-passed reference: the followers
   loaded the CML clock enough that the divider counted 24 and 28 in place of 16, and the
   reference lagged the clock's common mode by 20 to 57 mV. Dropped.
3. A comparator of the loop's integrator node ``int`` against the memory's held gate
   ``mg``, opening a clock gate (a NAND and an inverter) after the last TSPC stage: the
   comparator's gate charge moved ``mg`` when boost_en rose, which changed the stored
   idle current, and at tt on the centre code the swing settled at 63 mV with a pull of
   -6.9% (against 40 mV and -3.0% without it). Dropped.
4. The same comparator against a sample of ``int`` of its own (commit 0590535): the loop
   was as before on the schematic at tt (42.2 mV, -3.17%, the flag up at 74 ns), but in
   the counting transient on the extracted core the counts fell to 0 (tt), 25 (ss_hot),
   21 (ss_cold) and 27 (ff_cold), and in the set-point step at ss_hot on code 0 the flag
   never rose. The cause is in the concept: at equilibrium the detector's excess current
   equals the set point whatever the swing, and the level of ``int`` is set by the boost
   that the corner and code need, so ``int`` below its sample is no measure of the
   amplitude. Removed from the netlist.

A flag needs the detector's excess current itself (a second detector against half the
set point), which is not built; the row divider_mismatch in ``signoff/pending`` says so.

Loop damping
~~~~~~~~~~~~

The counting transient on commit 28acb68 (loop, limiter, no flag; ``signoff sim ...
testmode --corner C --samples 0``, extracted core) counted right at three corners but not
at ss_cold, where the loop hunted: the swing (peak differential at X over 20 ns) went

=========  ======================================================================
Corner     Swing at X in mV, from 20 ns in steps of 20 ns
=========  ======================================================================
tt         0.6, 9, 37, 51, 48, 42, 37, 32, 30, 29, 25, 25, 24, 24, 24, 25, 25, 24
ss_hot     0.5, 6, 80, 94, 79, 63, 47, 39, 34, 31, 32, 32, 34, 35, 35, 35, 34, 34
ss_cold    0.6, 66, 82, 30, 10, 5, 2, 3, 3, 3, 4, 9, 17, 31, 33, 26, 18, 10
ff_cold    1.5, 70, 61, 48, 37, 30, 27, 23, 23, 22, 23, 22, 23, 22, 23, 23, 23, 22
=========  ======================================================================

with counts 30, 30, 26 and 30 (ratios 0.32, 0.28, 2.85, 0.59). Five variants of the cell
were run at ss_cold on the centre code for 400 ns (``testmode_loop.tcl`` with the stop
time raised, schematic); swing and pull are taken over 350 to 400 ns:

=========================================  ==========  =======  ========================
Variant                                    Swing       Pull     Swing after the start
=========================================  ==========  =======  ========================
as kept (300 um zero, 4 um cap, sink x8)   22.4 mV     -1.66%   dips to 13.5 at 100 ns
integrator cap 8 um x 8 um                 21.6 mV     -1.67%   falls smoothly to 20
zero resistor 600 um                       21.9 mV     -1.68%   falls smoothly to 20
sink mirror x4                             34.0 mV     -2.77%   falls smoothly to 34
boost limit 2.0 um                         17.2 mV     -1.48%   dips to 12.1 at 120 ns
=========================================  ==========  =======  ========================

The 600 um zero resistor keeps the integrator's speed and damps the approach, and it is
the change made. The schematic dips far less than the extracted core. On the extracted
core, with the 600 um resistor (commit 0590535, which also carried the flag of version 4),
the swing at ss_cold dipped to 10.8 mV at 140 ns and then held 14 to 21 mV in place of
dying, and tt, ss_hot and ff_cold settled at 24 to 35 mV as before. The counts of that
run are the flag's (above). The signoff run of ``make test`` on commit fb86259 (the
600 um zero, no flag, extracted core) counted 30, 29, 30 and 30 at tt, ss_hot, ss_cold
and ff_cold (ratios 0.32, 0.90, 0.37, 0.59), with X at 27.1, 33.6, 22.0 and 22.2 mV and
the tank 1.64, 1.70, 1.19 and 1.46% below its filter-mode f0, so the count row is met at
every corner.

Code ends with the loop
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/narrow_gyre.toml testends --corner C --samples 0`` on commit 28acb68
(loop with the 300 um zero, extracted core, boost_en and div_en from sources at 5 ns,
150 ns a code). Swing is the peak differential voltage at X over 120 to 150 ns:

=========  ======  ============  =========  ============  ==================================
Corner     Code    Filter f0     Swing      Pull          Envelope
=========  ======  ============  =========  ============  ==================================
tt         0       1.416 GHz     3.0 mV     -0.76%        peaks 5.7 mV at 30 ns, then 3
tt         63      3.323 GHz     36.1 mV    -1.60%        settles from 42 mV
ss_hot     0       1.199 GHz     1.0 mV     (no start)    never above 1.5 mV
ss_hot     63      2.773 GHz     1.1 mV     (no start)    never above 1.5 mV
ss_cold    0       1.456 GHz     20.4 mV    -1.67%        rising slowly from 12 mV
ss_cold    63      3.376 GHz     32.8 mV    -1.07%        still rising at 150 ns
ff_cold    0       1.694 GHz     22.7 mV    -1.61%        75 mV at 20 ns, falls to 19
ff_cold    63      3.950 GHz     1.9 mV     (no start)    never above 3 mV
=========  ======  ============  =========  ============  ==================================

The run at ss_hot on commit 0590535 (600 um zero) read the same (1.0 and 1.1 mV). The
loop's start boost (the 2.8 um limit, about a quarter of the Q full scale) does not start
the extracted tank at three of the eight code ends within 150 ns; the schematic started
code 0 at ss_hot in 31 ns (run 20 above). The start boost has to grow at the code ends
without raising the overshoot at the centre, which is open.

Set-point step
~~~~~~~~~~~~~~

``make probe-testmode-step`` (20 nA less set point at 150 ns, ss_hot, schematic, run on
commit 0590535, whose loop is that of the netlist apart from the flag's comparator): on
code 0 the swing was 39.4 mV at 120 to 150 ns and 12.4 mV at 270 to 300 ns, with an
excursion 194% of the late value; on code 63 it was still settling from 78.1 mV at
150 ns to 42.3 mV at 300 ns. The loop's stability over the envelope response is
therefore not shown.

Fast transistors, 1.08 V and 85 C
---------------------------------

The counting transient at ff, 1.08 V, 85 C (``signoff sim benches/crossings/crossings.toml
testmode_low``, ``testmode_centre`` and ``testmode_high --corner ff_hot_low`` on commit
e387763, extracted core, logic in d_cosim) never started the tank at f0 codes 28, 37 and 49.
X stood at 0.86, 0.55 and 0.49 mV when the seeding noise stopped, and the counter timed out
with a count of 0.

Cause
~~~~~

``make probe-testmode-window`` measures G1 / gX at full scale in filter mode and, on a copy
of the cells without the loop's sink, with the loop's whole boost in test mode. On the
landed loop (2.8 um limit) at ff, 1.08 V, 85 C it read:

========  =============  ==========  ================
f0 code   crossing f0    full scale  with whole boost
========  =============  ==========  ================
27        2.16 GHz       0.875       0.998
37        2.41 GHz       0.874       0.993
48        2.65 GHz       0.871       0.985
========  =============  ==========  ================

so even with the sink off the tank's net conductance stayed positive. At tt the same boost
reached only 1.021 to 1.037. The boost adds about 13% to G1 for 25% more tail current,
because G1 grows with about the 0.57th power of the tail current here.

A larger limit alone did not mend the count, because the loop could not take the extra
boost back at that crossing:

- The detector drains sat at 68 mV there, under 4 kT/q, since the cascode gate sat one
  Vgs of a wide device above vbd, and vbd is lowest at ff and 85 C. The detector's gain fell and the loop
  held X at 98 mV with a 5.6 um limit (probe below), and the counting transient counted
  25, 27 and 32 (ratios 1.60, 2.15 and 1.04).
- The integrator node is not a perfect integrator. A DC sweep of int in test mode with the
  memory gate held at its sampled level (scratch deck on variant 8 below, ff, 1.08 V, 85 C)
  gave a net current into int that grows by about 0.4 nA per mV as int falls, against a set
  point of 41.5 nA:
  the memory cascode ran in its linear region (its drain followed int), and the detector
  current falls with its drain voltage. A larger boost needs a larger sink, so int travels
  further and the held swing grows with the limit.
- A stronger sink (16 times the steering current in place of 8) shortens that travel, but
  the start overshoot at ss_cold (about 126 mV) then drives the sink far past its settled
  value and the tank dies at about 50 ns, with int recovering only at the set-point current.

Attempts
~~~~~~~~

Each variant was a scratch copy of ``amp_loop`` run with the deck of ``make
probe-testmode-core`` (filter_core, boost_en and div_en stepped at 5 ns, the counting
bench's seeded noise for 30 ns, trapezoidal at 12 ps, 300 ns, extracted core) at the f0
code nearest 2.44 GHz, or 2.7 GHz where marked. Swing (peak differential mV at X) and pull
are read over 250 to 300 ns.

===  ===============================================  ============  ============  ============  ============
#    Change from the landed loop                      ff, 1.08 V,   ss_hot        ss_cold       tt
                                                      85 C
===  ===============================================  ============  ============  ============  ============
0    none                                             no start (1)  34.1, -1.84%  19.3, -1.27%  26.0, -1.78%
1    limit 5.6 um                                     98.6, -8.26%  53.2, -2.79%  not run       38.8, -2.55%
2    limit 4.2 um                                     66.6, -4.21%  43.6, -2.26%  24.2, -1.55%  not run
3    as 2, detector cascode 0.5/1 um                  55.9, -3.29%  42.7, -2.21%  24.1, -1.53%  not run
4    as 3, sink 16 times                              28.4, -1.72%  38.4, -1.94%  dies          25.9, -1.80%
5    as 4 with integrator 6 or 8 um, zero 150, 300,   27.6 to 38.8  33.6 to 41.4  dies          26.0 to 30.2
     900 or 1200 um, or a sink capped near the limit                or dies
6    as 2, detector drains on a replica over rppd,    42.3, -2.38%  42.7, -2.21%  23.5, -1.51%  32.0, -2.12%
     sink 8 times
7    as 6, sink 12 times                              24.3, -1.58%  37.2, -1.93%  dies          27.7, -1.89%
8    as 6, sink 10 times                              33.8, -1.94%  39.1, -2.04%  27.7, -1.46%  29.6, -1.99%
9    as 8, limit 4.8 or 5.2 um                        49.6, -2.85%  42.4, -2.21%  24.6, -1.37%  not run
                                                      and 55.3,     and 44.9,     and 31.0,
                                                      -3.27%        -2.33%        -1.57%
10   as 8, limit 4.5 um, memory cascode gate 2/2 um   32.3, -1.84%  41.1, -2.14%  25.9, -1.46%  not run
                                                      (2.7 GHz)
===  ===============================================  ============  ============  ============  ============

(1) from the counting run above. "Dies" means that the tank stopped after the start
overshoot and was not back at a settled swing by 300 ns. About twenty variants were run;
the table keeps those that decided the design. Variant 8 met the count at the four locked corners (30 at each) and at the codes
nearest 2.2 and 2.44 GHz at ff, 1.08 V, 85 C (26 and 29), but at the code nearest 2.7 GHz X
stood at 2.58 mV when the seeding noise stopped, under ten times its floor, so the start
row could not be read. Variant 10 is kept.

Fix
~~~

- The boost limit (``Mlim``) is 4.5 um, about 0.4 of the Q full scale, in place of 2.8 um.
- The detector cascode's gate comes from a replica of the cascode at a quarter of its
  current over 320 um of rppd (``Mbc``, ``Mcr``, ``Rc``), so the detector drains sit at
  225 to 255 mV at every corner run, in place of one Vgs above vbd (68 mV at ff, 1.08 V,
  85 C).
  The cascode is 0.5 / 1 um. This adds about 1 uA in both modes.
- The sink mirrors the steering current ten times in place of eight.
- The memory cascode's gate diode (``Mcp``) is 2 / 2 um in place of 0.5 / 4 um, so the
  cascode stays saturated at 1.08 V. In the DC sweep the memory's share of the drift fell
  from 25 to 9 nA over 250 mV of int.

Filter mode does not see the boost, since its switch is off there, so the rows of the
filter are unchanged by the limit.

``make probe-testmode-window`` on the kept loop (extracted core, each crossing with the
passives of the locked corner of its process) gives G1 / gX at the codes nearest 2.2, 2.44
and 2.7 GHz and at both code ends:

=======  =======  ======  ================  ================  ===========  ===========
Process  Supply   Temp.   Full scale        Whole boost       Code 0       Code 63
=======  =======  ======  ================  ================  ===========  ===========
tt       1.08 V   -40 C   0.903 to 0.904    1.079 to 1.085    1.097        1.060
tt       1.08 V   85 C    0.891 to 0.893    1.055 to 1.077    1.065        1.035
tt       1.32 V   -40 C   0.926 to 0.939    1.104 to 1.125    1.150        1.067
tt       1.32 V   85 C    0.924 to 0.927    1.107 to 1.121    1.124        1.091
ss       1.08 V   -40 C   0.930 to 0.932    1.101 to 1.110    1.109        1.063
ss       1.08 V   85 C    0.920 to 0.926    1.059 to 1.105    1.083        1.042
ss       1.32 V   -40 C   0.938 to 0.951    1.114 to 1.135    1.160        1.094
ss       1.32 V   85 C    0.945 to 0.950    1.132 to 1.141    1.134        1.124
ff       1.08 V   -40 C   0.898 to 0.904    1.075 to 1.090    1.103        1.049
ff       1.08 V   85 C    0.871 to 0.875    1.040 to 1.061    1.060        1.017
ff       1.32 V   -40 C   0.938 to 0.954    1.119 to 1.142    1.169        1.067
ff       1.32 V   85 C    0.913 to 0.920    1.095 to 1.113    1.125        1.071
=======  =======  ======  ================  ================  ===========  ===========

The whole boost exceeds the loss at X by at least 4% at the three counted codes of every
crossing, and by 1.7% on the top code at ff, 1.08 V, 85 C. Full scale alone stays at or
under 0.954 at the counted codes and 0.971 on code 0, so the tank decays wherever the sink
has taken the boost back.

Counting transients with the kept loop (``signoff sim ... testmode --corner C --samples
0`` on the four locked corners, and ``testmode_low``, ``testmode_centre`` and
``testmode_high`` of ``benches/crossings/crossings.toml`` at ff_hot_low, each on a scratch
copy of the netlists that is the same as the committed cells, extracted core, logic in
d_cosim):

==============  =======  ========  ==========  ===========  =====  ========  =====
Corner          f0 code  Start     f_osc       filter f0    Count  Expected  Ratio
==============  =======  ========  ==========  ===========  =====  ========  =====
tt              28       16.4 ns   2.391 GHz   2.442 GHz    30     30.52     0.32
ss_hot          44       20.3 ns   2.382 GHz   2.435 GHz    30     30.44     0.27
ss_cold         27       16.9 ns   2.407 GHz   2.447 GHz    30     30.59     0.37
ff_cold         16       12.1 ns   2.430 GHz   2.476 GHz    30     30.95     0.59
ff_hot_low      28       27.0 ns   2.154 GHz   2.198 GHz    27     27.48     0.31
ff_hot_low      37       29.1 ns   2.389 GHz   2.437 GHz    30     30.47     0.29
ff_hot_low      49       36.6 ns   2.649 GHz   2.700 GHz    33     33.75     0.45
==============  =======  ========  ==========  ===========  =====  ========  =====

X held 25 to 42 mV over 250 to 300 ns (41.5 mV at ss_hot, against 33.6 mV with the landed
loop), and the tank ran 1.65 to 2.17% below its filter-mode f0, against 1.19 to 1.70%
before. The larger pull is the price of the larger sink travel. The set-point step, the
code ends with the counting bench, and mismatch have not been run on this loop.
