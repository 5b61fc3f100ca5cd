# Kit comparison at tt_025C_1v80

The Liberty built for corner tt_025C_1v80 (`build/lib/tt_025C_1v80/vicorner__tt_025C_1v80.lib`) is compared with the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`. Delays and slews are taken from signoff's own comparison of the two, and the setup and hold constraints are compared here, table by table, on the kit's index values. The error of an entry is its own value less the kit's, in ps and in percent of the kit's magnitude, and a median is taken over the magnitude of the percent errors.

## Run

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 18:20 |
| Commit | aef2172+changes |
| Command | `vicorner report kit --corner tt_025C_1v80 --markdown runs/kit_comparison_tt_025C_1v80.md` |
| Signoff verdict | PASS |

## Errors against the kit

The worst entry is the one with the largest magnitude of percent error.

| Kind | Cell | Entries | Median error (%) | Worst error (%) | Worst error (ps) | Worst entry |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| delay | all | 637 | 4.21 | +17.75 | +237.98 | CLK-Q rising_edge cell_rise (0 6) |
| delay | sky130_fd_sc_hd__dfrtp_2 | 147 | 3.27 | +12.60 | +171.20 | CLK-Q rising_edge cell_rise (0 6) |
| delay | sky130_fd_sc_hd__dfxtp_4 | 98 | 2.34 | +6.48 | +19.75 | CLK-Q rising_edge cell_fall (0 0) |
| delay | sky130_fd_sc_hd__dlxtp_1 | 196 | 5.53 | +12.47 | +166.01 | D-Q combinational cell_rise (1 6) |
| delay | sky130_fd_sc_hd__edfxtp_1 | 98 | 4.72 | +17.75 | +237.98 | CLK-Q rising_edge cell_rise (0 6) |
| delay | sky130_fd_sc_hd__sdfxtp_1 | 98 | 3.03 | +12.02 | +158.65 | CLK-Q rising_edge cell_rise (1 6) |
| slew | all | 637 | 6.35 | +21.46 | +123.25 | CLK-Q rising_edge rise_transition (6 5) |
| slew | sky130_fd_sc_hd__dfrtp_2 | 147 | 6.76 | +14.10 | +72.99 | CLK-Q rising_edge rise_transition (2 5) |
| slew | sky130_fd_sc_hd__dfxtp_4 | 98 | 3.56 | +8.74 | +2.17 | CLK-Q rising_edge fall_transition (2 0) |
| slew | sky130_fd_sc_hd__dlxtp_1 | 196 | 7.99 | +14.43 | +32.97 | D-Q combinational rise_transition (5 4) |
| slew | sky130_fd_sc_hd__edfxtp_1 | 98 | 8.38 | +21.46 | +123.25 | CLK-Q rising_edge rise_transition (6 5) |
| slew | sky130_fd_sc_hd__sdfxtp_1 | 98 | 5.43 | +15.54 | +89.83 | CLK-Q rising_edge rise_transition (6 5) |
| constraint | all | 288 | 14.03 | +1785.95 | +53.74 | GATE-D hold_falling rise_constraint (4 0) |
| constraint | sky130_fd_sc_hd__dfrtp_2 | 36 | 14.68 | +307.20 | +14.46 | CLK-D setup_rising fall_constraint (4 0) |
| constraint | sky130_fd_sc_hd__dfxtp_4 | 36 | 11.48 | +256.08 | +15.18 | CLK-D setup_rising fall_constraint (4 0) |
| constraint | sky130_fd_sc_hd__dlxtp_1 | 36 | 14.58 | +1785.95 | +53.74 | GATE-D hold_falling rise_constraint (4 0) |
| constraint | sky130_fd_sc_hd__edfxtp_1 | 72 | 16.81 | +635.47 | +107.14 | CLK-D setup_rising fall_constraint (4 0) |
| constraint | sky130_fd_sc_hd__sdfxtp_1 | 108 | 13.85 | +1316.68 | +35.17 | CLK-D setup_rising fall_constraint (6 0) |

Signoff gives these figures for the corner, and the same medians from this report are placed beside them.

| Figure | Signoff (%) | This report (%) |
| --- | ---: | ---: |
| kit_median_error_tt_025C_1v80_constraints_pct | 14.693 | 14.026 |
| kit_median_error_tt_025C_1v80_extracted_pct | 5.016 | 5.016 |

## Histograms

Every entry is counted in exactly one bin. A bin holds the errors from its lower edge up to, but not including, its upper edge.

| Error (%) | delay | slew | constraint |
| --- | ---: | ---: | ---: |
| < -30 | 0 | 0 | 23 |
| [-30, -25) | 0 | 0 | 6 |
| [-25, -20) | 0 | 0 | 4 |
| [-20, -15) | 0 | 0 | 14 |
| [-15, -10) | 0 | 0 | 14 |
| [-10, -5) | 9 | 36 | 19 |
| [-5, 0) | 126 | 167 | 28 |
| [0, 5) | 247 | 96 | 34 |
| [5, 10) | 208 | 135 | 35 |
| [10, 15) | 41 | 167 | 18 |
| [15, 20) | 6 | 22 | 24 |
| [20, 25) | 0 | 14 | 11 |
| [25, 30) | 0 | 0 | 9 |
| >= 30 | 0 | 0 | 49 |
| total | 637 | 637 | 288 |

## Histograms by cell

The errors of each cell are counted in the same bins.

### sky130_fd_sc_hd__dfrtp_2

| Error (%) | delay | slew | constraint |
| --- | ---: | ---: | ---: |
| < -30 | 0 | 0 | 5 |
| [-30, -25) | 0 | 0 | 0 |
| [-25, -20) | 0 | 0 | 1 |
| [-20, -15) | 0 | 0 | 1 |
| [-15, -10) | 0 | 0 | 2 |
| [-10, -5) | 0 | 14 | 1 |
| [-5, 0) | 19 | 21 | 4 |
| [0, 5) | 74 | 28 | 5 |
| [5, 10) | 48 | 35 | 5 |
| [10, 15) | 6 | 49 | 1 |
| [15, 20) | 0 | 0 | 2 |
| [20, 25) | 0 | 0 | 2 |
| [25, 30) | 0 | 0 | 0 |
| >= 30 | 0 | 0 | 7 |
| total | 147 | 147 | 36 |

The histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_dfrtp_2_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_dfrtp_2_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_dfrtp_2_constraint.png`.

### sky130_fd_sc_hd__dfxtp_4

| Error (%) | delay | slew | constraint |
| --- | ---: | ---: | ---: |
| < -30 | 0 | 0 | 4 |
| [-30, -25) | 0 | 0 | 0 |
| [-25, -20) | 0 | 0 | 0 |
| [-20, -15) | 0 | 0 | 1 |
| [-15, -10) | 0 | 0 | 4 |
| [-10, -5) | 6 | 14 | 3 |
| [-5, 0) | 56 | 56 | 2 |
| [0, 5) | 21 | 12 | 4 |
| [5, 10) | 15 | 16 | 6 |
| [10, 15) | 0 | 0 | 3 |
| [15, 20) | 0 | 0 | 2 |
| [20, 25) | 0 | 0 | 0 |
| [25, 30) | 0 | 0 | 1 |
| >= 30 | 0 | 0 | 6 |
| total | 98 | 98 | 36 |

The histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_dfxtp_4_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_dfxtp_4_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_dfxtp_4_constraint.png`.

### sky130_fd_sc_hd__dlxtp_1

| Error (%) | delay | slew | constraint |
| --- | ---: | ---: | ---: |
| < -30 | 0 | 0 | 3 |
| [-30, -25) | 0 | 0 | 2 |
| [-25, -20) | 0 | 0 | 0 |
| [-20, -15) | 0 | 0 | 4 |
| [-15, -10) | 0 | 0 | 3 |
| [-10, -5) | 0 | 6 | 4 |
| [-5, 0) | 23 | 50 | 2 |
| [0, 5) | 62 | 28 | 2 |
| [5, 10) | 91 | 26 | 2 |
| [10, 15) | 20 | 86 | 5 |
| [15, 20) | 0 | 0 | 2 |
| [20, 25) | 0 | 0 | 1 |
| [25, 30) | 0 | 0 | 1 |
| >= 30 | 0 | 0 | 5 |
| total | 196 | 196 | 36 |

The histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_dlxtp_1_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_dlxtp_1_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_dlxtp_1_constraint.png`.

### sky130_fd_sc_hd__edfxtp_1

| Error (%) | delay | slew | constraint |
| --- | ---: | ---: | ---: |
| < -30 | 0 | 0 | 5 |
| [-30, -25) | 0 | 0 | 2 |
| [-25, -20) | 0 | 0 | 3 |
| [-20, -15) | 0 | 0 | 4 |
| [-15, -10) | 0 | 0 | 4 |
| [-10, -5) | 0 | 0 | 5 |
| [-5, 0) | 9 | 7 | 10 |
| [0, 5) | 49 | 14 | 10 |
| [5, 10) | 24 | 44 | 3 |
| [10, 15) | 10 | 12 | 3 |
| [15, 20) | 6 | 7 | 5 |
| [20, 25) | 0 | 14 | 2 |
| [25, 30) | 0 | 0 | 3 |
| >= 30 | 0 | 0 | 13 |
| total | 98 | 98 | 72 |

The histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_edfxtp_1_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_edfxtp_1_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_edfxtp_1_constraint.png`.

### sky130_fd_sc_hd__sdfxtp_1

| Error (%) | delay | slew | constraint |
| --- | ---: | ---: | ---: |
| < -30 | 0 | 0 | 6 |
| [-30, -25) | 0 | 0 | 2 |
| [-25, -20) | 0 | 0 | 0 |
| [-20, -15) | 0 | 0 | 4 |
| [-15, -10) | 0 | 0 | 1 |
| [-10, -5) | 3 | 2 | 6 |
| [-5, 0) | 19 | 33 | 10 |
| [0, 5) | 41 | 14 | 13 |
| [5, 10) | 30 | 14 | 19 |
| [10, 15) | 5 | 20 | 6 |
| [15, 20) | 0 | 15 | 13 |
| [20, 25) | 0 | 0 | 6 |
| [25, 30) | 0 | 0 | 4 |
| >= 30 | 0 | 0 | 18 |
| total | 98 | 98 | 108 |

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
