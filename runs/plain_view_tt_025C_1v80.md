# Plain view against the kit at tt_025C_1v80

The Liberty built from the kit's plain netlists (`build/lib-plain/tt_025C_1v80/vicorner__tt_025C_1v80.lib`) is compared, table by table on the kit's index values, with the kit's delays and slews. The plain netlists carry no source or drain areas, so their diffusion capacitance is missing. No requirement signs this view off, so its figure is reported here and gates nothing.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-19 22:07 |
| Commit | cfa38c2+changes |
| Command | `vicorner report plain --corner tt_025C_1v80 --markdown runs/plain_view_tt_025C_1v80.md` |

| Kind | Cell | Entries | Median error (%) | Worst error (%) | Worst error (ps) | Worst entry |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| delay | all | 294 | 26.79 | -48.76 | -207.78 | GATE-Q rising_edge cell_fall (6 0) |
| delay | sky130_fd_sc_hd__dfxtp_4 | 98 | 31.79 | -43.91 | -235.04 | CLK-Q rising_edge cell_fall (6 0) |
| delay | sky130_fd_sc_hd__dlxtp_1 | 196 | 23.82 | -48.76 | -207.78 | GATE-Q rising_edge cell_fall (6 0) |
| slew | all | 294 | 13.30 | -36.98 | -8.79 | D-Q combinational rise_transition (0 0) |
| slew | sky130_fd_sc_hd__dfxtp_4 | 98 | 16.56 | -36.71 | -9.39 | CLK-Q rising_edge rise_transition (4 0) |
| slew | sky130_fd_sc_hd__dlxtp_1 | 196 | 12.67 | -36.98 | -8.79 | D-Q combinational rise_transition (0 0) |
| delay and slew | all | 588 | 22.31 | -48.76 | -207.78 | GATE-Q rising_edge cell_fall (6 0) |
| delay and slew | sky130_fd_sc_hd__dfxtp_4 | 196 | 25.34 | -43.91 | -235.04 | CLK-Q rising_edge cell_fall (6 0) |
| delay and slew | sky130_fd_sc_hd__dlxtp_1 | 392 | 19.13 | -48.76 | -207.78 | GATE-Q rising_edge cell_fall (6 0) |

| Error (%) | delay | slew |
| --- | ---: | ---: |
| < -30 | 111 | 55 |
| [-30, -25) | 56 | 17 |
| [-25, -20) | 37 | 36 |
| [-20, -15) | 33 | 18 |
| [-15, -10) | 30 | 21 |
| [-10, -5) | 6 | 71 |
| [-5, 0) | 9 | 20 |
| [0, 5) | 12 | 14 |
| [5, 10) | 0 | 0 |
| [10, 15) | 0 | 42 |
| [15, 20) | 0 | 0 |
| [20, 25) | 0 | 0 |
| [25, 30) | 0 | 0 |
| >= 30 | 0 | 0 |
