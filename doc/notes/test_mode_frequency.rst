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
