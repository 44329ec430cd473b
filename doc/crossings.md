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

From `signoff run benches/crossings/crossings.toml -j 2` (the command of `make crossings`)
on commit e48852f, with the resonator and the Q cell extracted (capacitance only), every
other block schematic, nominal devices. It ended SIGNOFF OPEN, with q_high the one row
outside its limit. The run took 28 minutes.

| Figure | ss_cold_high | ff_hot_low | ss_hot_passives_fast | ff_cold_passives_slow | Limit |
|---|---|---|---|---|---|
| f0 at code 0 (GHz) | 1.590 | 1.288 | 1.236 | 1.678 | at most 2.2 |
| f0 at code 63 (GHz) | 3.650 | 2.970 | 2.849 | 3.912 | at least 2.7 |
| lowest Q | 3.15 | 2.31 | 2.59 | 3.01 | at most 4 |
| highest stable Q | 25.5 | **9.27** | 12.48 | 22.9 | at least 12 |
| f0 shift, Q 4 to 12 (%) | 0.94 | 0.91 | 0.89 | 0.98 | at most 3 |
| NF (dB) | 12.13 | 15.52 | 16.39 | 11.35 | at most 18 |
| gain (dB) | 16.49 | 14.39 | 13.36 | 17.33 | at least 0 |
| rejection, worst of four (dB) | 13.53 | 13.40 | 13.67 | 13.78 | at least 10 |
| decay ratio, top Q code | 0.107 | 0.034 | 0.016 | 0.179 | at most 0.5 |
| start-up (ns) | 409 | 151 | 282 | 267 | at most 1000 |

The run on commit 0422aca, with the schematic Q cell and before the Q DAC's full scale was
raised for the extracted cell, read q_high 9.01 at ff_hot_low and 11.05 at
ss_hot_passives_fast. The higher full scale lifted the second above the row and the
first to 9.27.

The amplitude loop and the limiter joined X after that run, and the buffer's followers
went to 0.32 mA a side. On commit b32fe10 the qtune bench alone at ff_hot_low (`signoff
sim benches/crossings/crossings.toml qtune --corner ff_hot_low`, extracted core) read a
highest stable Q of 8.85, lowest Q 2.30 and an f0 shift of 0.86%. The other crossings
were not rerun.

The highest stable Q misses at ff, 1.08 V and 85 C. On the schematic Q cell the
full-scale G1 / gX there was 0.89 at the centre code, where Q 12 needs about 0.91, while
ss at 1.32 V and 85 C was within 0.5% of growth on the top f0 code (the note *Q window of
the complementary Q cell*; that probe has not been repeated on the extracted cell). The spread left is mostly supply,
which no temperature slope removes; raising full scale would make the locked ff_cold
corner ring on. The fix is the servo of the plan's full-scale window, which sets the Q
reference from a scaled replica of the loss at X. It is not built, and the case stands
in `signoff/pending` as `crossings:spec:q_high`.

Not run at the crossings: the divider's block bench and the test-mode benches, which
wait for the amplitude loop, and mismatch.
