# Speed at tt_025C_1v80

One worker process loads the sky130_fd_sc_hd__dfxtp_4 deck and bisects the setup of D rising at three grid points from an unseeded bracket, with nothing cached.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 09:01 |
| Commit | b5fc8f7 |
| Command | `vicorner bench dfxtp_4 dlxtp_1 --corner tt_025C_1v80 --jobs 2 --markdown runs/bench_tt_025C_1v80.md` |

| Figure | Value |
| --- | ---: |
| ngspice | ngspice-45 |
| maximum transient step (ns) | 0.05 |
| session load (s) | 13.4 |
| transients per second | 3.36 |
| peak memory (MB) | 249 |

| Clock slew (ns) | Data slew (ns) | Setup (ps) | Transients | Bracket ends | Steps | Seconds a transient |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.01 | 0.01 | 73.00 | 16 | 2 | 13 | 0.347 |
| 0.5 | 0.5 | 99.25 | 16 | 2 | 13 | 0.253 |
| 1.5 | 1.5 | 138.75 | 16 | 2 | 13 | 0.294 |

## Rebuilds

The CI sample (dfxtp_4, dlxtp_1 at tt_025C_1v80, on the index values of the committed Liberty) is characterised on 2 workers into an empty cache, then again from that cache. A worker holds one deck for its life and loads it at the first run that the cache cannot answer.

| Figure | Cold | Warm |
| --- | ---: | ---: |
| wall time (s) | 573.2 | 7.9 |
| worker CPU time (s) | 954 | 13 |
| worker processes | 3 | 3 |
| deck loads | 3 | 0 |
| seconds in deck loads | 29.6 | 0.0 |
| transients | 3556 | 0 |
| figures read from the cache | 147 | 3703 |
| setup and hold values | 394 | 394 |
| constraint transients a value (bisection and d_ref) | 8.64 | 0.00 |
| bisection runs | 3158 | 3158 |
| worker seconds a value | 2.22 | 0.00 |

On 2 cores the cold rebuild would take about 7.9 min, its worker CPU time shared by two workers.

## Seeding

The bisection is replayed on the values that the cold rebuild found, each standing in for a cell whose pass boundary lies exactly there, under each seeding. A value's transients add the cold rebuild's 0.63 d_ref runs a value to the replayed runs, and its seconds take the cold rebuild's 0.257 worker seconds a constraint transient, because both seedings time the stimulus alike.

| Seeding | Values | Bisection runs | Runs a value | Transients a value | Seconds a value |
| --- | ---: | ---: | ---: | ---: | ---: |
| row before: previous value, 64 ps, T 3 ns | 394 | 4690 | 11.90 | 12.53 | 3.22 |
| table: value before plus the step of the row before, T 1 ns | 394 | 3158 | 8.02 | 8.64 | 2.22 |
