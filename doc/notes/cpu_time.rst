CPU time of the benches
=======================

Every bench of ``signoff/narrow_gyre.toml`` is run at the four locked corners, and
``ringdown`` also at ten mismatch samples at tt. The benches share no results, so each one
repeats its own code search (``sweep::centre`` and its neighbours) before its own runs.
Almost all of the time goes to two kinds of ngspice run on the extracted core: short AC
sweeps, which the code searches and the code tables of ``range`` and ``qtune`` ask for by
the hundred, and transients of the whole circuit with the logic in d_cosim, of which the
counting transient of ``testmode`` was by far the longest. The CI run has 120 minutes,
and a machine may have only two cores, so no bench may take more than 20 minutes a
corner.

A transient of the whole circuit costs about 5.5 ms of device evaluation (PSP through
OSDI) a Newton iteration. An AC run costs about 1.6 s for its operating point, which
ngspice solves afresh with gmin stepping before every sweep, and 1.5 ms a frequency
point. Setting a deck up (parsing and subcircuit expansion) takes another 3 s a run.

Counting transient
------------------

The ``testmode`` deck runs the whole circuit from reset to the rise of done, 370 to 390
ns, with the tester clock at 100 MHz, test raised at 20 ns and the 200 ns window opened
by the logic about 120 ns later. Short copies of its deck at tt (the deck that
``signoff sim`` wrote at commit d845829, run with ``ngspice -b`` in a scratch folder with
the same ``.spiceinit`` and ``rusage all`` at the end) showed where the time went:

- The source noise (``trrandom(2 10p 0 200u 0)``) holds a new value every 10 ps, and each
  is a breakpoint. After a breakpoint ngspice starts again at order one with a step below
  1 ps and doubles it, so every 10 ps took about five steps. The deck ran at 2.2 ps a step
  from time zero, in filter mode as much as in test mode.
- The d_cosim instance and its bridges make ngspice lower trtol from 7 to 1 for the whole
  circuit (log line ``Reducing trtol to 1 for xspice 'A' devices``). Without the noise
  this held the step near 5.7 ps. ``set xtrtol=7`` gives back the 7 that every bench
  without the logic runs at.
- Device evaluation was 86% of the time, factoring and solving 8%. The saved vectors and
  the logic's events cost nothing that could be measured.

.. list-table:: Short runs at tt; the noise stops at 50 ns except in E0
   :header-rows: 1

   * - Run
     - Deck
     - CPU time
     - Time points
     - Mean step, 20 to 50 ns
     - Mean step, 50 to 70 ns
     - f_osc, 50 to 60 ns
     - Swing, 55 to 60 ns
   * - E0
     - as written by the bench, to 60 ns
     - 414 s
     - 28013
     - 2.2 ps
     - 2.1 ps (to 60 ns)
     - 2.410 GHz
     - 17.2 mV
   * - F1
     - seeded noise from 20 to 50 ns only, to 70 ns
     - 379 s
     - 20940
     - 2.2 ps
     - 5.7 ps
     - 2.402 GHz
     - 18.9 mV
   * - F2
     - F1 with ``set xtrtol=7``
     - 337 s
     - 17688
     - 2.2 ps
     - 9.5 ps (the 10 ps maximum)
     - 2.396 GHz
     - 17.2 mV
   * - F3
     - F2 with a 20 ps maximum step
     - 315 s
     - 16548
     - 2.3 ps
     - 12.5 ps
     - 2.374 GHz
     - 12.4 mV

The tank is still growing at 50 to 70 ns, so these columns show trends rather than the
bench's figures. F3 shows the hazard of a longer step: second-order gear damps a 2.4 GHz
ring by 0.9% a cycle at a 12 ps step and lowers its frequency by 1.0%. The whole bench
under gear at a 20 ps step (the tree of commit 601ef04 with the noise of the change below
and ``set xtrtol=7``, tt) read f_osc 2.3725 GHz, a count of 29 and a swing of 24.4 mV, against
2.402 GHz and a count of 30 in the CI run of fb86259, whose ``testmode`` deck is the one
of d845829. The old deck was accurate only because the breakpoints kept every step under
5 ps, where gear's damping is 0.07% a cycle. A run of the old deck at tt here was stopped
by the 60-minute time-out after about 56 CPU-minutes.

What was changed
~~~~~~~~~~~~~~~~

- The noise is a seeded PWL of Gaussian samples from Tcl's own generator
  (``bench::noise_pwl``), from test's rise for 30 ns. Its samples are 20 ps apart at 141
  uV rms, the density of the old source (200 uV every 10 ps) to within 1% at 2.4 GHz, with
  half the breakpoints. The bench fails unless the swing over the last 4 ns of the noise
  is at least ten times the swing over 1 to 5 ns after test's rise, so that the start is
  the noise's, and prints that ratio as ``noise_growth``.
- ``set xtrtol=7`` before the transient.
- The transient is trapezoidal (``.options method=trap`` after the project's line) with
  an 8 ps maximum step. Trapezoidal integration keeps the amplitude of a ring at any step
  and lowers its frequency by about (wT)^2/12, 0.12% at 8 ps and 0.07% at 6 ps.

The window, the logic in d_cosim, the tester clock and every transistor are as before,
and the count is read from the count pins at done's rise as before. The table compares
the runs at the four corners (``signoff sim signoff/narrow_gyre.toml testmode --corner C
-j 1``, extracted core) with the CI run of fb86259 as the datasheet gives it. The 6 ps
runs are the tree of commit e09459e with this deck at a 6 ps step, and they were run
first. The 8 ps step of 6756fda saved only 6 to 12% of their time, although it wrote a
quarter fewer time points (50750 against 66487 at ss_cold), so each point cost more.

.. list-table:: Test mode at the centre codes; CPU time of the whole bench a corner
   :header-rows: 1

   * - Corner
     - Run
     - f0 code, Q code
     - start_ns
     - f_osc (GHz)
     - f_osc_error_pct
     - count / expected
     - count_error_ratio
     - amplitude_mv
     - noise_growth
     - CPU time
   * - tt
     - CI, fb86259
     - 28, 51
     - 45.0
     - 2.402
     -
     - 30 / 30.5
     - 0.32
     -
     -
     -
   * - tt
     - trapezoidal, 6 ps
     - 28, 51
     - 34.5
     - 2.4007
     - -1.68
     - 30 / 30.52
     - 0.323
     - 26.9
     - 48.4
     - 1430 s
   * - tt
     - trapezoidal, 8 ps, 6756fda
     - 28, 51
     - 35.0
     - 2.3994
     - -1.73
     - 30 / 30.52
     - 0.323
     - 26.9
     - 46.6
     - 1253 s
   * - ss_hot
     - CI, fb86259
     - 44, 48
     - 41.7
     - 2.394
     -
     - 29 / 30.4
     - 0.90
     -
     -
     -
   * - ss_hot
     - trapezoidal, 6 ps
     - 44, 48
     - 36.4
     - 2.3936
     - -1.74
     - 30 / 30.45
     - 0.279
     - 34.8
     - 34.8
     - 1264 s
   * - ss_hot
     - trapezoidal, 8 ps, 6756fda
     - 44, 48
     - 36.5
     - 2.3923
     - -1.79
     - 30 / 30.45
     - 0.279
     - 34.8
     - 34.0
     - 1184 s
   * - ss_cold
     - CI, fb86259
     - 27, 43
     - 23.8
     - 2.418
     -
     - 30 / 30.6
     - 0.37
     -
     -
     -
   * - ss_cold
     - trapezoidal, 6 ps
     - 27, 43
     - 21.9
     - 2.4195
     - -1.15
     - 30 / 30.60
     - 0.369
     - 19.2
     - 249
     - 1272 s
   * - ss_cold
     - trapezoidal, 8 ps, 6756fda
     - 27, 43
     - 22.0
     - 2.4182
     - -1.20
     - 30 / 30.60
     - 0.369
     - 19.2
     - 244
     - 1176 s
   * - ff_cold
     - CI, fb86259
     - 16, 44
     - 16.0
     - 2.440
     -
     - 30 / 31.0
     - 0.59
     -
     -
     -
   * - ff_cold
     - trapezoidal, 6 ps
     - 16, 44
     - 16.1
     - 2.4388
     - -1.51
     - 30 / 30.95
     - 0.588
     - 22.1
     - 168
     - 1403 s
   * - ff_cold
     - trapezoidal, 8 ps, 6756fda
     - 16, 44
     - 16.2
     - 2.4375
     - -1.56
     - 30 / 30.95
     - 0.588
     - 22.1
     - 167
     - 1316 s

f_osc holds to within 0.11% of the old deck at every corner, and the codes, filter f0,
count and ratio are those of the CI run except at ss_hot, where the count read 30 in
place of 29 (the count of a 200 ns window moves by one with the phase of div_clk against
the window). The start moved at tt (from 45.0 ns to about 35 ns): Tcl's generator draws
other samples than ngspice's ``trrandom``, and the start of a tank from noise varies with
the samples by a few of its growth time constants.

AC sweeps
---------

A code search asks for f0, Q and the growing flag of one code pair at a time, and the
code tables of ``range`` and ``qtune`` for 64 pairs each. Each pair was one ngspice run
of 1751 points (2000 a decade from 0.8 to 6 GHz), about 7 s on the loaded machine.

- One interactive ngspice a bench (``bench::session``) holds the core with its code pins
  on sources, and each pair is set with ``alter``, so the deck is set up once a bench.
  The operating point starts from the same initial guess every time. A batch run of the
  bench closes the session first, so a bench never holds two ngspice processes, and the
  bench waits for the session at its exit, so that its time counts as the bench's.
- f0, Q and the growing flag read only the points around the peak. A coarse sweep (100
  points a decade, a subset of the full grid) finds the peak and its half-power points,
  and the band from one coarse point beyond each of them is swept again on the full
  grid (``measure::fine_band``, ``measure::merge_sweeps``). Where a neighbouring pair has
  been swept, its band widened by 12% (one f0 code) or 5% (one Q code) is swept on the
  grid first, and stands alone when it holds the peak and runs one coarse step past both
  half-power points (``measure::band_inside``); otherwise the coarse sweep follows. This
  relies on the band-pass having one resonance. ``bench::ac`` still returns the full sweep
  for the benches that read the response away from the peak (rejection at 1.8 GHz, the
  gain at the tone).
- The searches interpolate the next code, on f0 squared for the f0 DAC and on 1/Q for the
  Q DAC, try the code beside a guess on the target's side, and bisect whenever two runs
  have not halved the bracket. They end on the same pair of codes as bisection wherever
  the searched value turns once. 800 synthetic f0 tables and 1000 Q tables, growing codes
  included, gave the old bisection's codes every time. The centre search took 16 pairs
  at tt in place of 22.

``range`` and ``qtune`` printed the same figures as before to the last printed digit, 71
and 134 of them at tt, and at ss_cold, where the largest f0 step of one code is
7.8%, also 71 and 134 (runs of 6756fda against the export of d845829). The centre codes of ``testmode`` at the four
corners are those of the CI run.

Other benches
-------------

``ringdown`` is a transient of the core alone, held by its 4 ps maximum step (12266 points
a code), and it was left as it is. Its late windows read rings of a few uV, and gear's
damping at a longer step would lower the decay ratio, which is the unsafe side of a
stability row. One mismatch sample costs what the nominal run does (469 s of wall time for
the first sample of ``--samples 2`` at tt). ``power`` and the transient of ``whole`` were
left as they are too, since both are held by their maximum step and a longer one would
move their figures. ``whole``, ``centre`` and ``model`` gain from the faster AC search;
``powerup`` runs no AC search, and its two times differ by the load of the machine.

Results
-------

CPU time is the user plus system time that ``/usr/bin/time -v`` reported for ``signoff
sim signoff/narrow_gyre.toml BENCH --corner tt -j 1`` (``--samples 0`` for ``ringdown``),
extracted core, on the shared 8-core machine while other work ran on it. "Before" is commit
d845829 (``powerup``, ``model`` and the ss_cold runs from an export of it), "after" the
commit named.

.. list-table:: CPU time of one corner, tt unless named
   :header-rows: 1

   * - Bench
     - Before (d845829)
     - After
     - After, commit
     - Figures after against before
   * - range
     - 619 s
     - 264 s
     - e09459e
     - the same 71 figures
   * - range, ss_cold
     - 659 s
     - 293 s
     - 6756fda
     - the same 71 figures
   * - qtune
     - 506 s
     - 223 s
     - e09459e
     - the same 134 figures
   * - qtune, ss_cold
     - 536 s
     - 240 s
     - 6756fda
     - the same 134 figures
   * - centre
     - 156 s
     - 80 s
     - 6756fda
     - the same figures
   * - whole
     - 303 s
     - 214 s
     - 6756fda
     - the same figures
   * - testmode
     - over 56 min, stopped by the 60-minute time-out
     - 1253 s
     - 6756fda
     - see the table above
   * - ringdown, nominal
     - 401 s
     - 243 s
     - see below
     - decay_ratio 0.0234 (CI of fb86259: 0.023)
   * - ringdown, nominal, ff_cold
     - not measured
     - 241 s
     - see below
     - decay_ratio 0.0869 (CI of fb86259: 0.086)
   * - ringdown, one mismatch sample
     - 469 s wall
     - not changed
     -
     -
   * - power
     - 206 s
     - not changed
     -
     -
   * - powerup
     - 63 s
     - 71 s
     - 6756fda
     - the same figures
   * - model
     - 727 s
     - 630 s
     - 6756fda
     - the same but model_imi, 0.0256554 before and 0.0256561 after

Summed from the tt times above, four corners and ten samples of ``ringdown`` come to
about 300 CPU-minutes on this machine, against over 500 before. That
is far above the 70 minutes that the second-order configuration was to come down to.
``ringdown`` is now the largest part (four corners and ten samples at about 7 minutes
each), followed by ``testmode`` at 19.6 to 21.9 minutes a corner, which is over the
20-minute limit of a corner on this loaded machine, so its time-out stays at 30 minutes.
Shorter runs of both would need a cheaper step that does not damp the 2.4 GHz ring.

``ringdown`` was then made trapezoidal at an 8 ps maximum step (``tran 8p 49n 0 8p``
after ``.options method=trap``). Trapezoidal integration does not damp a ring, so the
longer step cannot make a lasting ring read as decaying, which gear at a long step would.
At tt it read 0.0234 against 0.023 in the CI run of fb86259, and at ff_cold, the worst
corner, 0.0869 against 0.086, in 243 and 241 CPU-seconds (``signoff sim
signoff/narrow_gyre.toml ringdown --corner C --samples 0``, extracted core, on the commit
that made the change). That takes about 40% off the largest item above.

Fourth-order configuration
--------------------------

The fourth-order core has about twice the nodes of the second-order one, so each of its
runs costs about twice as much. Its configuration was laid out to repeat as little as it
can:

- ``range`` sweeps every f0 code at tt only; the other corners read the two code ends.
- The tank rows (``pair``) are taken at fixed codes, f0 codes 0, 32 and 63 at Q codes
  32 and 63, so the bench needs no code search (about 2 minutes a corner).
- The mismatch samples of the decay (``ringcentre``) take f0 code 32 alone, and those of
  the tank offset and f0 spread (``spread``) one AC run each.
- The counting transient of both tanks is not in the configuration (see the note
  *Fourth-order test mode*).

In single-corner runs on the shared machine (extracted core, ``signoff sim`` on the
commits named in ``signoff/cpu_allowance.md``) range took 11.4 minutes at tt, qtune 14 to
17 minutes a corner, centre 5.5 to 6.7, whole 7.5 at tt and ringdown about 5 at ff_cold.

The time-outs were raised to 20 minutes a corner (15 for the short benches) after range
at ss_cold and ff_cold reached its 10-minute time-out in the CI run of b32fe10, whose
machine also carried two other simulations for its first 15 minutes. testmode keeps 30
minutes, over the 20-minute limit of a corner, because it takes 19.6 to 21.9.

Second round: seeded operating points and longer trapezoidal steps
-------------------------------------------------------------------

The ``make test`` of commit 90472c5 in CI took 69.3 minutes of wall time and 455.1
CPU-minutes, three times the budget. Each bench was then run once at tt with ``signoff
sim signoff/CONFIG.toml BENCH --corner tt --samples 0``, six at a time on the 8-core
machine (column "before", the tree of 89f08a5, which differs from 90472c5 only in the
datasheet's reader). What was found and changed:

- **The AC session's operating points.** ngspice solves the operating point before each
  AC sweep from its own starting guesses. On the whole core direct Newton iteration fails
  and dynamic gmin stepping follows: 407 iterations (3.2 s on the loaded machine) for one
  operating point at tt, about two thirds of a code-search sweep. Started from a solved
  operating point through ``.nodeset`` lines it took 5 iterations at the same codes, 19
  one Q code away and 40 at codes 0 and 0 from a seed at codes 32 and 32, whose solution
  read X 18 uV from the unseeded one (inside reltol). ``bench::op_seed`` solves the core
  at codes 32 and 32 in a batch run, and the session's deck holds a ``.nodeset`` of every
  circuit node from it; ngspice lets the nodes go before it converges, so each code's
  operating point is its own. A seed far from a code can meet a singular matrix in the
  direct iteration (once in range at tt, the mid node of two series rppd resistors in the
  Q cell at f0 code 9), after which gmin stepping finishes the job; the session lets that
  warning pass only when a stepping method reports its completion before the request ends
  (tests in ``tests/bench.test``). Figures after against before: range at tt the same to
  the last digit, qtune the same but Q at code 58 (10.318 against 10.344, 0.25%, two codes
  from the first growing one), the fourth-order qtune the same in q_low, q_high, f0_shift
  and its f0 code (the only figures compared there).
- **pair** ran nine batch AC runs a corner, each set up afresh; they now go to the seeded
  session, which holds the injection into X_B at no AC drive and sets the source's and the
  injection's AC magnitudes for each run. Same figures (round trip 0.0023082 against
  0.0023085 at tt).
- **ringdown** is trapezoidal at a 16 ps step (19 points a cycle at 3.3 GHz, f0 code 63) in
  place of 8 ps. A ring at code 63 read the late windows within 0.3% of the 8 ps run, the
  first ring 2% higher and the frequency 0.7% lower; at 24 ps the first ring moved 6% and
  the frequency 1.8%, so 16 ps was kept. The three f0 codes run in one ngspice process, the
  code pins altered between the transients. decay_ratio at tt 0.0228 against 0.0234.
- **model**: the transistor transients (the two large-signal block runs, and at tt the two
  filter tones) are trapezoidal at 8 ps in place of gear at 4 ps; the model's own runs are
  unchanged. f0_error_pct the same, p1db -37.8159 against -37.8166 dBm, compression at -30
  dBm 4.212 against 4.206 dB on the transistors.
- **whole** and **power**: trapezoidal at 8 ps for the tone of ``whole``, and in both
  ``set xtrtol=7``, since XSPICE lowers trtol to 1 for the whole circuit when the logic is
  in the deck (the deck bench ``power`` takes it from ``[spice] init``). Tone gain 15.153
  against 15.147 dB at tt, power 6.351 mW unchanged.
- **testmode**: a 12 ps step in place of 8 ps (frequency error about 0.3%), and the noise
  as samples 40 ps apart at 102 uV rms in place of 20 ps at 141 uV, the same density at
  2.44 GHz within 0.2% (a PWL of linearly joined samples has the density sigma^2 T
  sinc^4(f T)) with half the breakpoints. A run to 90 ns at tt at 12 ps against 8 ps read
  f_osc 0.14% lower and the swing 0.4% higher over 70 to 90 ns, with 17% less time. A
  version of the noise in a B source (no breakpoints at all) ran 39% faster to 60 ns but
  left the tank at a quarter of the swing at 55 to 60 ns, so it was not used. The whole
  bench at tt read count 30 against 30.52 expected (ratio 0.323, as before), start 33.5 ns,
  f_osc 2.3959 GHz (2.3994 at 8 ps) and noise_growth 40.9.
- The G2 tail fault of the Q cell's schematic, which reached no row of
  ``narrow_gyre.toml`` since the Q cell is simulated from its extraction, moved to
  ``signoff/qcell.toml``, where LVS refuses it, so its four qtune runs are gone.

.. list-table:: Wall time of one bench at tt, ``signoff sim``, five to seven runs at a time
   :header-rows: 1

   * - Configuration
     - Bench
     - Before (89f08a5)
     - After
   * - narrow_gyre
     - range
     - 287 s
     - 119 s
   * - narrow_gyre
     - qtune
     - 275 s
     - 144 s
   * - narrow_gyre
     - ringdown
     - 276 s
     - 113 s (three codes in one run)
   * - narrow_gyre
     - model
     - 801 s
     - 410 s
   * - narrow_gyre
     - whole
     - 301 s
     - 141 s
   * - narrow_gyre
     - power
     - 302 s
     - 230 s
   * - narrow_gyre
     - testmode
     - 1525 s
     - 920 s (two runs at a time)
   * - narrow_gyre4
     - range
     - 621 s
     - 245 s
   * - narrow_gyre4
     - qtune
     - 506 s
     - 248 s
   * - narrow_gyre4
     - centre
     - 216 s
     - 131 s
   * - narrow_gyre4
     - pair
     - 193 s
     - 86 s
   * - narrow_gyre4
     - ringdown
     - 645 s
     - 264 s
   * - narrow_gyre4
     - whole
     - 596 s
     - 220 s
   * - narrow_gyre4
     - power
     - 495 s
     - 295 s

The "after" runs were on commits b3f3f28 to c1e8880 of this round. The load differed
between the runs (the testmode run after had one other run beside it), so the pairs
compare the order of the saving, not its last few percent.

The CI run of c1e8880 (``env -u HOME CI=true bash .ci/run`` in a clean clone on 8 cores,
with one other simulation beside it for most of the run) ended "171 passed, 0 failed"
and printed ``run time: wall 53.7 min, CPU 287.6 min``, against 69.3 and 455.1 for
90472c5: ``narrow_gyre.toml`` SIGNOFF PASS (23 of 23 rows, its three faults caught),
``narrow_gyre4.toml`` SIGNOFF OPEN (15 of 17, count_a and count_b listed),
``qcell.toml`` and ``resonator.toml`` SIGNOFF PASS, and the datasheet written. The
per-bench times are in ``signoff/cpu_allowance.md``.

What is left stands against the 150-minute budget as follows. The four counting
transients take 16 to 20 minutes each under load, and the window, the logic in d_cosim
and every transistor stay. The ring-downs of both versions with their twenty mismatch
samples take 77 minutes, each a transient of the whole core of about 3000 points a code
at two Newton iterations a point, where each iteration evaluates some 540 PSP devices of
the second-order core (218 of them in the extracted Q cell, one a finger, 44 of them
dummies with every terminal on one net). The code searches of range and qtune at ss_cold
and ff_cold take about twice those at tt: there the direct iteration from the seed fails
(76 of 80 operating points of qtune at ss_cold fell back to gmin stepping, against 7 of 83
at tt), even at codes next to the seed's, while at the seed's own codes it converges in 5
iterations; raising the iteration limit to 400 did not help (656 iterations in all). Two
things were tried and not kept: a B source in place of the noise's PWL (see above), and
at ss_cold a direct iteration with gmin and source stepping off, which fell through to
ngspice's transient operating point after 1571 iterations without naming a node. Neither
the counting transient nor the ring-downs can be cut much further without a cheaper step
that keeps the ring, and the budget is not met.

The CI run of b9ef04b, which adds the fourth-order start-up row and changes no other
bench, ran with nothing else on the machine and printed ``run time: wall 46.4 min, CPU
264.0 min``, "171 passed, 0 failed", with every figure of the run of c1e8880 unchanged and
the new row met at the four corners. Its per-bench times are those of
``signoff/cpu_allowance.md``. The budget of 150 CPU-minutes is still not met.

Third round: no hints on the code pins
--------------------------------------

In the CI run of b9ef04b an AC sweep at ss_cold or ff_cold still fell back to gmin
stepping (76 of 80 operating points of qtune at ss_cold, 7 of 83 at tt), so the code
searches at the cold corners took about twice their time at tt. Comparing the seed's
operating point at ss_cold with one at codes next to it showed what moves: the code pins
and their sources by the full supply, the Q DAC's inverted bit, and the legs' nodes
(``xbias.a2`` to ``a5``, ``xbias.b0``) by 0.36 to 0.45 V; every other node by 15 mV or
less. The seed held the code pins at the seed's code through the first iterations, and the
release left the direct iteration a supply-sized step on nodes that, at -40 C, only
leakage holds. Without hints on those nodes (``bench::op_seed`` skips the code pins, their
sources, ``a0`` to ``a5``, ``b0`` to ``b5`` and ``q0n`` to ``q5n``) the same operating
point at ss_cold took 24 iterations in place of 356, and read X 1.2 uV from the
gmin-stepping one. A raised iteration limit (400), a 1e-12 or 1e-10 S shunt on every
node, and spice3 gmin stepping had been tried first: the first two changed nothing, and
spice3 gmin stepping took 223 iterations at five steps and failed at three.

Single runs with ``signoff sim ... --samples 0``, six at a time, against the CI run of
b9ef04b: no operating point fell back to gmin stepping in qtune at ss_cold and at tt,
range at ss_cold, and the fourth-order qtune at ss_cold, range at tt and centre at
ff_cold. qtune at ss_cold took 110 s (3.0 minutes in the CI run), range at ss_cold 156 s
(3.7), the fourth-order qtune at ss_cold 269 s (8.1) and centre at ff_cold 153 s (3.9).
Their figures moved as follows: Q of the fourth-order Q codes 57 to 62, the top of its
stable codes, by 0.13 to 0.35%, Q of the second-order Q code 58 by 0.23%, the figures that
are small differences of two frequencies by under 0.001 percentage points
(centre_error_pct 0.3046 against 0.3037% in range at ss_cold, f0_shift_pct 0.7669
against 0.7677% in qtune at ss_cold), and every other figure by 0.1% or less (gain at
ff_cold 20.841 against 20.860 dB).

The CI run of 4f990ac, with this change and nothing else on the machine, printed ``run
time: wall 44.5 min, CPU 267.6 min`` and "171 passed, 0 failed", every row met as before.
Its code searches took less: the fourth-order qtune 19.1 minutes of run time against
23.4, its centre 10.3 against 12.4, its range 13.0 against 14.4, the second-order qtune at
ss_cold 1.7 against 3.0 minutes. The transients, which the change does not touch, took up
to 40% longer than in the run of b9ef04b (the second-order ring-down samples 24.8 minutes
against 17.8), so the CPU line did not fall; the two runs differ by less than that spread.
The budget of 150 CPU-minutes is not met; three rounds of cuts are recorded here, and the
largest items left (the counting transients, 56 minutes, and the ring-downs, 60 to 70)
are transients whose step and window the rows fix.
