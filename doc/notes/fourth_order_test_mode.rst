Fourth-order test mode
======================

In the fourth-order core (``filter_core4``) each tank has its own Q reference leg, its own
amplitude loop (``amp_loop``) and its own limiter from X (``lim_x``). The tester pin
``tsel`` chooses the tank that oscillates: low selects tank A, high tank B. Only the
selected tank's Q reference is forced to full scale, and only its loop and its limiter
run. The other tank's Q reference is switched off, which turns its G1 off, so it can
neither start by itself nor return a large swing to the selected tank. Both limiters
reach the one divider through a small CML selector.

Selection circuit
-----------------

The cell ``tank_sel`` holds static CMOS gates that combine ``tsel`` with ``boost_en``
and ``div_en``, and two switches on the divider's tail gate line ``idiv``. Every output
is gated by ``boost_en`` or ``div_en``, so in filter mode all of them are low whatever
``tsel`` is, and the core is exactly as without the cell.

==========================  ======  ======  ======  ======  =========  =========
State                       forcea  offa    forceb  offb    idiva      idivb
==========================  ======  ======  ======  ======  =========  =========
filter mode, any tsel       low     low     low     low     held low   held low
test mode, tsel low         high    low     low     high    idiv       held low
test mode, tsel high        low     high    high    low     held low   idiv
==========================  ======  ======  ======  ======  =========  =========

- ``forcea`` and ``forceb`` force each tank's Q reference leg (``qref``) to full scale and
  are also the ``boost_en`` inputs of the two loops, so a loop runs only with its own
  tank selected. The unselected loop stays in its filter-mode state, sampling its
  detector's idle current.
- ``offa`` and ``offb`` pull the unselected tank's Q reference to ground, which turns its
  G1 off. Each control has its own NOR gate, because the legs sit at opposite tanks.
- ``idiva`` and ``idivb`` are the tail gate lines of the two limiters. Each is passed from
  ``idiv`` through a transmission gate (NMOS and PMOS, 4 um each) and held at ground by a
  small NMOS when its tank is not selected. The line carries no DC current, so the
  switch only adds about 1 kohm in front of some 0.4 pF of tail gates. The NMOS alone
  would pass the diode voltage poorly at ss_cold and 1.08 V.

The selector ``lim_sel`` is two NMOS pairs sized as the limiter's last pair (8 um,
0.4 mA) on one pair of rppd loads. Pair A has its tail on ``idiva`` and pair B on
``idivb``, so the same lines that enable a limiter also choose its half of the selector,
and no further control is needed. The selector's outputs feed ``div_amp`` through its
coupling capacitors as the single limiter did in the second-order divider
(``divider4`` is that divider without its limiter).

We did not tie the two limiters' outputs together. The disabled limiter's last-stage
loads would stay on the shared nodes and halve the active stage's load and swing, and
each limiter's offset loop feeds its outputs back to its own inputs, so tied outputs
would also tie the two offset loops. With the selector each limiter keeps its own
outputs and its own offset loop. The disabled limiter rests with its outputs at vdd and
no current, which is the state that the second-order limiter starts from in every test.

The selector adds one tail of 0.4 mA while the divider runs and nothing in filter mode.
Neither new cell has a self-biased leg: the gates are static CMOS, and the selector's
tails mirror ``idiv``, whose diode is fed from ``vpf``. No start-up device is therefore
needed.

Sequence
--------

The tester counts tank A, then tank B, at the same codes.

1. In filter mode, with ``tsel`` low, raise ``test``. Tank A starts and the logic counts
   as in the second-order version (``done`` 350 to 370 ns after ``test`` rises).
2. Read the count, and lower ``test``.
3. Raise ``tsel``. It acts only through ``boost_en`` and ``div_en``, so it may change at
   any time while ``test`` is low, and never while ``test`` is high.
4. Hold filter mode for the gap (at least 100 ns, see below), then raise ``test`` again
   and read the count of tank B.

The gap is needed because tank B's loop samples its detector's idle current while
``test`` is low and while it is not selected. During tank A's count X_B carries A's
frequency, driven through the coupling stage, so the sample taken then holds the
detector current at that swing. If ``test`` rose again at once, loop B would regulate its
detector that much above a false idle current, and tank B would run at a larger swing
and a larger pull. In the gap tank A dies within a few nanoseconds (G1 back at the filter
Q code), and loop B resamples with X_B quiet. Loop A's memory gate meanwhile shares its
charge with the integrator, as in the second-order loop, which needs about 100 ns of
filter mode before tank A may be counted again. For the same reason ``tsel`` must not
change while ``test`` is high: the newly selected loop would start from a sample taken
while its tank was driven by the other.

The 100 ns is the second-order loop's resampling time and has not been measured on the
fourth-order core. ``testsel4`` holds a re-entry run for it (tank A for 150 ns, then tank
B after each gap in ``TSEL_GAPS``, read against tank B's run from filter mode), which has
not been run to its end.

Block bench of the selector
---------------------------

``make probe-divider-sel`` runs ``benches/blocks/divider_sel_tb.sp`` (schematic): both
limiters, ``tank_sel``, ``lim_sel`` and ``divider4`` with the wire loads of
``filter_core4``, driven at X_A and X_B through 200 ohm each. Each tank in turn is
selected and driven at 12 mV peak differential, while the other is driven at 100 mV on
another frequency, so that a count of the wrong tank would show. Edges are counted over
40 to 104 ns.

=========  ==========  ===============  ===============  ==============  ============
Corner     Selected    12 mV at f_top   12 mV at         Current while   Disabled,
           tank        (edges, ratio)   2.44 GHz         enabled         tsel high
=========  ==========  ===============  ===============  ==============  ============
tt         A           13 of 13.4,      10 of 9.76,      3.81 mA         0.07 uA
                       16.00            16.00
tt         B           13 of 13.4,      10 of 9.76,      3.81 mA
                       16.00            16.00
ss_hot     A           11 of 11.2,      10 of 9.76,      3.15 mA         0.15 uA
                       16.00            16.00
ss_hot     B           11 of 11.2,      10 of 9.76,      3.15 mA
                       16.00            16.00
=========  ==========  ===============  ===============  ==============  ============

f_top is 3.35 GHz at tt and 2.80 GHz at ss_hot, and the unselected tank carried 100 mV
at 2.44 GHz in the first column and at f_top in the second. With no input at either X
there was no div_clk edge, and with ``div_en`` and ``boost_en`` low and ``tsel`` high the
chain drew 0.07 uA (tt) and 0.15 uA (ss_hot) and ``forceb`` stayed at 0 V. Each corner
took 18 to 19 CPU-minutes (tt on commit 0e99caf, ss_hot on commit 1886989, with the same
netlists of the cells in the bench). ss_cold and ff_cold were not run for want of time.

Core in test mode
-----------------

``benches/testsel4.tcl`` runs ``filter_core4`` with ``boost_en``, ``div_en`` and
``tsel`` from sources, on the extracted resonator and Q cell, at the centre codes that
its search finds on the fourth-order response (f0 code 29 and Q code 47 at tt, overall
f0 2.448 GHz, tank A 2.442 GHz and tank B 2.461 GHz from the per-tank AC, commit
0e99caf). It is run through ``make probe-tsel TSEL_BENCH=testsel4``, which writes the
scratch configuration ``build/scratchsel.toml``.

Its first run at tt reached the configuration's 60-minute limit inside the first
transient (tank A, 200 ns at a 5 ps step) and printed only the filter-mode figures
above. The operating points of that run and of a copy with ``tsel`` high agree at every
one of the 638 nodes outside ``tank_sel`` to 1e-4, supply current included, so ``tsel``
changes nothing in filter mode.

Two shorter copies of its decks were then run by hand at a 10 ps step for 130 ns
(same netlist, same codes, same seeded source noise). With ``tsel`` high, tank B did not
start:

==========================  ====================================================
Figure (tsel high)          Value
==========================  ====================================================
swing at X_B, 80 to 130 ns  0.30 mV (0.6, 0.3, 0.2, 0.3, 0.2 mV in 20 ns steps
                            from 20 ns)
swing at X_A, 80 to 130 ns  0.18 mV
div_clk edges               none
loop B                      ``int`` 0.809 V against its held gate 0.781 V, that
                            is at its start boost
loop A                      ``int`` and gate both at 0.781 V, sampling
CPU time                    1409 s for 57509 timepoints
==========================  ====================================================

The selection itself acted: ``forceb`` forced tank B's Q reference, loop B ran and loop
A sampled. Tank B is lossier than tank A at the same code. From the per-tank AC of the
same run, tank B's own section (X_B over X_A) has a Q of 4.5 at Q code 47 and 8.1 at Q
code 63, against 5.9 and 12.7 for tank A (X_A over the source), so full scale plus the
loop's start boost (a quarter of full scale), which starts the second-order tank at the
centre code, is below tank B's loss. The loads at X_B must match those at X_A
(finding F1 of the design review), or the start leg of the plan's test mode at every
code must be built, before tank B can be counted. The copy with ``tsel`` low (tank A)
was stopped unfinished after 33.5 CPU-minutes.

CPU time
--------

The counting bench ``benches/testmode4.tcl`` runs ``narrow_gyre4`` with the logic in
d_cosim through the sequence above (``test`` at 20 ns, down at 400 ns, ``tsel`` up at
402 ns, ``test`` up again after a 100 ns gap), about 940 ns of simulated time at a 10 ps
step. Its first run at tt (commit d9893bc, resonator and Q cells extracted, codes given
as f0 code 29 and Q code 47 to skip the search) was stopped by hand, unfinished, after
27.6 CPU-minutes, so no count from it is recorded here. It cannot be brought under 20
minutes at tt as it stands.

The core's timepoints alone account for more than the budget. Copies of the core's
test-mode deck (commit 0e99caf, tt, 12 ns with the boost step at 5 ns, 5 ps
maximum step, including an operating point of about 7.5 s) took:

=====================================  ==========  ==========  ===================
Deck                                   Timepoints  CPU time    Per timepoint
=====================================  ==========  ==========  ===================
seeded noise a 10 ps sample            6065        168.6 s     27 ms
seeded noise a 20 ps sample            4241        122.0 s     27 ms
no source noise                        2414        85.7 s      32 ms
noise a 10 ps sample, reltol 1e-3      6065        144.0 s     22 ms
=====================================  ==========  ==========  ===================

The copy with ``tsel`` high above (130 ns, 10 ps maximum step, noise a 10 ps sample)
took 57509 timepoints, 4.4 for every 10 ps, at 24.5 ms each.

Each point of the noise source is a breakpoint, after which ngspice cuts the step, so a
noise sample every 10 ps more than doubles the timepoints. ``testmode4`` therefore
carries the noise only over the 60 ns after each rise of ``test``, as a seeded PWL. Even
so, at about 30 ms a timepoint (two extracted Q cells of some 220 devices each, two
resonators, two loops and two limiters), a 10 ps step costs about 3 CPU-seconds per
simulated nanosecond before the divider's edges and the noise windows, so the two
windows alone (about 740 ns) need some 40 CPU-minutes. Each nanosecond of the gap costs
about 3 CPU-seconds, so the 100 ns gap is about 5 of them. A run under 20 minutes would
need the time per point and the number of points each cut by about half, and neither
has been tried.

Counting transient at tt on the second coupling stage
-----------------------------------------------------

``benches/testmode4.tcl`` was brought to the settings of the second-order counting bench
(trapezoidal at a 12 ps step, ``set xtrtol=7``, the source noise as samples 40 ps apart at
102 uV rms, now over the first 30 ns after each rise of ``test``) and run once to its end
at tt: ``FOURTH_CODES=30,46 make probe-tsel TSEL_BENCH=testmode4 TSEL_CORNER=tt`` on
commit c1e8880 with the changes to ``benches/testmode4.tcl`` and ``scripts/bench4.tcl`` of
the commit that adds this section (all but the noise source's end-point fix below), in a
scratch configuration with a 120-minute limit, resonator and Q cells extracted,
f0 code 30 and Q code 46 (the centre codes of the fourth-order ``centre`` at tt in the CI
run of c1e8880). It ran 912 ns of simulated time in 45 minutes of wall time (beside the
CI run of that commit) and ended on the counter's timeout: ``done`` never rose for tank A.
Neither tank started:

=================  ==============  ==============  ===================================
Window (ns)        Swing at X_A    Swing at X_B    State
=================  ==============  ==============  ===================================
21 to 25           0.37 mV         0.44 mV         ``test`` high, ``tsel`` low, noise
45 to 50           0.93 mV         0.55 mV         end of the noise
100 to 110         0.12 uV         0.14 uV
200 to 210         0.6 nV          0.2 nV
450 to 460         0.35 uV         3.3 uV          ``test`` low, ``tsel`` high (gap)
550 to 560         0.30 uV         55 uV           ``test`` high, tank B selected
700 to 710         0.2 nV          1.6 nV
=================  ==============  ==============  ===================================

After the noise, tank A's swing fell by about 7700 in 50 ns, a time constant of 5.6 ns,
which is a damped tank with a Q of about 43 at 2.44 GHz: full scale of its Q reference
and the loop's start boost leave tank A short of its loss in the fourth-order circuit,
where the first cut (the note's section above) left only tank B short. The second cut
of gm_couple hangs its gate network on X_A and a copy of it on X_B, which adds loss at
both tanks that the second-order start boost was not sized for. The cure is the start
leg of the plan's test mode at every code (a larger boost range from amp_loop), which is
the same change that the second-order code ends need at ss_hot (the pending row
testmode_code_ends); until it is built, count_a and count_b have no figure. The bench's
source also warned of a repeated PWL time point at a window's end (a sample rounding onto
it); ``bench4::noise_source`` now steps by whole samples short of the end. Since the AC
session came in, the code search of ``testmode4`` and ``testsel4`` (``bench4::centre``
without ``FOURTH_CODES``) would have read the second-order core, whose session the two
benches' order 2 builds; ``scripts/bench4.tcl`` now sends the search to its own
fourth-order response. This run gave its codes explicitly, so the search was not used.

Attempts at the counting transient of both tanks, all at tt:

1. Core bench ``testsel4`` on the first coupling stage (commit 0e99caf): tank B did not
   start (0.30 mV at X_B over 80 to 130 ns); tank A's copy was stopped unfinished.
2. ``testmode4`` on commit d9893bc: stopped by hand after 27.6 CPU-minutes, no count.
3. ``testmode4`` as above on the second coupling stage: run to its end; neither tank
   started.
