# Crossings

The locked corners pair the slow process with low supply and the fast process with high
supply and cold. `make crossings` runs the core's shortest benches at four crossings that
they leave out, with `signoff run benches/crossings/crossings.toml`, whose rows repeat the
specification's limits. It also counts test mode at ff, 1.08 V, 85 C, where full-scale G1
against the loss at X is lowest, at the f0 codes nearest 2.2, 2.44 and 2.7 GHz, with the
start and count rows of the specification. It is not part of CI. Slow and cold at low
supply is the locked corner ss_cold and runs in CI.

| Crossing | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_passives_fast | ss | 1.08 V | 85 C | bcs |
| ff_cold_passives_slow | ff | 1.32 V | -40 C | wcs |

## Results

From `signoff run benches/crossings/crossings.toml -j 8 --out build/crossings` (the command
of `make crossings`) on commit 97f6dc1, with the resonator and the Q cell extracted
(capacitance only), every other block schematic, nominal devices, and the logic in d_cosim
for test mode. It ended SIGNOFF FAIL, with q_high missed at two crossings; the test-mode
rows' pending entries, which it reported as empty, have since been removed. The spec group
took 15 minutes on 8 cores.

| Figure | ss_cold_high | ff_hot_low | ss_hot_passives_fast | ff_cold_passives_slow | Limit |
|---|---|---|---|---|---|
| f0 at code 0 (GHz) | 1.575 | 1.277 | 1.225 | 1.663 | at most 2.2 |
| f0 at code 63 (GHz) | 3.617 | 2.945 | 2.825 | 3.878 | at least 2.7 |
| lowest Q | 3.13 | 2.29 | 2.59 | 2.99 | at most 4 |
| highest stable Q | 22.6 | **8.84** | **11.85** | 20.8 | at least 12 |
| f0 shift, Q 4 to 12 (%) | 0.96 | 0.86 | 0.92 | 1.02 | at most 3 |
| NF (dB) | 12.22 | 15.63 | 16.48 | 11.39 | at most 18 |
| gain (dB) | 16.34 | 14.48 | 13.40 | 17.22 | at least 0 |
| rejection (dB) | 13.44 | 13.58 | 13.63 | 13.39 | at least 10 |
| decay ratio, top Q code | 0.064 | 0.036 | 0.017 | 0.108 | at most 0.5 |
| start-up (ns) | 508 | 421 | 322 | 913 | at most 1000 |

Test mode at ff_hot_low (whole circuit, logic in d_cosim):

| f0 code | filter-mode f0 | Start | Count | Expected | Ratio (at most 1) |
|---|---|---|---|---|---|
| 28 | 2.198 GHz | 27.0 ns | 27 | 27.48 | 0.31 |
| 37 | 2.437 GHz | 29.1 ns | 30 | 30.47 | 0.29 |
| 49 | 2.700 GHz | 36.6 ns | 33 | 33.75 | 0.45 |

The same benches on commit e387763, before the amplitude loop was mended, never started the
tank at these codes (count 0). The note *Test-mode frequency* has the cause and the fix.

The highest stable Q misses at ff, 1.08 V and 85 C and, by 0.15, at ss, 1.08 V and 85 C
with fast passives. `signoff sim` of qtune at ss_hot_passives_fast on the netlists of
commit e387763 read the same 11.85, so that miss predates the test-mode repair. The run on
commit e48852f read 9.27 and 12.48 there, before the amplitude loop and the limiter joined
X. On the schematic Q cell the full-scale G1 / gX at ff, 1.08 V, 85 C was 0.89 at the
centre code, where Q 12 needs about 0.91, while ss at 1.32 V and 85 C was within 0.5% of
growth on the top f0 code (the note *Q window of the complementary Q cell*). The spread left
is mostly supply, which no temperature slope removes; raising full scale would make the
locked ff_cold corner ring on. The fix is the servo of the plan's full-scale window, which
sets the Q reference from a scaled replica of the loss at X. It is not built, and the case
stands in `signoff/pending` as `crossings:spec:q_high`.

Start-up at ff_cold_passives_slow reads 913 ns, within its row but up from 267 ns on commit
e48852f. The slowest node is the input stage's drain (xin.dp); the same bench on the
netlists of commit e387763 read 912.7 ns, so the test-mode repair does not move it.

Not run at the crossings: the divider's block bench, test mode at crossings other than
ff_hot_low, and mismatch.
