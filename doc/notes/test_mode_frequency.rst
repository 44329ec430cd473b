Test-mode frequency
===================

In test mode the tank oscillates well below its filter-mode f0, so the count misses the
count row. The ``testmode`` bench at tt (schematic, logic in d_cosim, full-scale Q with a
boost of a quarter of full scale) read an oscillation at 2.22 GHz against a filter-mode f0
near 2.44 GHz at the same f0 code, a differential amplitude of 113 mV at X, and a count
of 28 against 30.4. With a boost of 60% of full scale at ss_hot the tank ran at 2.08 GHz
with 176 mV at X and counted 26.

Cause
-----

The small-signal resonance barely moves when the boost is switched on: the AC deck that
``powerup`` uses for G1 / gX finds the resonance at f0 codes 0 and 63 within 1% of the one
without the boost, at all four corners. The shift comes from the amplitude. The oscillation grows until the G1 pair has compressed by the excess of
G1 over gX. Y swings about twice as far as X, so M1 has compressed much further by then,
and w0, which follows the square root of gm1 gm2, falls with it. The boost cannot be made
small, because G1 / gX at full scale spreads from 0.84 at ss_hot to 1.00 at ff_cold (see
``q_temperature.rst``) and the tank must start at every corner.

Fix being drawn
---------------

- An amplitude loop in test mode: a rectifier at X against a reference sets the boost
  current, so that the swing at X stays near 40 mV differential at every corner. Its
  stability is to be shown with the tank's envelope response.
- Narrowing the G1 / gX spread, which lets the boost shrink as well.
