# Grid refinement at tt_025C_1v80

Every constraint table is bisected at the midpoint of every interval of each axis, on every grid line of the other axis, and inside every grid cell at a quarter, half (but in the last cell) and three quarters along both axes. A midpoint whose direct value lies more than 5% of it or 2 ps, whichever is larger, from the table's interpolation is added to its axis, an inside probe that misses adds both midpoints of its cell, and the table is characterised again.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 06:43 |
| Commit | 53c51c5 |
| Command | `vicorner refine dfxtp_4 dlxtp_1 --corner tt_025C_1v80 --markdown runs/refine_tt_025C_1v80.md` |

| Round | Midpoints checked | Missed | Tables grown |
| ---: | ---: | ---: | ---: |
| 1 | 1534 | 0 | 0 |

| Table | Clock slews (ns) | Data slews (ns) |
| --- | --- | --- |
