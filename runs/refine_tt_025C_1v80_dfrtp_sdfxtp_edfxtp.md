# Grid refinement at tt_025C_1v80

Every constraint table is bisected at the midpoint of every interval of each axis, on every grid line of the other axis, and inside every grid cell at a quarter, half (but in the last cell) and three quarters along both axes. A midpoint whose direct value lies more than 5% of it or 2 ps, whichever is larger, from the table's interpolation is added to its axis, an inside probe that misses adds both midpoints of its cell, and the table is characterised again. The first round starts from the index values of the committed Liberty sample where there is one, and an axis grows to at most 17 values.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 17:24 |
| Commit | aef2172+changes |
| Command | `vicorner refine dfrtp_2 sdfxtp_1 edfxtp_1 --corner tt_025C_1v80 --markdown runs/refine_tt_025C_1v80_dfrtp_sdfxtp_edfxtp.md` |

| Round | Midpoints checked | Missed | Tables grown |
| ---: | ---: | ---: | ---: |
| 1 | 552 | 213 | 24 |
| 2 | 1815 | 128 | 19 |
| 3 | 3334 | 14 | 6 |
| 4 | 3777 | 0 | 0 |

| Table | Clock slews (ns) | Data slews (ns) |
| --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_2/hold_rising/fall_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__dfrtp_2/hold_rising/rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__dfrtp_2/setup_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_2/setup_rising/rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/hold_rising/fall_constraint | 0.01, 0.255, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/hold_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/setup_rising/fall_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/setup_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/hold_rising/fall_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/hold_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/setup_rising/fall_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/setup_rising/rise_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/hold_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.625, 0.75, 1, 1.25, 1.375, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/hold_rising/rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/setup_rising/fall_constraint | 0.01, 0.255, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/setup_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/hold_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/hold_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/setup_rising/fall_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/setup_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/hold_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/hold_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.125, 1.25, 1.375, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/setup_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/setup_rising/rise_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
