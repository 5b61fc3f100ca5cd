# CI time by step

Each step of `make test` is timed by `.ci/step` (wall and CPU seconds, child processes included). signoff's checks have the wall time that its report.json gives. Each planted fault has the time of the vicorner commands that ran in its copy of the project, which signoff's logs tie to the fault, so the copying itself is left out. The unit tests run beside the sample, so their wall time overlaps it.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 03:43 |
| Commit | db391a9 |
| Command | `vicorner report ci --run '2 cores a339ef5=/tmp/ci3/main/build' --run '2 cores a4c9463=/tmp/ci/main/build' --markdown runs/bench_ci_steps.md` |

| Run | Commit of the clone |
| --- | --- |
| 2 cores a339ef5 | a339ef5 |
| 2 cores a4c9463 | a4c9463 |

| Step | 2 cores a339ef5 wall (s) | 2 cores a339ef5 CPU (s) | 2 cores a4c9463 wall (s) | 2 cores a4c9463 CPU (s) |
| --- | ---: | ---: | ---: | ---: |
| unit tests, beside the sample | 746 | 548 | 632 | 433 |
| sample | 1253 | 1834 | 1105 | 1643 |
| liberty | 1 | 1 | 1 | 1 |
| gate: unseen points at the ends | 221 | 390 | 243 | 429 |
| gate: contour playback | 78 | 145 | 75 | 141 |
| gate: timed paths | 57 | 110 | 61 | 114 |
| signoff run, whole | 394 | 751 | 399 | 769 |
| manifest | 2 | 2 | 2 | 2 |
| statistics | 22 | 37 | 23 | 39 |
| signoff check lock | 0 | - | 0 | - |
| signoff check logic | 14 | - | 16 | - |
| signoff check liberty | 1 | - | 1 | - |
| signoff check arcs | 23 | - | 22 | - |
| signoff check reference | 5 | - | 4 | - |
| signoff check rebuilt | 0 | - | 0 | - |
| signoff check goals | 0 | - | 0 | - |
| signoff check faults | 370 | - | 376 | - |
| fault clean copy, its commands | 17 | 10 | 17 | 9 |
| fault master_transmission_gate, its commands | 366 | 504 | 373 | 520 |
| fault nearest_first, its commands | 121 | 111 | 128 | 119 |
| fault setup_hold_exchanged, its commands | 81 | 77 | 75 | 71 |
| kit report | 5 | 5 | 4 | 4 |
| make test, whole | 2084 | 3872 | 1956 | 3617 |
