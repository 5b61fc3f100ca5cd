# CI time by step

Each step of `make test` is timed by `.ci/step` (wall and CPU seconds, child processes included). signoff's checks have the wall time that its report.json gives. Each planted fault has the time of the vicorner commands that ran in its copy of the project, which signoff's logs tie to the fault, so the copying itself is left out. The unit tests run beside the sample, so their wall time overlaps it.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 03:24 |
| Commit | a3b00dd |
| Command | `vicorner report ci --run 'before, 2 cores=/tmp/ci2b/main/build' --run 'after, 2 cores=/tmp/ci2a/main/build' --run 'after, 8 cores=/tmp/ci8b/main/build' --markdown runs/bench_ci_steps.md` |

| Run | Commit of the clone |
| --- | --- |
| before, 2 cores | 446309b |
| after, 2 cores | cfc815c |
| after, 8 cores | f9c93b5 |

| Step | before, 2 cores wall (s) | before, 2 cores CPU (s) | after, 2 cores wall (s) | after, 2 cores CPU (s) | after, 8 cores wall (s) | after, 8 cores CPU (s) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| unit tests, beside the sample | 522 | 323 | 538 | 353 | 259 | 281 |
| sample | 1270 | 2055 | 1264 | 2011 | 559 | 2076 |
| liberty | 3 | 3 | 4 | 4 | 3 | 4 |
| gate: unseen points at the ends | 159 | 310 | 241 | 463 | 138 | 588 |
| gate: contour playback | 41 | 77 | 77 | 132 | 35 | 200 |
| gate: timed paths | 81 | 155 | 100 | 191 | 40 | 226 |
| signoff run, whole | 547 | 995 | 415 | 749 | 280 | 733 |
| signoff check lock | 0 | - | 0 | - | 0 | - |
| signoff check logic | 26 | - | 22 | - | 8 | - |
| signoff check liberty | 1 | - | 1 | - | 1 | - |
| signoff check arcs | 36 | - | 35 | - | 16 | - |
| signoff check reference | 6 | - | 6 | - | 2 | - |
| signoff check rebuilt | 0 | - | 0 | - | 0 | - |
| signoff check goals | 0 | - | 0 | - | 0 | - |
| signoff check faults | 509 | - | 378 | - | 263 | - |
| fault clean copy, its commands | 42 | 33 | 13 | 11 | 12 | 26 |
| fault master_transmission_gate, its commands | 502 | 697 | 370 | 557 | 258 | 521 |
| fault setup_hold_exchanged, its commands | 179 | 185 | 120 | 111 | 25 | 119 |
| kit report | 11 | 11 | 11 | 10 | 10 | 11 |
| make test, whole | 2185 | 3999 | 2186 | 3983 | 1123 | 4181 |
