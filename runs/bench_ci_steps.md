# CI time by step

Each step of `make test` is timed by `.ci/step` (wall and CPU seconds, child processes included). signoff's checks have the wall time that its report.json gives. Each planted fault has the time of the vicorner commands that ran in its copy of the project, which signoff's logs tie to the fault, so the copying itself is left out. The unit tests run beside the sample, so their wall time overlaps it.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 20:21 |
| Commit | 2119994 |
| Command | `vicorner report ci --run '2 cores=/tmp/ci2/main/build' --run '6 cores=/tmp/ci6/main/build' --markdown runs/bench_ci_steps.md` |

| Run | Commit of the clone |
| --- | --- |
| 2 cores | e06adf9 |
| 6 cores | e06adf9 |

| Step | 2 cores wall (s) | 2 cores CPU (s) | 6 cores wall (s) | 6 cores CPU (s) |
| --- | ---: | ---: | ---: | ---: |
| unit tests, beside the sample | 909 | 666 | 508 | 691 |
| sample | 1359 | 1891 | 641 | 1908 |
| liberty | 3 | 3 | 3 | 4 |
| gate: unseen points at the ends | 210 | 401 | 130 | 480 |
| gate: contour playback | 68 | 125 | 53 | 192 |
| gate: timed paths | 77 | 145 | 36 | 183 |
| signoff run, whole | 409 | 783 | 324 | 1008 |
| liberty at tt_n40C_1v80 | 3 | 3 | 3 | 4 |
| manifest | 5 | 5 | 5 | 6 |
| playback at tt_n40C_1v80 | 26 | 37 | 17 | 48 |
| sample at tt_n40C_1v80 | 176 | 342 | 102 | 415 |
| statistics | 35 | 56 | 40 | 90 |
| unseen at tt_n40C_1v80 | 28 | 41 | 27 | 108 |
| signoff check lock | 0 | - | 0 | - |
| signoff check logic | 27 | - | 8 | - |
| signoff check liberty | 1 | - | 1 | - |
| signoff check arcs | 43 | - | 18 | - |
| signoff check reference | 7 | - | 4 | - |
| signoff check rebuilt | 0 | - | 1 | - |
| signoff check goals | 0 | - | 0 | - |
| signoff check faults | 365 | - | 305 | - |
| fault clean copy, its commands | 35 | 23 | 32 | 44 |
| fault master_transmission_gate, its commands | 360 | 458 | 299 | 528 |
| fault nearest_first, its commands | 138 | 123 | 77 | 210 |
| fault setup_hold_exchanged, its commands | 94 | 87 | 55 | 132 |
| kit report | 9 | 9 | 9 | 10 |
| make test, whole | 2464 | 4564 | 1447 | 5207 |
