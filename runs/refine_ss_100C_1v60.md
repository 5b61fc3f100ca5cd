# Grid refinement at ss_100C_1v60

Every constraint table is bisected at the midpoint of every interval of each axis, on every grid line of the other axis, and inside every grid cell at a quarter, half (but in the last cell) and three quarters along both axes. A midpoint whose direct value lies more than nine tenths of 5% of it or 2 ps, whichever is larger, from the table's interpolation is added to its axis, an inside probe that misses adds both midpoints of its cell, and the table is characterised again. A probe is decided either by a bisection or, where the command says `--probes ends`, by two runs at the ends of that margin, which give the bisection's verdict wherever pass and fail are monotone; a miss found at the ends is listed by the margin it exceeds. The first round starts from the index values of the committed Liberty sample where there is one, and an axis grows to at most 17 values.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 18:47 |
| Commit | 219ac3a |
| Command | `vicorner refine dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner ss_100C_1v60 --start grids/ss_100C_1v60_round1.json --probes ends --markdown runs/refine_ss_100C_1v60.md` |

| Round | Midpoints checked | Missed | Tables grown |
| ---: | ---: | ---: | ---: |
| 1 | 15001 | 152 | 21 |
| 2 | 19649 | 49 | 2 |
| 3 | 19959 | 45 | 2 |
| 4 | 20238 | 41 | 0 |

The first round starts from the index values of ss_100C_1v60_round1.json.

Tables that still miss, at 17 index values an axis or after the last round, by at least:

- sky130_fd_sc_hd__dfrtp_2/D/CLK/hold_rising/fall_constraint: 2.66 ps
- sky130_fd_sc_hd__dlxtp_1/D/GATE/hold_falling/fall_constraint: 3.31 ps
- sky130_fd_sc_hd__dlxtp_1/D/GATE/setup_falling/fall_constraint: 2.84 ps
- sky130_fd_sc_hd__edfxtp_1/DE/CLK/setup_rising/rise_constraint: 4.39 ps

| Table | Clock slews (ns) | Data slews (ns) |
| --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_2/D/hold_rising/fall_constraint | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dfrtp_2/D/hold_rising/rise_constraint | 0.01, 0.0878125, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.788125, 0.94375, 1.255, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dfrtp_2/D/setup_rising/fall_constraint | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.788125, 0.94375, 1.255, 1.56625, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.0878125, 0.165625, 0.243438, 0.32125, 0.399062, 0.476875, 0.6325, 0.94375, 1.09937, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dfrtp_2/D/setup_rising/rise_constraint | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.788125, 0.94375, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dfxtp_4/D/hold_rising/fall_constraint | 0.01, 0.0878125, 0.165625, 0.243438, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.0878125, 0.165625, 0.32125, 0.476875, 0.554688, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dfxtp_4/D/hold_rising/rise_constraint | 0.01, 0.0878125, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dfxtp_4/D/setup_rising/fall_constraint | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.788125, 0.94375, 1.255, 1.56625, 1.8775, 2.18875, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.0878125, 0.165625, 0.243438, 0.32125, 0.399062, 0.476875, 0.6325, 0.94375, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dfxtp_4/D/setup_rising/rise_constraint | 0.01, 0.0878125, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.788125, 0.94375, 1.255, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dlxtp_1/D/hold_falling/fall_constraint | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 |
| sky130_fd_sc_hd__dlxtp_1/D/hold_falling/rise_constraint | 0.01, 0.32125, 0.6325, 1.255, 1.8775, 2.5, 3.125, 3.75, 4.375, 4.6875, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dlxtp_1/D/setup_falling/fall_constraint | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__dlxtp_1/D/setup_falling/rise_constraint | 0.01, 0.165625, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 | 0.01, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__edfxtp_1/D/hold_rising/fall_constraint | 0.01, 0.32125, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.18875, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.0878125, 0.165625, 0.243438, 0.32125, 0.399062, 0.476875, 0.6325, 0.94375, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__edfxtp_1/D/hold_rising/rise_constraint | 0.01, 0.165625, 0.32125, 0.6325, 1.255, 1.8775, 2.5, 3.125, 3.75, 5 | 0.01, 0.165625, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__edfxtp_1/D/setup_rising/fall_constraint | 0.01, 0.32125, 0.6325, 1.255, 1.8775, 2.18875, 2.5, 2.8125, 3.125, 3.75, 4.375, 5 | 0.01, 0.0878125, 0.165625, 0.243438, 0.32125, 0.476875, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__edfxtp_1/D/setup_rising/rise_constraint | 0.01, 0.165625, 0.32125, 0.6325, 1.255, 1.8775, 2.5, 3.125, 3.75, 5 | 0.01, 0.165625, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__edfxtp_1/DE/hold_rising/fall_constraint | 0.01, 0.32125, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.18875, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.788125, 0.94375, 1.255, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__edfxtp_1/DE/hold_rising/rise_constraint | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 1.255, 1.41063, 1.48844, 1.56625, 1.8775, 2.18875, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.0294531, 0.0489062, 0.0878125, 0.165625, 0.243438, 0.32125, 0.399062, 0.476875, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__edfxtp_1/DE/setup_rising/fall_constraint | 0.01, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 | 0.01, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__edfxtp_1/DE/setup_rising/rise_constraint | 0.01, 0.32125, 0.6325, 1.255, 1.8775, 2.18875, 2.5, 2.8125, 3.125, 3.75, 5 | 0.01, 0.0878125, 0.165625, 0.243438, 0.32125, 0.399062, 0.476875, 0.554688, 0.6325, 0.788125, 0.94375, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/D/hold_rising/fall_constraint | 0.01, 0.165625, 0.32125, 0.399062, 0.476875, 0.6325, 0.788125, 0.94375, 1.255, 1.56625, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.0878125, 0.165625, 0.32125, 0.399062, 0.476875, 0.6325, 0.788125, 0.94375, 1.09937, 1.255, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/D/hold_rising/rise_constraint | 0.01, 0.165625, 0.32125, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/D/setup_rising/fall_constraint | 0.01, 0.32125, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.18875, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.0878125, 0.165625, 0.243438, 0.32125, 0.399062, 0.476875, 0.6325, 0.94375, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/D/setup_rising/rise_constraint | 0.01, 0.165625, 0.32125, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 5 | 0.01, 0.165625, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/SCD/hold_rising/fall_constraint | 0.01, 0.165625, 0.32125, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/SCD/hold_rising/rise_constraint | 0.01, 0.165625, 0.32125, 0.6325, 0.94375, 1.255, 1.8775, 2.5, 3.125, 3.75, 5 | 0.01, 0.165625, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/SCD/setup_rising/fall_constraint | 0.01, 0.32125, 0.6325, 1.255, 1.56625, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/SCD/setup_rising/rise_constraint | 0.01, 0.165625, 0.32125, 0.6325, 1.255, 1.8775, 2.5, 3.125, 3.75, 5 | 0.01, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/hold_rising/fall_constraint | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.32125, 0.399062, 0.476875, 0.554688, 0.6325, 0.788125, 0.94375, 1.255, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/hold_rising/rise_constraint | 0.01, 0.165625, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.165625, 0.243438, 0.32125, 0.476875, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/setup_rising/fall_constraint | 0.01, 0.165625, 0.32125, 0.6325, 1.255, 2.5, 3.75, 4.375, 5 | 0.01, 0.0878125, 0.165625, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/setup_rising/rise_constraint | 0.01, 0.32125, 0.6325, 1.255, 1.56625, 1.64406, 1.72188, 1.8775, 2.5, 3.125, 3.75, 4.375, 5 | 0.01, 0.0294531, 0.0489062, 0.0878125, 0.126719, 0.165625, 0.243438, 0.32125, 0.399062, 0.476875, 0.6325, 1.255, 2.5, 3.75, 5 |
