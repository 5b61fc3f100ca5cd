# Kit comparison at tt_025C_1v80

The Liberty of corner tt_025C_1v80 (`build/lib/tt_025C_1v80/vicorner__tt_025C_1v80.lib`) is compared with the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`. Delays and slews are taken from signoff's own comparison of the two, and the setup and hold constraints are compared here, table by table, on the kit's index values. The error of an entry is its own value less the kit's, in ps and in percent of the kit's magnitude.

## Run

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 02:11 |
| Commit | 00076b9 |
| Command | `vicorner report kit --corner tt_025C_1v80 --markdown runs/kit_comparison_tt_025C_1v80.md` |
| Signoff verdict | OPEN |

## Errors against the kit

Medians are taken over the magnitude of the errors, in percent as signoff takes them and in ps. The worst delay or slew is the one with the largest percent error, and the worst constraint the one with the largest error in ps.

| Kind | Cell | Entries | Median error (%) | Median error (ps) | Worst error (%) | Worst error (ps) | Worst entry |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| delay | all | 637 | 4.21 | 16.75 | +17.75 | +237.98 | CLK-Q rising_edge cell_rise (0 6) |
| delay | sky130_fd_sc_hd__dfrtp_2 | 147 | 3.27 | 16.20 | +12.60 | +171.20 | CLK-Q rising_edge cell_rise (0 6) |
| delay | sky130_fd_sc_hd__dfxtp_4 | 98 | 2.34 | 13.45 | +6.48 | +19.75 | CLK-Q rising_edge cell_fall (0 0) |
| delay | sky130_fd_sc_hd__dlxtp_1 | 196 | 5.53 | 17.47 | +12.47 | +166.01 | D-Q combinational cell_rise (1 6) |
| delay | sky130_fd_sc_hd__edfxtp_1 | 98 | 4.72 | 23.41 | +17.75 | +237.98 | CLK-Q rising_edge cell_rise (0 6) |
| delay | sky130_fd_sc_hd__sdfxtp_1 | 98 | 3.03 | 15.06 | +12.02 | +158.65 | CLK-Q rising_edge cell_rise (1 6) |
| slew | all | 637 | 6.35 | 4.40 | +21.46 | +123.25 | CLK-Q rising_edge rise_transition (6 5) |
| slew | sky130_fd_sc_hd__dfrtp_2 | 147 | 6.76 | 3.32 | +14.10 | +72.99 | CLK-Q rising_edge rise_transition (2 5) |
| slew | sky130_fd_sc_hd__dfxtp_4 | 98 | 3.56 | 2.21 | +8.74 | +2.17 | CLK-Q rising_edge fall_transition (2 0) |
| slew | sky130_fd_sc_hd__dlxtp_1 | 196 | 7.99 | 5.06 | +14.43 | +32.97 | D-Q combinational rise_transition (5 4) |
| slew | sky130_fd_sc_hd__edfxtp_1 | 98 | 8.38 | 6.10 | +21.46 | +123.25 | CLK-Q rising_edge rise_transition (6 5) |
| slew | sky130_fd_sc_hd__sdfxtp_1 | 98 | 5.43 | 4.96 | +15.54 | +89.83 | CLK-Q rising_edge rise_transition (6 5) |
| constraint | all | 288 | 13.93 | 22.99 | +33.14 | +168.13 | CLK-D setup_rising fall_constraint (4 3) |
| constraint | sky130_fd_sc_hd__dfrtp_2 | 36 | 14.65 | 15.56 | +16.24 | +66.54 | CLK-D setup_rising fall_constraint (10 6) |
| constraint | sky130_fd_sc_hd__dfxtp_4 | 36 | 11.34 | 14.82 | +17.10 | +69.45 | CLK-D setup_rising fall_constraint (8 5) |
| constraint | sky130_fd_sc_hd__dlxtp_1 | 36 | 14.44 | 19.85 | +71.87 | +83.66 | GATE-D hold_falling rise_constraint (5 9) |
| constraint | sky130_fd_sc_hd__edfxtp_1 | 72 | 15.89 | 32.81 | +33.14 | +168.13 | CLK-D setup_rising fall_constraint (4 3) |
| constraint | sky130_fd_sc_hd__sdfxtp_1 | 108 | 13.73 | 26.10 | +62.38 | +118.51 | CLK-SCE setup_rising rise_constraint (4 5) |

Signoff gives these figures for the corner, and the same medians from this report are placed beside them.

| Figure | Signoff (%) | This report (%) |
| --- | ---: | ---: |
| kit_median_error_tt_025C_1v80_constraints_pct | 14.430 | 13.932 |
| kit_median_error_tt_025C_1v80_extracted_pct | 5.016 | 5.016 |

## Histograms

Delays and slews are binned in percent of the kit's value, and setup and hold constraints in ps. The bins of each histogram are evenly spaced at a step of 1, 2, 2.5 or 5 times a power of ten, 8 to 16 of them, and they are chosen from its own errors so that the two outer bins hold at most 5% of the entries. Every entry is counted in exactly one bin, which holds the errors from its lower edge up to, but not including, its upper edge.

| Delay error (%) | Entries |
| --- | ---: |
| < -4 | 12 |
| [-4, -2) | 31 |
| [-2, 0) | 92 |
| [0, 2) | 101 |
| [2, 4) | 83 |
| [4, 6) | 117 |
| [6, 8) | 102 |
| [8, 10) | 52 |
| [10, 12) | 28 |
| [12, 14) | 10 |
| >= 14 | 9 |
| total | 637 |

| Slew error (%) | Entries |
| --- | ---: |
| < -8 | 0 |
| [-8, -6) | 14 |
| [-6, -4) | 56 |
| [-4, -2) | 79 |
| [-2, 0) | 54 |
| [0, 2) | 46 |
| [2, 4) | 29 |
| [4, 6) | 33 |
| [6, 8) | 67 |
| [8, 10) | 56 |
| [10, 12) | 46 |
| [12, 14) | 77 |
| [14, 16) | 59 |
| >= 16 | 21 |
| total | 637 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -60 | 8 |
| [-60, -40) | 10 |
| [-40, -20) | 29 |
| [-20, 0) | 61 |
| [0, 20) | 72 |
| [20, 40) | 40 |
| [40, 60) | 34 |
| [60, 80) | 14 |
| [80, 100) | 8 |
| [100, 120) | 9 |
| >= 120 | 3 |
| total | 288 |

## Histograms by cell

The bins of each cell's histograms are chosen from that cell's errors alone.

### sky130_fd_sc_hd__dfrtp_2

| Delay error (%) | Entries |
| --- | ---: |
| < -3 | 0 |
| [-3, -2) | 3 |
| [-2, -1) | 3 |
| [-1, 0) | 13 |
| [0, 1) | 34 |
| [1, 2) | 18 |
| [2, 3) | 1 |
| [3, 4) | 12 |
| [4, 5) | 9 |
| [5, 6) | 18 |
| [6, 7) | 7 |
| [7, 8) | 10 |
| [8, 9) | 9 |
| [9, 10) | 4 |
| >= 10 | 6 |
| total | 147 |

| Slew error (%) | Entries |
| --- | ---: |
| < -6 | 6 |
| [-6, -4) | 12 |
| [-4, -2) | 4 |
| [-2, 0) | 13 |
| [0, 2) | 14 |
| [2, 4) | 14 |
| [4, 6) | 5 |
| [6, 8) | 14 |
| [8, 10) | 16 |
| [10, 12) | 21 |
| [12, 14) | 26 |
| [14, 16) | 2 |
| >= 16 | 0 |
| total | 147 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -40 | 0 |
| [-40, -30) | 4 |
| [-30, -20) | 1 |
| [-20, -10) | 4 |
| [-10, 0) | 5 |
| [0, 10) | 5 |
| [10, 20) | 9 |
| [20, 30) | 0 |
| [30, 40) | 2 |
| [40, 50) | 5 |
| >= 50 | 1 |
| total | 36 |

The histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_dfrtp_2_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_dfrtp_2_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_dfrtp_2_constraint.png`.

### sky130_fd_sc_hd__dfxtp_4

| Delay error (%) | Entries |
| --- | ---: |
| < -6 | 0 |
| [-6, -5) | 6 |
| [-5, -4) | 1 |
| [-4, -3) | 8 |
| [-3, -2) | 10 |
| [-2, -1) | 21 |
| [-1, 0) | 16 |
| [0, 1) | 1 |
| [1, 2) | 6 |
| [2, 3) | 4 |
| [3, 4) | 5 |
| [4, 5) | 5 |
| [5, 6) | 8 |
| [6, 7) | 7 |
| >= 7 | 0 |
| total | 98 |

| Slew error (%) | Entries |
| --- | ---: |
| < -8 | 0 |
| [-8, -6) | 8 |
| [-6, -4) | 6 |
| [-4, -2) | 43 |
| [-2, 0) | 13 |
| [0, 2) | 7 |
| [2, 4) | 0 |
| [4, 6) | 7 |
| [6, 8) | 9 |
| [8, 10) | 5 |
| >= 10 | 0 |
| total | 98 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -50 | 0 |
| [-50, -40) | 1 |
| [-40, -30) | 1 |
| [-30, -20) | 4 |
| [-20, -10) | 3 |
| [-10, 0) | 6 |
| [0, 10) | 6 |
| [10, 20) | 6 |
| [20, 30) | 2 |
| [30, 40) | 3 |
| [40, 50) | 2 |
| [50, 60) | 1 |
| >= 60 | 1 |
| total | 36 |

The histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_dfxtp_4_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_dfxtp_4_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_dfxtp_4_constraint.png`.

### sky130_fd_sc_hd__dlxtp_1

| Delay error (%) | Entries |
| --- | ---: |
| < -2 | 5 |
| [-2, -1) | 9 |
| [-1, 0) | 9 |
| [0, 1) | 8 |
| [1, 2) | 7 |
| [2, 3) | 16 |
| [3, 4) | 10 |
| [4, 5) | 21 |
| [5, 6) | 18 |
| [6, 7) | 27 |
| [7, 8) | 27 |
| [8, 9) | 10 |
| [9, 10) | 9 |
| [10, 11) | 6 |
| [11, 12) | 12 |
| >= 12 | 2 |
| total | 196 |

| Slew error (%) | Entries |
| --- | ---: |
| < -6 | 0 |
| [-6, -4) | 26 |
| [-4, -2) | 16 |
| [-2, 0) | 14 |
| [0, 2) | 14 |
| [2, 4) | 7 |
| [4, 6) | 8 |
| [6, 8) | 13 |
| [8, 10) | 12 |
| [10, 12) | 16 |
| [12, 14) | 46 |
| [14, 16) | 24 |
| >= 16 | 0 |
| total | 196 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -70 | 0 |
| [-70, -60) | 1 |
| [-60, -50) | 1 |
| [-50, -40) | 2 |
| [-40, -30) | 2 |
| [-30, -20) | 3 |
| [-20, -10) | 5 |
| [-10, 0) | 4 |
| [0, 10) | 4 |
| [10, 20) | 5 |
| [20, 30) | 2 |
| [30, 40) | 0 |
| [40, 50) | 3 |
| [50, 60) | 1 |
| [60, 70) | 2 |
| >= 70 | 1 |
| total | 36 |

The histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_dlxtp_1_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_dlxtp_1_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_dlxtp_1_constraint.png`.

### sky130_fd_sc_hd__edfxtp_1

| Delay error (%) | Entries |
| --- | ---: |
| < -2 | 3 |
| [-2, 0) | 6 |
| [0, 2) | 8 |
| [2, 4) | 19 |
| [4, 6) | 25 |
| [6, 8) | 7 |
| [8, 10) | 14 |
| [10, 12) | 4 |
| [12, 14) | 3 |
| [14, 16) | 4 |
| [16, 18) | 5 |
| >= 18 | 0 |
| total | 98 |

| Slew error (%) | Entries |
| --- | ---: |
| < -2 | 0 |
| [-2, 0) | 7 |
| [0, 2) | 7 |
| [2, 4) | 0 |
| [4, 6) | 9 |
| [6, 8) | 26 |
| [8, 10) | 16 |
| [10, 12) | 5 |
| [12, 14) | 2 |
| [14, 16) | 5 |
| [16, 18) | 0 |
| [18, 20) | 7 |
| [20, 22) | 14 |
| >= 22 | 0 |
| total | 98 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -100 | 2 |
| [-100, -80) | 2 |
| [-80, -60) | 3 |
| [-60, -40) | 4 |
| [-40, -20) | 7 |
| [-20, 0) | 14 |
| [0, 20) | 13 |
| [20, 40) | 5 |
| [40, 60) | 3 |
| [60, 80) | 6 |
| [80, 100) | 5 |
| [100, 120) | 5 |
| [120, 140) | 1 |
| [140, 160) | 1 |
| >= 160 | 1 |
| total | 72 |

The histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_edfxtp_1_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_edfxtp_1_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_edfxtp_1_constraint.png`.

### sky130_fd_sc_hd__sdfxtp_1

| Delay error (%) | Entries |
| --- | ---: |
| < -3 | 4 |
| [-3, -2) | 3 |
| [-2, -1) | 6 |
| [-1, 0) | 9 |
| [0, 1) | 13 |
| [1, 2) | 6 |
| [2, 3) | 12 |
| [3, 4) | 4 |
| [4, 5) | 6 |
| [5, 6) | 7 |
| [6, 7) | 8 |
| [7, 8) | 9 |
| [8, 9) | 3 |
| [9, 10) | 3 |
| [10, 11) | 1 |
| [11, 12) | 3 |
| [12, 13) | 1 |
| >= 13 | 0 |
| total | 98 |

| Slew error (%) | Entries |
| --- | ---: |
| < -6 | 0 |
| [-6, -4) | 12 |
| [-4, -2) | 16 |
| [-2, 0) | 7 |
| [0, 2) | 4 |
| [2, 4) | 8 |
| [4, 6) | 4 |
| [6, 8) | 5 |
| [8, 10) | 7 |
| [10, 12) | 4 |
| [12, 14) | 3 |
| [14, 16) | 28 |
| >= 16 | 0 |
| total | 98 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -40 | 2 |
| [-40, -30) | 3 |
| [-30, -20) | 4 |
| [-20, -10) | 7 |
| [-10, 0) | 13 |
| [0, 10) | 10 |
| [10, 20) | 14 |
| [20, 30) | 10 |
| [30, 40) | 16 |
| [40, 50) | 11 |
| [50, 60) | 8 |
| [60, 70) | 3 |
| [70, 80) | 1 |
| [80, 90) | 0 |
| [90, 100) | 2 |
| [100, 110) | 1 |
| >= 110 | 3 |
| total | 108 |

The histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_sdfxtp_1_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_sdfxtp_1_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_sdfxtp_1_constraint.png`.

## Tables against ngspice

Signoff simulates a few points of every delay and slew table again in ngspice. The error is the table's value less the ngspice value, in percent of the ngspice value. Where signoff gives two ngspice values, the nearer one is used.

| Kind | Cell | Points | Median error (%) | Worst error (%) | Worst point |
| --- | --- | ---: | ---: | ---: | --- |
| delay | sky130_fd_sc_hd__dfrtp_2 | 6 | 0.11 | -1.54 | RESET_B-Q/fall/between |
| delay | sky130_fd_sc_hd__dfxtp_4 | 4 | 0.09 | -0.52 | CLK-Q/fall/between |
| delay | sky130_fd_sc_hd__dlxtp_1 | 8 | 0.06 | -0.47 | D-Q/fall/between |
| delay | sky130_fd_sc_hd__edfxtp_1 | 4 | 0.31 | -0.70 | CLK-Q/rise/between |
| delay | sky130_fd_sc_hd__sdfxtp_1 | 4 | 0.08 | -0.62 | CLK-Q/rise/between |
| slew | sky130_fd_sc_hd__dfrtp_2 | 6 | 0.26 | +1.38 | RESET_B-Q/fall/between |
| slew | sky130_fd_sc_hd__dfxtp_4 | 4 | 0.08 | -0.64 | CLK-Q/fall/between |
| slew | sky130_fd_sc_hd__dlxtp_1 | 8 | 0.02 | -0.52 | D-Q/fall/between |
| slew | sky130_fd_sc_hd__edfxtp_1 | 4 | 0.05 | +0.96 | CLK-Q/fall/between |
| slew | sky130_fd_sc_hd__sdfxtp_1 | 4 | 0.18 | -0.35 | CLK-Q/rise |

## Files

Every compared entry is listed in `build/reports/kit_comparison_tt_025C_1v80.csv`, and the histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_constraint.png`.
