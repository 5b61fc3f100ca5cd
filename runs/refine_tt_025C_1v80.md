# Grid refinement at tt_025C_1v80

Every constraint table is bisected at the midpoint of every interval of each axis, on every grid line of the other axis, and inside every grid cell at a quarter, half (but in the last cell) and three quarters along both axes. A midpoint whose direct value lies more than nine tenths of 5% of it or 2 ps, whichever is larger, from the table's interpolation is added to its axis, an inside probe that misses adds both midpoints of its cell, and the table is characterised again. A probe is decided either by a bisection or, where the command says `--probes ends`, by two runs at the ends of that margin, which give the bisection's verdict wherever pass and fail are monotone; a miss found at the ends is listed by the margin it exceeds. The first round starts from the index values of the committed Liberty sample where there is one, and an axis grows to at most 17 values.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 23:38 |
| Commit | ecb923b+changes |
| Command | `vicorner refine dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner tt_025C_1v80 --start liberty/vicorner__tt_025C_1v80.lib --probes ends --markdown runs/refine_tt_025C_1v80.md` |

| Round | Midpoints checked | Missed | Tables grown |
| ---: | ---: | ---: | ---: |
| 1 | 5749 | 11 | 7 |
| 2 | 6141 | 3 | 2 |
| 3 | 6259 | 0 | 0 |

The first round starts from the index values of vicorner__tt_025C_1v80.lib.

| Table | Clock slews (ns) | Data slews (ns) |
| --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_2/D/hold_rising/fall_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__dfrtp_2/D/hold_rising/rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__dfrtp_2/D/setup_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.625, 0.75, 1, 1.25, 1.375, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__dfxtp_4/D/hold_rising/fall_constraint | 0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__dfxtp_4/D/hold_rising/rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__dfxtp_4/D/setup_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__dfxtp_4/D/setup_rising/rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__dlxtp_1/D/hold_falling/fall_constraint | 0.01, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| sky130_fd_sc_hd__dlxtp_1/D/hold_falling/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| sky130_fd_sc_hd__dlxtp_1/D/setup_falling/fall_constraint | 0.01, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| sky130_fd_sc_hd__dlxtp_1/D/setup_falling/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/D/hold_rising/fall_constraint | 0.01, 0.255, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/D/hold_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/D/setup_rising/fall_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/D/setup_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/DE/hold_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/DE/hold_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/DE/setup_rising/fall_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__edfxtp_1/DE/setup_rising/rise_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/D/hold_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.625, 0.75, 1, 1.25, 1.375, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/D/hold_rising/rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/D/setup_rising/fall_constraint | 0.01, 0.255, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/D/setup_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/SCD/hold_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/SCD/hold_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/SCD/setup_rising/fall_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/SCD/setup_rising/rise_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/hold_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/hold_rising/rise_constraint | 0.01, 0.1325, 0.19375, 0.255, 0.5, 0.75, 0.875, 1, 1.125, 1.25, 1.375, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/setup_rising/fall_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1.5 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/setup_rising/rise_constraint | 0.01, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
