# CI time by step

Each step of `make test` is timed by `.ci/step` (wall and CPU seconds, child processes included). signoff's checks have the wall time that its report.json gives. Each planted fault has the time of the vicorner commands that ran in its copy of the project, which signoff's logs tie to the fault, so the copying itself is left out. The unit tests run beside the sample, so their wall time overlaps it.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 03:00 |
| Commit | 91ba7dc |
| Command | `vicorner report ci --run '2 cores 00076b9=/tmp/ci/main/build' --run '2 cores a339ef5=/tmp/ci3/main/build' --markdown runs/bench_ci_steps.md` |

| Run | Commit of the clone |
| --- | --- |
| 2 cores 00076b9 | 00076b9 |
| 2 cores a339ef5 | a339ef5 |

| Step | 2 cores 00076b9 wall (s) | 2 cores 00076b9 CPU (s) | 2 cores a339ef5 wall (s) | 2 cores a339ef5 CPU (s) |
| --- | ---: | ---: | ---: | ---: |
| unit tests, beside the sample | 764 | 644 | 746 | 548 |
| sample | 1157 | 1538 | 1253 | 1834 |
| liberty | 1 | 1 | 1 | 1 |
| gate: unseen points at the ends | 214 | 376 | 221 | 390 |
| gate: contour playback | 66 | 120 | 78 | 145 |
| gate: timed paths | 59 | 113 | 57 | 110 |
| signoff run, whole | 410 | 792 | 394 | 751 |
| manifest | 2 | 2 | 2 | 2 |
| statistics | 21 | 35 | 22 | 37 |
| signoff check lock | 0 | - | 0 | - |
| signoff check logic | 19 | - | 14 | - |
| signoff check liberty | 1 | - | 1 | - |
| signoff check arcs | 28 | - | 23 | - |
| signoff check reference | 5 | - | 5 | - |
| signoff check rebuilt | 0 | - | 0 | - |
| signoff check goals | 0 | - | 0 | - |
| signoff check faults | 381 | - | 370 | - |
| fault clean copy, its commands | 17 | 10 | 17 | 10 |
| fault master_transmission_gate, its commands | 377 | 525 | 366 | 504 |
| fault nearest_first, its commands | 121 | 117 | 121 | 111 |
| fault setup_hold_exchanged, its commands | 80 | 78 | 81 | 77 |
| kit report | 5 | 5 | 5 | 5 |
| make test, whole | 1974 | 3664 | 2084 | 3872 |
