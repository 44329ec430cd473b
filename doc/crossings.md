# Crossings

The locked corners pair the slow process with low supply and the fast process with high
supply and cold. `make crossings` runs the core's shortest benches at four crossings that
they leave out, with `signoff run benches/crossings/crossings.toml`, whose rows repeat the
specification's limits. It is not part of CI. Slow and cold at low supply is the locked
corner ss_cold and runs in CI.

| Crossing | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_passives_fast | ss | 1.08 V | 85 C | bcs |
| ff_cold_passives_slow | ff | 1.32 V | -40 C | wcs |

## Results

From `make crossings` on commit 0422aca (resonator extracted, every other block
schematic, nominal devices). It ended SIGNOFF FAIL on q_high.

| Figure | ss_cold_high | ff_hot_low | ss_hot_passives_fast | ff_cold_passives_slow | Limit |
|---|---|---|---|---|---|
| f0 at code 0 (GHz) | 1.814 | 1.468 | 1.418 | 1.902 | at most 2.2 |
| f0 at code 63 (GHz) | 4.110 | 3.334 | 3.220 | 4.376 | at least 2.7 |
| lowest Q | 3.14 | 2.30 | 2.50 | 3.04 | at most 4 |
| highest stable Q | 25.0 | **9.01** | **11.05** | 25.4 | at least 12 |
| f0 shift, Q 4 to 12 (%) | 1.08 | 0.97 | 1.08 | 1.12 | at most 3 |
| NF (dB) | 11.66 | 15.02 | 15.80 | 10.87 | at most 18 |
| gain (dB) | 17.64 | 15.63 | 14.39 | 18.26 | at least 0 |
| rejection, worst of four (dB) | | | | 13.31 | at least 10 |
| decay ratio, top Q code | 0.016 | 0.043 | 0.016 | 0.050 | at most 0.5 |
| start-up (ns) | 404 | 157 | 278 | 268 | at most 1000 |

The highest stable Q misses at the two hot crossings with low supply. The full-scale
G1 / gX of the Q cell is 0.89 at the centre code at ff, 1.08 V and 85 C, where Q 12
needs about 0.91, while ss at 1.32 V and 85 C is within 0.5% of growth on the top f0
code (the note *Q window of the complementary Q cell*). The spread left is mostly supply,
which no temperature slope removes; raising full scale would make the locked ff_cold
corner ring on. The fix is the servo of the plan's full-scale window, which sets the Q
reference from a scaled replica of the loss at X. It is not built, and the case stands
in `signoff/pending` as `crossings:spec:q_high`.

Not run at the crossings: the divider's block bench and the test-mode benches, which
wait for the amplitude loop, and mismatch.
