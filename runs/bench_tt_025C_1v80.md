# Speed of one worker at tt_025C_1v80

One worker process loads the sky130_fd_sc_hd__dfxtp_4 deck and bisects the setup of D rising at three grid points from an unseeded bracket, with nothing cached. Every bisection also needs one d_ref run, which the hold of the same point shares.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-19 22:05 |
| Commit | cfa38c2 |
| Command | `vicorner bench --markdown runs/bench_tt_025C_1v80.md` |

| Figure | Value |
| --- | ---: |
| ngspice | ngspice-45 |
| maximum transient step (ns) | 0.05 |
| session load (s) | 14.3 |
| transients per second | 2.50 |
| peak memory (MB) | 145 |

| Clock slew (ns) | Data slew (ns) | Setup (ps) | Transients | Bracket ends | Steps | Seconds a transient |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.01 | 0.01 | 73.00 | 18 | 2 | 15 | 0.398 |
| 0.5 | 0.5 | 99.25 | 18 | 2 | 15 | 0.372 |
| 1.5 | 1.5 | 138.75 | 18 | 2 | 15 | 0.431 |

The last characterisation of the corner (`build/results/tt_025C_1v80.extracted.json`) ran 1160 transients and read 33 from the cache in 139 s on 5 workers. Its 72 bisections took 13.5 runs each on average, because a row seeds each bracket from the previous value.
