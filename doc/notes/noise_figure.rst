Noise figure of the first cut
=============================

The first cut reads 21.3 dB at 2.44 GHz and Q 8 at typical and 22.9 dB at ss_hot, against
18 dB at the worst corner and the 14 dB stretch row (``centre`` in the ``signoff run`` of
the whole configuration, schematic). Both rows stay open.

Cause
-----

The input pair (80/0.2 um at 0.45 mA a side) has a small transconductance next to the
noise conductance at X, so the tank's own noise dominates the output and the source
accounts for under 1% of it. The ``centre`` run prints the shares of the output noise at
f0:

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
r = gm1 CX / (gm2 CY). r has not been taken from the first cut by a run yet; the
architecture aims at 1 to 2. The G1 loads are PMOS current sources sized for headroom,
with a short length and no degeneration.

Attempts
--------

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

Fix being drawn
---------------

- Bring r down towards 2 by moving capacitance from X to Y (CY up, CX down), which also
  lowers the share of M2 and the Ib source.
- Degenerate the Ib sources and the G1 loads only as far as the ss_cold headroom allows,
  using the margins that ``powerup`` prints.
- Keep the wider input pair, and recover its Miller load with a smaller output coupling
  capacitor.
