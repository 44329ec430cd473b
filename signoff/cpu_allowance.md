# CPU allowance of the benches

CI has 120 minutes, and a machine may have only two cores, so the whole of `make test`
must stay under 150 CPU-minutes. Each bench has an allowance a run below. "Measured" is
the wall time of one run on one thread in the `signoff run` of `make test` in a clean clone
of commit b32fe10 on 8 cores (from the start of the run's command to its log), or the run
named; for the first 15 minutes that machine also carried two other simulations, so its
early runs are slow. A dash means that the run had not finished when the session ended.

| Configuration | Bench | Runs | Allowance a run (min) | Allowance (min) | Measured a run (min) |
|---|---|---|---|---|---|
| narrow_gyre | range | 4 corners | 2 | 8 | 9.3 to 9.6; ss_cold and ff_cold reached the 10-minute time-out |
| narrow_gyre | qtune | 4 corners | 2 | 8 | 6.7 to 9.1 |
| narrow_gyre | centre | 4 corners | 1 | 4 | 3.7 to 4.2 |
| narrow_gyre | ringdown | 4 corners, 10 samples | 1 | 14 | 9.3 to 10.4 (samples 4.9 to 9.9) |
| narrow_gyre | powerup | 4 corners | 0.5 | 2 | 0.9 to 1.3 |
| narrow_gyre | testmode | 4 corners | 6 | 24 | 18.5 to 20.2 |
| narrow_gyre | whole | 4 corners | 1.5 | 6 | 3.4 to 3.8 |
| narrow_gyre | power | tt | 1 | 1 | 3.4 |
| narrow_gyre | model | 4 corners | 2 | 8 | 6.0 to 10.3 |
| narrow_gyre | logic, flow | once | 4 | 4 | 1.9 (flow) |
| narrow_gyre | faults q_low, q_high, gain, window | their rows at 4 corners | | 20 | 6.5 minutes of wall time on 8 cores |
| narrow_gyre4 | range | tt with the code table, 3 corners without | 3 at tt, 1 | 6 | 11.4 at tt (`signoff sim` on 7431590) |
| narrow_gyre4 | qtune | 4 corners | 2 | 8 | 14 to 17 (the note *Fourth-order core*) |
| narrow_gyre4 | centre | 4 corners | 1.5 | 6 | 5.5 to 6.7 (the same note) |
| narrow_gyre4 | pair | 4 corners | 0.5 | 2 | about 2 (the same note) |
| narrow_gyre4 | spread | 10 samples | 0.2 | 2 | 0.3 (`signoff sim` on 7431590) |
| narrow_gyre4 | ringdown | 4 corners | 1.5 | 6 | about 5 at ff_cold (`signoff sim` on b32fe10) |
| narrow_gyre4 | ringcentre | 10 samples | 0.5 | 5 | - |
| narrow_gyre4 | whole | tt | 3 | 3 | 7.5 (`signoff sim` on 7431590, first coupling stage) |
| narrow_gyre4 | power | tt | 1 | 1 | - |
| narrow_gyre4 | fault round_trip | pair at 4 corners | 0.5 | 2 | about 2 a corner |
| resonator, qcell | DRC, LVS, extraction, cell rows | once | | 5 | - |
| total | | | | 145 | over 300 |

The allowance is the target and is not met. The two largest items are the counting
transient of test mode, whose time is now device evaluation at an 8 ps step, and the
code searches and code tables of range and qtune, which run one AC sweep a code pair.
