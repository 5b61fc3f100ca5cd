# Kit comparison at tt_025C_1v80

The Liberty built for corner tt_025C_1v80 (`build/lib/tt_025C_1v80/vicorner__tt_025C_1v80.lib`) is compared with the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`. Delays and slews are taken from signoff's own comparison of the two, and the setup and hold constraints are compared here, table by table, on the kit's index values. The error of an entry is its own value less the kit's, in ps and in percent of the kit's magnitude, and a median is taken over the magnitude of the percent errors.

## Run

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 08:51 |
| Commit | 5d0c59c |
| Command | `vicorner report kit --corner tt_025C_1v80 --markdown runs/kit_comparison_tt_025C_1v80.md` |
| Signoff verdict | PASS |

## Errors against the kit

The worst entry is the one with the largest magnitude of percent error.

| Kind | Cell | Entries | Median error (%) | Worst error (%) | Worst error (ps) | Worst entry |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| delay | all | 294 | 4.44 | +12.47 | +166.01 | D-Q combinational cell_rise (1 6) |
| delay | sky130_fd_sc_hd__dfxtp_4 | 98 | 2.34 | +6.48 | +19.75 | CLK-Q rising_edge cell_fall (0 0) |
| delay | sky130_fd_sc_hd__dlxtp_1 | 196 | 5.53 | +12.47 | +166.01 | D-Q combinational cell_rise (1 6) |
| slew | all | 294 | 5.06 | +14.43 | +32.97 | D-Q combinational rise_transition (5 4) |
| slew | sky130_fd_sc_hd__dfxtp_4 | 98 | 3.56 | +8.74 | +2.17 | CLK-Q rising_edge fall_transition (2 0) |
| slew | sky130_fd_sc_hd__dlxtp_1 | 196 | 7.99 | +14.43 | +32.97 | D-Q combinational rise_transition (5 4) |
| constraint | all | 72 | 12.97 | +1785.95 | +53.74 | GATE-D hold_falling rise_constraint (4 0) |
| constraint | sky130_fd_sc_hd__dfxtp_4 | 36 | 11.48 | +256.08 | +15.18 | CLK-D setup_rising fall_constraint (4 0) |
| constraint | sky130_fd_sc_hd__dlxtp_1 | 36 | 14.58 | +1785.95 | +53.74 | GATE-D hold_falling rise_constraint (4 0) |

Signoff gives these figures for the corner, and the same medians from this report are placed beside them.

| Figure | Signoff (%) | This report (%) |
| --- | ---: | ---: |
| kit_median_error_tt_025C_1v80_constraints_pct | 13.850 | 12.972 |
| kit_median_error_tt_025C_1v80_extracted_pct | 4.607 | 4.607 |

## Histograms

Every entry is counted in exactly one bin. A bin holds the errors from its lower edge up to, but not including, its upper edge.

| Error (%) | delay | slew | constraint |
| --- | ---: | ---: | ---: |
| < -30 | 0 | 0 | 7 |
| [-30, -25) | 0 | 0 | 2 |
| [-25, -20) | 0 | 0 | 0 |
| [-20, -15) | 0 | 0 | 5 |
| [-15, -10) | 0 | 0 | 7 |
| [-10, -5) | 6 | 20 | 7 |
| [-5, 0) | 79 | 106 | 4 |
| [0, 5) | 83 | 40 | 6 |
| [5, 10) | 106 | 42 | 8 |
| [10, 15) | 20 | 86 | 8 |
| [15, 20) | 0 | 0 | 4 |
| [20, 25) | 0 | 0 | 1 |
| [25, 30) | 0 | 0 | 2 |
| >= 30 | 0 | 0 | 11 |
| total | 294 | 294 | 72 |

## Tables against ngspice

Signoff simulates a few points of every delay and slew table again in ngspice. The error is the table's value less the ngspice value, in percent of the ngspice value. Where signoff gives two ngspice values, the nearer one is used.

| Kind | Cell | Points | Median error (%) | Worst error (%) | Worst point |
| --- | --- | ---: | ---: | ---: | --- |
| delay | sky130_fd_sc_hd__dfxtp_4 | 4 | 0.09 | -0.52 | CLK-Q/fall/between |
| delay | sky130_fd_sc_hd__dlxtp_1 | 8 | 0.06 | -0.47 | D-Q/fall/between |
| slew | sky130_fd_sc_hd__dfxtp_4 | 4 | 0.08 | -0.64 | CLK-Q/fall/between |
| slew | sky130_fd_sc_hd__dlxtp_1 | 8 | 0.02 | -0.52 | D-Q/fall/between |

## Files

Every compared entry is listed in `build/reports/kit_comparison_tt_025C_1v80.csv`, and the histograms are drawn in `build/reports/kit_comparison_tt_025C_1v80_delay.png`, `build/reports/kit_comparison_tt_025C_1v80_slew.png`, `build/reports/kit_comparison_tt_025C_1v80_constraint.png`.
