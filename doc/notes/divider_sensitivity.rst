Divider sensitivity at the slow corners
=======================================

The test-mode divider (limiter, CML /2, converter, three TSPC /2) divides by 16 at tt
and ff_cold from 1.2 to 4.0 GHz with 30 mV and 100 mV peak differential at its input.
At the slow corners the 30 mV input fails in some cases, and the limiter's resting
output is smaller than planned. The figures below come from the block bench
``benches/blocks/divider_tb.sp`` (schematic), run once at each corner from copies of the
deck with the corner's model sections, supply and temperature.

=========  ===============  ===============  ===============  ==================
Corner     1.2 GHz          2.44 GHz         4.0 GHz          current, test mode
           30 / 100 mV      30 / 100 mV      30 / 100 mV
=========  ===============  ===============  ===============  ==================
tt         ok / ok          ok / ok          ok / ok          1.29 to 1.41 mA
ss_hot     fail / ok        fail / ok        fail / ok        1.05 to 1.18 mA
ss_cold    ok / ok          ok / ok          fail / ok        1.00 to 1.17 mA
ff_cold    ok / ok          ok / ok          ok / ok          1.45 to 1.59 mA
=========  ===============  ===============  ===============  ==================

In every failing case div_clk stays static, so the counter times out with a zero count
and never reads a wrong one. With no input, no run gave a div_clk edge, and with div_en
low the divider draws under 0.1 uA and holds div_clk at 0 V.

Cause
-----

- The CML stages reach a gain of only about 1.7 a stage at 4 GHz. A self-biased inverter
  stage gave no more, so the transistors' own speed sets the limit at ss.
- The built-in offset (one stage-1 load 5% long) leaves the limiter's output at 40 to 60
  mV with no input, not at full swing. The divider is static in every run, but the
  random offset of the stage-1 pair is of the same order, so this is not yet shown under
  mismatch. A larger offset made the 30 mV case fail at 4 GHz.
- The divider starts 6 to 16 ns after div_en rises, while 20 uA charges about 200 fF of
  tail gates.

Fix being drawn
---------------

- A fourth limiter stage, so that the offset can be raised until the resting output is
  at full swing while 30 mV still overrides it.
- A mismatch run of the block bench with the divider idle.
- A start-up pulse on the tail gate line when div_en rises.

Resting state under mismatch
----------------------------

``make probe-divider-idle`` runs the divider with no input at tt with the kit's MOS
mismatch models, for ngspice seeds 1 to 10 (``benches/blocks/divider_idle_tb.sp``,
schematic, 84 ns, edges counted from 20 ns). The limiter is the first cut's, fed from the
follower outputs at rest, with the built-in offset of one stage-1 load 5% long.

=====  ==============  ==========================
Seed   div_clk edges   limiter output at rest
=====  ==============  ==========================
1      0               75.5 mV
2      0               -109.8 mV
3      0               0.06 mV
4      0               84.9 mV
5      0               43.5 mV
6      0               492.2 mV
7      0               -25.1 mV
8      0               131.4 mV
9      0               -187.3 mV
10     0               22.7 mV
=====  ==============  ==========================

No sample gave an edge. The built-in offset does not set the resting state, though. Four
samples rest on the opposite side, and seed 3 rests within 0.1 mV of balance, which is
exactly the case where a CML divider can free-run. The 64 ns window would not show a
slow free-running frequency, so this run does not clear the first cut. The ten runs took
4.6 CPU-minutes.

These runs were made before the limiter from X existed.

Divider fed from X
------------------

The divider now takes X through the limiter ``lim_x`` (four stages with an offset loop;
the note *Test-mode frequency* gives its sizing), and ``div_amp`` follows it through its
coupling capacitors. ``make probe-divider`` runs the block bench at the four corners with 12 mV and
100 mV peak at X at 1.2 GHz, 2.44 GHz and the corner's top-code frequency (2.80 GHz at
ss_hot): no failure at any corner (schematic; the table is in the note *Test-mode
frequency*).

``make probe-divider-idle`` on the same chain (run with a clock gate held open after the
last stage, which a later commit removed), X at rest
through 200 ohm, tt, seeds 1 to 10, edges counted over 40 to 104 ns (schematic):

=====  ==============  =============================
Seed   div_clk edges   post-amplifier output at rest
=====  ==============  =============================
1      0               141.3 mV
2      0               -204.1 mV
3      0               19.5 mV
4      0               53.5 mV
5      0               211.4 mV
6      0               293.3 mV
7      0               167.0 mV
8      0               4.3 mV
9      0               93.3 mV
10     0               72.3 mV
=====  ==============  =============================

No sample gave an edge. The built-in offset of ``div_amp`` still sets the resting side in
nine of ten samples, and seed 8 rests 4.3 mV from balance, where a CML divider can
free-run more slowly than a 64 ns window shows. The limiter's own offset is divided by its
DC gain and does not reach ``div_amp``, whose coupling capacitors block it. The
amplitude-present flag that would gate div_clk is not built (the note *Test-mode
frequency* gives the versions tried).
