Fourth-order core
=================

The fourth-order filter is two tanks in cascade on the same f0 and Q codes. Tank A is
driven by the input stage from the source, tank B by a coupling stage from X_A, and the
buffer hangs on X_B. Each tank is the drawn resonator and Q cell, unchanged. The netlist is
``spice/narrow_gyre4.spice`` (``filter_core4`` and ``narrow_gyre4``), and its new leaves are
``gm_couple``, ``bias4`` and ``qref`` in ``xschem/``.

Circuit
-------

================  ==========================================================================
Instance          Contents
================  ==========================================================================
xbias             bias4: the second-order bias without its Q DAC (iref mirror, f0 DAC, vb
                  replica, G2 reference, input common mode, fixed references, divider
                  reference)
xqrefa, xqrefb    qref: one Q reference leg a tank, with the tank's Q code, force and off
xin               gm_input into X_A
xresa, xqa        tank A
xcouple           gm_couple from X_A into X_B
xresb, xqb        tank B
xbuf              buffer from X_B to outp/outn
xloopa, xloopb    amp_loop on X_A and vqa, on X_B and vqb
xlima, xlimb      lim_x from X_A and from X_B
xdiv              divider4: the second-order divider without its limiter
xtsel             tank_sel: the test-mode selection from tsel, boost_en and div_en (the note
                  *Fourth-order test mode*)
xsel              lim_sel: the CML selector of the two limiters into the divider
================  ==========================================================================

Both tanks hang on the same gate lines of one f0 DAC: vpb (the Ib reference diode, 1:8
with each resonator source), vb, vq2, vgp and vcm. A mismatch between the tanks therefore
only detunes the two sections, and both move together with code and corner.

Each qref leg is the second-order Q DAC with its diode, mirrored from vpb. Its force
input turns every bit on, as boost_en does in the second-order bias. Its off input pulls vq
down through a 4/0.13 um NMOS, which turns the Q cell's G1 tail off.

The wire loads of the second-order core are kept on each tank. The coupling stage sits
between the tanks, about 40 um from either X, which adds 4 fF on X_A and on X_B; the
shared bias lines carry twice the second-order load.

Coupling stage
--------------

gm_couple drives X_B through the output half of the input stage: the same output
coupling (40 um square), NMOS cascode, 80/0.2 um PMOS device and drain common-mode
network, at the input stage's current (0.40 mA a side at tt). The difference is on the
input side. X_A reaches a 32/0.13 um NMOS pair directly through 0.29 pF, and the PMOS
devices' gates are held at the supply by 1.35 pF instead of being driven.

- The PMOS gates are held because the first cut's driven PMOS fed X_B's swing back to its
  gate through its gate-drain capacitance. Its gate was driven from a follower with
  about 250 ohm of output impedance under a capacitive load, so the returned current
  showed at X_B as a loss. Tank B's impedance peak was 0.74 to 0.81 of tank A's at the
  same code. In a copy with the PMOS gates held and the NMOS gates still driven from a
  buffer copy, tank B's Q rose from 4.32 to 6.04 against tank A's 5.93 (tt, f0 code 29,
  Q code 50).
- X_A drives the NMOS gates without a follower. Under the pair's gate load a copy of the
  buffer's follower passed 0.44 to 0.58 of X_A to the gates, while the 0.29 pF coupling
  passes 0.84 and saves the follower's 0.64 mA.
- A PMOS source of 0.32 mA a side (16x the vpf diode) feeds the pair's source nodes, so
  the pair runs at about 0.7 mA while the cascode and PMOS device keep the input stage's
  0.40 mA. The short pair needs about 0.15 V more gate than the input stage's, so its
  common-mode divider is 380 um long instead of 72 um, which puts the drains at the
  input stage's level. At ss_hot the PMOS device then keeps 0.37 V of Vds against the
  input stage's 0.45 V (0.20 V Vdsat).
- A 15 fF capacitor from each source node to the opposite gate cancels the pair's
  gate-drain capacitance. Without it the round trip at ff_cold and f0 code 0 was 0.29.

Equal loads hold as follows. X_A carries the input stage's output and the pair's gate
network. X_B carries the same output network from gm_couple, the buffer, and a copy of
the pair's gate network: the same 0.29 pF coupling into a 32/0.13 um NMOS with drain and
source grounded, biased from the same line. The copy's device is a capacitor in
inversion instead of a saturated gate, and X_B also carries the buffer (150 fF into a
bootstrapped gate), so X_B is a little heavier: tank A runs 0.26 to 0.45% above tank B
at f0 code 63 and within 0.15% at code 0. A MIM load copy of the same value did not track: it follows the capacitor corner
and the gate does not, and the tank offset spread from 0.47% (tank A higher, ss_hot) to
0.86% (tank B higher, ff_cold). This is the matched-dummy form of equal loads that the
plan allows, chosen over a copy of the buffer because of the gain above.

Q range
-------

Two identical sections at loaded Q_t give an overall Q of Q_t / 0.644. The base leg of
the Q DAC is 0.2 of full scale (0.42 in the second order), so Q code 0 gives an overall Q
under 4 at ss_cold. The binary legs take the rest, an LSB of 1.3% of full scale. The Q
reference diode is 4.5% wider than the second-order one, with its rsil shorter in
proportion.

Results
-------

Every figure below is from ``signoff sim signoff/narrow_gyre4.toml BENCH --corner CORNER
--out build/sim_BENCH_CORNER_c4`` on the commit named. The resonator and the Q cell are
extracted (capacitance only) and every other block is a schematic. The pair bench
compares the tanks at f0 codes 0, 32 and 63: tank A's f0 is the peak of V(X_A) /
V(source), tank B's the peak of V(X_B) / V(X_A), both at Q code 32, and the round trip is
the largest ``abs(G_AB G_BA)`` at Q code 63.

The pair bench ran on commit 2c6260a and the centre and qtune benches on commit
544327e, which changes only the benches' current measurement. Codes are chosen at each
corner by the second-order sweep run on the overall response: the f0 code nearest
2.44 GHz, then the Q code nearest an overall Q of 8.

=======================================  ========  ========  ========  ========  ==========
Figure                                   tt        ss_hot    ss_cold   ff_cold   Limit
=======================================  ========  ========  ========  ========  ==========
f0 code, Q code (centre)                 30, 46    47, 44    29, 39    17, 41
overall f0 (GHz)                         2.437     2.430     2.440     2.461
overall Q                                7.95      7.88      7.96      8.12
G_AB at the centre codes                 2.35      2.07      2.30      2.62      at least 2
gain to outp/outn (dB)                   18.1      15.4      17.6      20.9      at least 0
rejection at 1.8 GHz (dB)                20.1      19.8      20.2      21.1      at least 18
noise figure (dB)                        14.9      17.3      14.1      12.3      at most 18
power at the centre codes (mW)           8.51      8.20      6.16      8.89      9 at tt
tank offset, f0 code 0                   0.02%     0.06%     0.15%     0.08%
tank offset, f0 code 32                  0.16%     0.24%     0.32%     0.12%
tank offset, f0 code 63                  0.30%     0.36%     0.45%     0.26%     at most 0.5%
round trip at Q code 63, worst           0.0023    0.0071    0.0040    0.053     at most 0.25
q_low                                    2.93      2.92      3.34      3.16      at most 4
q_high                                   15.7      17.7      21.0      22.3      at least 12
f0 shift, overall Q 4 to 12              1.84%     1.73%     1.38%     1.61%     at most 3%
=======================================  ========  ========  ========  ========  ==========

Tank A is the higher at f0 codes 32 and 63 at every corner. The worst round trip is at
f0 code 0 except at ss_hot (code 32), and at ff_cold and f0 code 0, where G_AB at Q code
63 reaches 16, it is 0.053 against 0.291 before the neutralization. The
stage currents at tt and the centre codes are: input stage 0.85 mA, each resonator
1.12 mA, each Q cell 0.73 mA, coupling stage 1.50 mA, buffer 0.63 mA, bias 0.17 mA and
each Q reference 0.08 mA, 7.04 mA in all.

On the first cut the same benches gave G_AB 1.75 at ss_hot and 1.88 at ss_cold, a tank
offset of 2.79% at tt (f0 code 0, pair bench on commit 45d915f), and 8.83 mW at tt.

Open items
----------

- G_AB at ss_hot is 2.07, 3.5% above its limit. More current into the pair's source
  nodes raises it, and the power at tt has 0.49 mW left for it.
- Tank A runs above tank B at the high f0 codes, by up to 0.45% at ss_cold. A narrower
  device in X_B's gate-network copy would centre the offsets; it has not been run.
- The range and ringdown benches were stopped before they finished on this design, so
  f0_low, f0_high and decay have no figure. In the range bench's own AC decks at ss_hot
  (commit 544327e), f0 code 63 peaks at 2.711 GHz at Q codes 44 and 45 (overall Q 7.8
  and 8.1), against 2.745 GHz on the first cut: the two gate networks leave 0.4% above
  the 2.7 GHz limit. In the ringdown bench's transient at ff_cold and f0 code 0, the
  ring at X_B fell to 0.044 of its early amplitude by 23 ns.
- No mismatch sample has been run on the round trip or the tank offset.

Attempts that did not work
--------------------------

The figures in this section are from copies of the pair bench's decks with the coupling
stage edited by hand (extracted core).

- A copy of the buffer driving an NMOS-only copy of the input stage: the tanks' Q
  matched (6.04 against 5.93), but G_AB was 1.53 at an overall Q of 9.3 (tt). With 0.16
  to 0.34 mA a side into the pair's source nodes it reached 1.96 to 2.21, at 7.4 to
  7.7 mA in all.
- A copy of the buffer driving the first cut's complementary copy, with capacitors from
  each drain to the opposite PMOS gate: 18 fF raised tank B's Q from 0.75 to 0.90 of
  tank A's and G_AB to 1.70 at an overall Q of 7.8 (tt), and 45 fF overshot (tank B's Q
  1.17 times tank A's, its f0 1.3% lower).
- The current into the pair's source nodes mirrored from vpb, so that it grows at
  ss_hot: with the 72 um divider the drains rose until the PMOS device left saturation
  (Vds 0.12 V), which put 0.9 mS on X_B, and G_AB fell to 1.83 at ss_hot.
- A 48/0.13 um pair behind 0.6 pF: G_AB 2.59 at ss_hot (overall Q 8.1), but the two
  gate loads took both tanks 2.6% lower at ss_hot and f0 code 46, more than the range's
  top at ss_hot can spare.
- The MIM load copy on X_B (commit 3da25a0, pair bench): tank offset 0.44% at tt, 0.47%
  at ss_hot and 0.86% at ff_cold, and a round trip of 0.291 at ff_cold, before the
  neutralization and the gate-network copy.

Start-up
--------

``powerup`` takes ``--order 4``: the same supply ramps (100 ns at f0 codes 0 and 63 with
Q code 63, and the 10 us ramp at ss_cold) on ``filter_core4``, watching the bias nodes
of both tanks and both loops, gm_couple's gate bias (``vg``, ``gh``), its drain
common-mode loop (``c``, ``f``), a drain, a gate and a source of its input pair, and the
currents of both Q references, both G1 tails, both Ib sources, both loops and gm_couple's
replica against the intended operating point. Runs of ``signoff sim
signoff/narrow_gyre4.toml powerup --corner C --samples 0`` (extracted core, the commit
that added the row) read a settling time of 511 ns at tt, 498 at ss_hot, 632 at ss_cold
and 547 at ff_cold against the 1000 ns of the second-order row, every node and leg within
2% of the intended point after each ramp (and after the slow ramp at ss_cold); the slowest
node was the input stage's drain, or tank B's G1 PMOS gate at ss_cold after the ramp at
code 0. gm_couple's input pair has the least headroom of the devices read: Vds - Vdsat
of 18 mV at tt, 24 at ss_hot, 33 at ss_cold and 12 at ff_cold, at the edge of saturation,
against 130 mV and more for the tank's own devices. It is recorded here, not gated.
