# CI time by step

Each step of `make test` is timed by `.ci/step` (wall and CPU seconds, child processes included). signoff's checks have the wall time that its report.json gives. Each planted fault has the time of the vicorner commands that ran in its copy of the project, which signoff's logs tie to the fault, so the copying itself is left out. The unit tests run beside the sample, so their wall time overlaps it.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 08:24 |
| Commit | ef93035+changes |
| Command | `vicorner report ci --run '2 cores=/tmp/ci2/main/build' --run '6 cores=/tmp/ci6/main/build' --markdown runs/bench_ci_steps.md` |

| Run | Commit of the clone |
| --- | --- |
| 2 cores | ef93035 |
| 6 cores | ef93035 |

| Step | 2 cores wall (s) | 2 cores CPU (s) | 6 cores wall (s) | 6 cores CPU (s) |
| --- | ---: | ---: | ---: | ---: |
| unit tests, beside the sample | 674 | 477 | 427 | 406 |
| sample | 1463 | 2301 | 775 | 2478 |
| liberty | 2 | 2 | 4 | 4 |
| gate: unseen points at the ends | 232 | 449 | 160 | 639 |
| gate: contour playback | 61 | 107 | 43 | 188 |
| gate: timed paths | 67 | 123 | 44 | 219 |
| signoff run, whole | 394 | 741 | 254 | 692 |
| liberty at tt_n40C_1v80 | 3 | 3 | 4 | 5 |
| manifest | 6 | 6 | 6 | 7 |
| playback at tt_n40C_1v80 | 18 | 30 | 16 | 47 |
| sample at tt_n40C_1v80 | 176 | 347 | 167 | 646 |
| unseen at tt_n40C_1v80 | 32 | 49 | 27 | 103 |
| signoff check lock | 0 | - | 0 | - |
| signoff check logic | 33 | - | 14 | - |
| signoff check liberty | 1 | - | 1 | - |
| signoff check arcs | 48 | - | 25 | - |
| signoff check reference | 8 | - | 5 | - |
| signoff check rebuilt | 0 | - | 1 | - |
| signoff check goals | 0 | - | 0 | - |
| signoff check faults | 345 | - | 228 | - |
| fault clean copy, its commands | 13 | 10 | 12 | 23 |
| fault master_transmission_gate, its commands | 340 | 531 | 224 | 444 |
| fault setup_hold_exchanged, its commands | 111 | 103 | 37 | 122 |
| kit report | 6 | 6 | 7 | 8 |
| make test, whole | 2517 | 4697 | 1562 | 5499 |
