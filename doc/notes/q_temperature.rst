Q spread over temperature
=========================

At the top Q code the first cut's Q depends strongly on temperature. With the f0 code
nearest 2.44 GHz, ``qtune`` reads a highest stable Q of 16.0 at tt, 9.6 at ss_hot, 62.9
at ss_cold and 49.8 at ff_cold (schematic, the ``signoff run`` of the whole
configuration). The q_high row therefore misses at ss_hot. ``ringdown`` at f0 code 63
and Q code 63 reads a decay ratio of 0.94 at ff_cold, against 0.5, so the top codes ring
on at the cold fast corner. ``powerup`` gives G1 / gX at full scale as:

=========  ============  =============
Corner     f0 code 0     f0 code 63
=========  ============  =============
tt         0.90          0.95
ss_hot     0.84          0.86
ss_cold    0.96          0.94
ff_cold    0.98          1.00
=========  ============  =============

Cause
-----

An operating-point run at f0 code 27 and Q code 63 (schematic, the four corners, made
before the f0 DAC step was widened) gives
G1 / gm2 of 1.77 to 1.82, so the multiplying Q DAC and the matched pairs hold the ratio of
the two transconductances as planned. The spread is in the rest of the loss at X. Q 12
needs the net loss gX - G1 within about 5% of gX, and the net loss at the top code changes
by about 6% of gX between ss_cold and ss_hot. The same operating points give the sum of
the output conductances at X (M1, M2, the G1 pair and its loads, the input pair) as 0.41
gm2 at ss_cold and 0.52 gm2 at ss_hot, a shift of the same size. The excess phase of the
gyrator transconductors, which lowers the loss as fT rises, may add to it; that part has
not been separated by a run yet.

Copies of the ``powerup`` AC deck with zero-volt probes at every cell's X pins split the
real admittance at X at the resonance (f0 code 0, Q code 63). They were run before the
divider was built, with 5 fF on each buffer output in its place, and their G1 / gX
agrees with the table above to three digits. The input pair adds 0.55 mS
at every corner, which does not follow the code. The ratio of G1 to the resonator's own
loss moves from 0.97 at ss_hot to 1.09 at ss_cold, so most of the spread is in the
resonator. Turning G2 off moved every ratio down by about 0.05 and left the spread as it
was.

Attempts
--------

Three changes were tried on the first cut, each in AC runs of the schematic at the four
corners, and none narrowed the spread noticeably (the decks of those runs were not kept):

1. G1 narrowed to 52 um a side, closer to M2's current density. Narrowing it further to
   40 and 24 um (the same probe decks) lowered every ratio and left the ratio of ss_hot
   to ff_cold at 0.84 to 0.87.
2. G2 moved from weak into moderate inversion.
3. Larger coupling capacitors at the G1 gates and drains.

Next steps
----------

- Separate the excess-phase part from the output conductances with a run that takes the
  gyrator alone at 2.44 GHz over temperature.
- Take part of the Q DAC reference from a current that follows the net loss over
  temperature (a gds replica of M1 and M2), or lower the gds terms with longer devices
  where headroom allows.
- Set the full-scale Q current from the whole 2a expression at every f0 code, as the top
  f0 code is where the cold corners ring on.

The second cut's Q cell, its full-scale window over corners, crossings and mismatch, and
the rows it reaches are in the note 'Q window of the complementary Q cell'.
