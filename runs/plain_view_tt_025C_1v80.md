# Plain view against the kit at tt_025C_1v80

The Liberty built from the kit's plain netlists (`build/lib-plain/tt_025C_1v80/vicorner__tt_025C_1v80.lib`) is compared, table by table on the kit's index values, with the kit's delays, slews and constraints, as the kit comparison compares the written library. The plain netlists carry no source or drain areas, so their diffusion capacitance is missing. The plain view is held to 25% from the kit's tables at the median (`reference_plain_pct` of the locked limits). The written library is characterised on the extracted layout instead, so these figures gate nothing.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 21:48 |
| Commit | f98395d |
| Command | `vicorner report plain --corner tt_025C_1v80 --markdown runs/plain_view_tt_025C_1v80.md` |

The delays and slews lie 20.47% from the kit at the median, within the 25%.
The setups and holds lie 28.48% from the kit at the median, past the 25%, so they miss it.

| Kind | Cell | Entries | Median error (%) | Median error (ps) | Worst error (%) | Worst error (ps) | Worst entry |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| delay | all | 637 | 27.89 | 115.23 | -53.72 | -286.34 | CLK-Q rising_edge cell_rise (6 0) |
| delay | sky130_fd_sc_hd__dfrtp_2 | 147 | 25.59 | 119.83 | -45.96 | -255.71 | CLK-Q rising_edge cell_rise (6 0) |
| delay | sky130_fd_sc_hd__dfxtp_4 | 98 | 31.79 | 128.95 | -43.91 | -235.04 | CLK-Q rising_edge cell_fall (6 0) |
| delay | sky130_fd_sc_hd__dlxtp_1 | 196 | 23.82 | 84.57 | -48.76 | -207.78 | GATE-Q rising_edge cell_fall (6 0) |
| delay | sky130_fd_sc_hd__edfxtp_1 | 98 | 28.38 | 132.37 | -53.72 | -286.34 | CLK-Q rising_edge cell_rise (6 0) |
| delay | sky130_fd_sc_hd__sdfxtp_1 | 98 | 33.73 | 120.57 | -49.64 | -250.18 | CLK-Q rising_edge cell_fall (6 0) |
| slew | all | 637 | 14.29 | 9.77 | -38.56 | -9.30 | CLK-Q rising_edge rise_transition (6 0) |
| slew | sky130_fd_sc_hd__dfrtp_2 | 147 | 13.13 | 10.30 | -25.64 | -7.06 | CLK-Q rising_edge rise_transition (4 0) |
| slew | sky130_fd_sc_hd__dfxtp_4 | 98 | 16.56 | 9.97 | -36.71 | -9.39 | CLK-Q rising_edge rise_transition (4 0) |
| slew | sky130_fd_sc_hd__dlxtp_1 | 196 | 12.67 | 8.20 | -36.98 | -8.79 | D-Q combinational rise_transition (0 0) |
| slew | sky130_fd_sc_hd__edfxtp_1 | 98 | 19.88 | 18.87 | -38.10 | -11.75 | CLK-Q rising_edge rise_transition (5 0) |
| slew | sky130_fd_sc_hd__sdfxtp_1 | 98 | 13.93 | 8.72 | -38.56 | -9.30 | CLK-Q rising_edge rise_transition (6 0) |
| constraint | all | 288 | 28.48 | 48.84 | +49.87 | +191.28 | CLK-DE hold_rising rise_constraint (0 7) |
| constraint | sky130_fd_sc_hd__dfrtp_2 | 36 | 32.17 | 41.42 | -76.03 | -117.38 | CLK-D hold_rising fall_constraint (8 0) |
| constraint | sky130_fd_sc_hd__dfxtp_4 | 36 | 32.15 | 39.72 | -44.44 | -114.17 | CLK-D setup_rising rise_constraint (0 6) |
| constraint | sky130_fd_sc_hd__dlxtp_1 | 36 | 31.93 | 28.36 | -44.60 | -139.10 | GATE-D setup_falling rise_constraint (0 5) |
| constraint | sky130_fd_sc_hd__edfxtp_1 | 72 | 26.26 | 64.08 | +49.87 | +191.28 | CLK-DE hold_rising rise_constraint (0 7) |
| constraint | sky130_fd_sc_hd__sdfxtp_1 | 108 | 26.63 | 55.91 | +32.34 | +190.36 | CLK-SCE hold_rising fall_constraint (0 4) |
| delay and slew | all | 1274 | 20.47 | 58.73 | -53.72 | -286.34 | CLK-Q rising_edge cell_rise (6 0) |
| delay and slew | sky130_fd_sc_hd__dfrtp_2 | 294 | 18.07 | 50.28 | -45.96 | -255.71 | CLK-Q rising_edge cell_rise (6 0) |
| delay and slew | sky130_fd_sc_hd__dfxtp_4 | 196 | 25.34 | 84.87 | -43.91 | -235.04 | CLK-Q rising_edge cell_fall (6 0) |
| delay and slew | sky130_fd_sc_hd__dlxtp_1 | 392 | 19.13 | 57.29 | -48.76 | -207.78 | GATE-Q rising_edge cell_fall (6 0) |
| delay and slew | sky130_fd_sc_hd__edfxtp_1 | 196 | 23.05 | 92.80 | -53.72 | -286.34 | CLK-Q rising_edge cell_rise (6 0) |
| delay and slew | sky130_fd_sc_hd__sdfxtp_1 | 196 | 25.25 | 79.82 | -49.64 | -250.18 | CLK-Q rising_edge cell_fall (6 0) |

Delays and slews are binned in percent of the kit's value, constraints in ps. The bins of each histogram are evenly spaced at a step of 1, 2, 2.5 or 5 times a power of ten, 8 to 16 of them, and they are chosen from its own errors so that the two outer bins hold at most 5% of the entries. Every entry is counted in exactly one bin, which holds the errors from its lower edge up to, but not including, its upper edge.

| Delay error (%) | Entries |
| --- | ---: |
| < -50 | 3 |
| [-50, -45) | 22 |
| [-45, -40) | 45 |
| [-40, -35) | 102 |
| [-35, -30) | 106 |
| [-30, -25) | 99 |
| [-25, -20) | 73 |
| [-20, -15) | 66 |
| [-15, -10) | 61 |
| [-10, -5) | 21 |
| [-5, 0) | 12 |
| [0, 5) | 25 |
| >= 5 | 2 |
| total | 637 |

| Slew error (%) | Entries |
| --- | ---: |
| < -40 | 0 |
| [-40, -35) | 56 |
| [-35, -30) | 27 |
| [-30, -25) | 45 |
| [-25, -20) | 80 |
| [-20, -15) | 75 |
| [-15, -10) | 48 |
| [-10, -5) | 136 |
| [-5, 0) | 37 |
| [0, 5) | 21 |
| [5, 10) | 14 |
| [10, 15) | 84 |
| >= 15 | 14 |
| total | 637 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -140 | 5 |
| [-140, -120) | 7 |
| [-120, -100) | 13 |
| [-100, -80) | 17 |
| [-80, -60) | 24 |
| [-60, -40) | 22 |
| [-40, -20) | 30 |
| [-20, 0) | 32 |
| [0, 20) | 31 |
| [20, 40) | 21 |
| [40, 60) | 30 |
| [60, 80) | 19 |
| [80, 100) | 19 |
| [100, 120) | 3 |
| [120, 140) | 7 |
| >= 140 | 8 |
| total | 288 |
