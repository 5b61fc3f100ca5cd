# CI time by step

Each step of `make test` is timed by `.ci/step` (wall and CPU seconds, child processes included). signoff's checks have the wall time that its report.json gives. Each planted fault has the time of the vicorner commands that ran in its copy of the project, which signoff's logs tie to the fault, so the copying itself is left out. The unit tests run beside the sample, so their wall time overlaps it.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 02:11 |
| Commit | 02e1552 |
| Command | `vicorner report ci --run '2 cores=/tmp/ci/main/build' --markdown runs/bench_ci_steps.md` |

| Run | Commit of the clone |
| --- | --- |
| 2 cores | 00076b9 |

| Step | 2 cores wall (s) | 2 cores CPU (s) |
| --- | ---: | ---: |
| unit tests, beside the sample | 764 | 644 |
| sample | 1157 | 1538 |
| liberty | 1 | 1 |
| gate: unseen points at the ends | 214 | 376 |
| gate: contour playback | 66 | 120 |
| gate: timed paths | 59 | 113 |
| signoff run, whole | 410 | 792 |
| manifest | 2 | 2 |
| statistics | 21 | 35 |
| signoff check lock | 0 | - |
| signoff check logic | 19 | - |
| signoff check liberty | 1 | - |
| signoff check arcs | 28 | - |
| signoff check reference | 5 | - |
| signoff check rebuilt | 0 | - |
| signoff check goals | 0 | - |
| signoff check faults | 381 | - |
| fault clean copy, its commands | 17 | 10 |
| fault master_transmission_gate, its commands | 377 | 525 |
| fault nearest_first, its commands | 121 | 117 |
| fault setup_hold_exchanged, its commands | 80 | 78 |
| kit report | 5 | 5 |
| make test, whole | 1974 | 3664 |
