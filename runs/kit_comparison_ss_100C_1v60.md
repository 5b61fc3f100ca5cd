# Kit comparison at ss_100C_1v60

The Liberty of corner ss_100C_1v60 (`build/lib/ss_100C_1v60/vicorner__ss_100C_1v60.lib`) is compared with the kit's `sky130_fd_sc_hd__ss_100C_1v60.lib`. Delays and slews are taken from signoff's own comparison of the two, and the setup and hold constraints are compared here, table by table, on the kit's index values. The error of an entry is its own value less the kit's, in ps and in percent of the kit's magnitude.

## Run

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 19:10 |
| Commit | 2af81b2+changes |
| Command | `vicorner report kit --corner ss_100C_1v60 --liberty build/lib/ss_100C_1v60/vicorner__ss_100C_1v60.lib --markdown runs/kit_comparison_ss_100C_1v60.md` |
| Signoff verdict | FAIL |

## Errors against the kit

Medians are taken over the magnitude of the errors, in percent as signoff takes them and in ps. The worst delay or slew is the one with the largest percent error, and the worst constraint the one with the largest error in ps.

| Kind | Cell | Entries | Median error (%) | Median error (ps) | Worst error (%) | Worst error (ps) | Worst entry |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| delay | all | 637 | 14.51 | 138.66 | -27.91 | -376.47 | D-Q combinational cell_rise (6 0) |
| delay | sky130_fd_sc_hd__dfrtp_2 | 147 | 12.96 | 132.40 | -22.80 | -128.22 | RESET_B-Q clear cell_fall (0 3) |
| delay | sky130_fd_sc_hd__dfxtp_4 | 98 | 17.91 | 172.25 | -24.67 | -443.16 | CLK-Q rising_edge cell_rise (6 0) |
| delay | sky130_fd_sc_hd__dlxtp_1 | 196 | 12.75 | 121.18 | -27.91 | -376.47 | D-Q combinational cell_rise (6 0) |
| delay | sky130_fd_sc_hd__edfxtp_1 | 98 | 16.83 | 139.00 | -24.30 | -770.92 | CLK-Q rising_edge cell_fall (0 6) |
| delay | sky130_fd_sc_hd__sdfxtp_1 | 98 | 14.95 | 140.78 | -24.46 | -430.34 | CLK-Q rising_edge cell_rise (6 0) |
| slew | all | 637 | 14.00 | 14.12 | -23.40 | -688.11 | CLK-Q rising_edge fall_transition (3 6) |
| slew | sky130_fd_sc_hd__dfrtp_2 | 147 | 14.27 | 18.49 | -23.40 | -688.11 | CLK-Q rising_edge fall_transition (3 6) |
| slew | sky130_fd_sc_hd__dfxtp_4 | 98 | 17.51 | 20.85 | -21.97 | -537.30 | CLK-Q rising_edge fall_transition (2 6) |
| slew | sky130_fd_sc_hd__dlxtp_1 | 196 | 10.73 | 9.80 | -23.06 | -228.78 | GATE-Q rising_edge fall_transition (0 5) |
| slew | sky130_fd_sc_hd__edfxtp_1 | 98 | 8.57 | 24.62 | -22.03 | -672.41 | CLK-Q rising_edge fall_transition (5 6) |
| slew | sky130_fd_sc_hd__sdfxtp_1 | 98 | 12.91 | 7.91 | -23.18 | -232.44 | CLK-Q rising_edge fall_transition (2 5) |
| constraint | all | 288 | 22.44 | 124.79 | +105.25 | +601.11 | CLK-SCE setup_rising fall_constraint (8 0) |
| constraint | sky130_fd_sc_hd__dfrtp_2 | 36 | 25.50 | 123.96 | +62.78 | +326.34 | CLK-D setup_rising rise_constraint (12 0) |
| constraint | sky130_fd_sc_hd__dfxtp_4 | 36 | 21.94 | 125.07 | +34.95 | +309.18 | CLK-D setup_rising fall_constraint (15 12) |
| constraint | sky130_fd_sc_hd__dlxtp_1 | 36 | 31.40 | 90.88 | +77.48 | +553.19 | GATE-D hold_falling rise_constraint (10 11) |
| constraint | sky130_fd_sc_hd__edfxtp_1 | 72 | 22.12 | 130.10 | +104.31 | +580.46 | CLK-DE setup_rising fall_constraint (6 0) |
| constraint | sky130_fd_sc_hd__sdfxtp_1 | 108 | 20.61 | 125.97 | +105.25 | +601.11 | CLK-SCE setup_rising fall_constraint (8 0) |

Signoff gives these figures for the corner, and the same medians from this report are placed beside them.

| Figure | Signoff (%) | This report (%) |
| --- | ---: | ---: |
| kit_median_error_ss_100C_1v60_constraints_pct | 28.726 | 22.444 |
| kit_median_error_ss_100C_1v60_extracted_pct | 14.303 | 14.303 |

## Histograms

Delays and slews are binned in percent of the kit's value, and setup and hold constraints in ps. The bins of each histogram are evenly spaced at a step of 1, 2, 2.5 or 5 times a power of ten, 8 to 16 of them, and they are chosen from its own errors so that the two outer bins hold at most 5% of the entries. Every entry is counted in exactly one bin, which holds the errors from its lower edge up to, but not including, its upper edge.

| Delay error (%) | Entries |
| --- | ---: |
| < -26 | 3 |
| [-26, -24) | 13 |
| [-24, -22) | 30 |
| [-22, -20) | 65 |
| [-20, -18) | 76 |
| [-18, -16) | 86 |
| [-16, -14) | 66 |
| [-14, -12) | 31 |
| [-12, -10) | 83 |
| [-10, -8) | 61 |
| [-8, -6) | 50 |
| [-6, -4) | 38 |
| [-4, -2) | 19 |
| >= -2 | 16 |
| total | 637 |

| Slew error (%) | Entries |
| --- | ---: |
| < -24 | 0 |
| [-24, -22) | 84 |
| [-22, -20) | 73 |
| [-20, -18) | 46 |
| [-18, -16) | 79 |
| [-16, -14) | 37 |
| [-14, -12) | 28 |
| [-12, -10) | 41 |
| [-10, -8) | 29 |
| [-8, -6) | 24 |
| [-6, -4) | 48 |
| [-4, -2) | 15 |
| [-2, 0) | 105 |
| >= 0 | 28 |
| total | 637 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -350 | 5 |
| [-350, -300) | 6 |
| [-300, -250) | 10 |
| [-250, -200) | 14 |
| [-200, -150) | 18 |
| [-150, -100) | 20 |
| [-100, -50) | 30 |
| [-50, 0) | 29 |
| [0, 50) | 36 |
| [50, 100) | 22 |
| [100, 150) | 27 |
| [150, 200) | 18 |
| [200, 250) | 12 |
| [250, 300) | 19 |
| [300, 350) | 10 |
| [350, 400) | 3 |
| >= 400 | 9 |
| total | 288 |

## Histograms by cell

The bins of each cell's histograms are chosen from that cell's errors alone.

### sky130_fd_sc_hd__dfrtp_2

| Delay error (%) | Entries |
| --- | ---: |
| < -24 | 0 |
| [-24, -22) | 8 |
| [-22, -20) | 19 |
| [-20, -18) | 17 |
| [-18, -16) | 6 |
| [-16, -14) | 16 |
| [-14, -12) | 13 |
| [-12, -10) | 38 |
| [-10, -8) | 14 |
| [-8, -6) | 5 |
| [-6, -4) | 6 |
| >= -4 | 5 |
| total | 147 |

| Slew error (%) | Entries |
| --- | ---: |
| < -24 | 0 |
| [-24, -22) | 23 |
| [-22, -20) | 19 |
| [-20, -18) | 9 |
| [-18, -16) | 11 |
| [-16, -14) | 13 |
| [-14, -12) | 4 |
| [-12, -10) | 12 |
| [-10, -8) | 2 |
| [-8, -6) | 12 |
| [-6, -4) | 16 |
| [-4, -2) | 4 |
| [-2, 0) | 22 |
| >= 0 | 0 |
| total | 147 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -250 | 1 |
| [-250, -200) | 4 |
| [-200, -150) | 2 |
| [-150, -100) | 2 |
| [-100, -50) | 5 |
| [-50, 0) | 4 |
| [0, 50) | 3 |
| [50, 100) | 2 |
| [100, 150) | 4 |
| [150, 200) | 4 |
| [200, 250) | 1 |
| [250, 300) | 2 |
| [300, 350) | 2 |
| >= 350 | 0 |
| total | 36 |

The histograms are drawn in `build/reports/kit_comparison_ss_100C_1v60_dfrtp_2_delay.png`, `build/reports/kit_comparison_ss_100C_1v60_dfrtp_2_slew.png`, `build/reports/kit_comparison_ss_100C_1v60_dfrtp_2_constraint.png`.

### sky130_fd_sc_hd__dfxtp_4

| Delay error (%) | Entries |
| --- | ---: |
| < -24 | 4 |
| [-24, -23) | 1 |
| [-23, -22) | 0 |
| [-22, -21) | 1 |
| [-21, -20) | 21 |
| [-20, -19) | 9 |
| [-19, -18) | 12 |
| [-18, -17) | 12 |
| [-17, -16) | 2 |
| [-16, -15) | 1 |
| [-15, -14) | 9 |
| [-14, -13) | 1 |
| [-13, -12) | 1 |
| [-12, -11) | 6 |
| [-11, -10) | 7 |
| [-10, -9) | 11 |
| >= -9 | 0 |
| total | 98 |

| Slew error (%) | Entries |
| --- | ---: |
| < -22 | 0 |
| [-22, -21) | 14 |
| [-21, -20) | 3 |
| [-20, -19) | 18 |
| [-19, -18) | 8 |
| [-18, -17) | 11 |
| [-17, -16) | 23 |
| [-16, -15) | 0 |
| [-15, -14) | 0 |
| [-14, -13) | 1 |
| [-13, -12) | 6 |
| [-12, -11) | 2 |
| [-11, -10) | 6 |
| [-10, -9) | 6 |
| >= -9 | 0 |
| total | 98 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -300 | 1 |
| [-300, -250) | 4 |
| [-250, -200) | 0 |
| [-200, -150) | 2 |
| [-150, -100) | 4 |
| [-100, -50) | 2 |
| [-50, 0) | 4 |
| [0, 50) | 5 |
| [50, 100) | 2 |
| [100, 150) | 4 |
| [150, 200) | 3 |
| [200, 250) | 0 |
| [250, 300) | 4 |
| [300, 350) | 1 |
| >= 350 | 0 |
| total | 36 |

The histograms are drawn in `build/reports/kit_comparison_ss_100C_1v60_dfxtp_4_delay.png`, `build/reports/kit_comparison_ss_100C_1v60_dfxtp_4_slew.png`, `build/reports/kit_comparison_ss_100C_1v60_dfxtp_4_constraint.png`.

### sky130_fd_sc_hd__dlxtp_1

| Delay error (%) | Entries |
| --- | ---: |
| < -26 | 3 |
| [-26, -24) | 5 |
| [-24, -22) | 11 |
| [-22, -20) | 9 |
| [-20, -18) | 7 |
| [-18, -16) | 32 |
| [-16, -14) | 29 |
| [-14, -12) | 7 |
| [-12, -10) | 21 |
| [-10, -8) | 22 |
| [-8, -6) | 28 |
| [-6, -4) | 14 |
| [-4, -2) | 3 |
| >= -2 | 5 |
| total | 196 |

| Slew error (%) | Entries |
| --- | ---: |
| < -24 | 0 |
| [-24, -22) | 38 |
| [-22, -20) | 18 |
| [-20, -18) | 0 |
| [-18, -16) | 14 |
| [-16, -14) | 8 |
| [-14, -12) | 6 |
| [-12, -10) | 16 |
| [-10, -8) | 14 |
| [-8, -6) | 12 |
| [-6, -4) | 11 |
| [-4, -2) | 4 |
| [-2, 0) | 55 |
| >= 0 | 0 |
| total | 196 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -500 | 0 |
| [-500, -400) | 2 |
| [-400, -300) | 2 |
| [-300, -200) | 2 |
| [-200, -100) | 2 |
| [-100, 0) | 9 |
| [0, 100) | 10 |
| [100, 200) | 2 |
| [200, 300) | 2 |
| [300, 400) | 2 |
| [400, 500) | 2 |
| >= 500 | 1 |
| total | 36 |

The histograms are drawn in `build/reports/kit_comparison_ss_100C_1v60_dlxtp_1_delay.png`, `build/reports/kit_comparison_ss_100C_1v60_dlxtp_1_slew.png`, `build/reports/kit_comparison_ss_100C_1v60_dlxtp_1_constraint.png`.

### sky130_fd_sc_hd__edfxtp_1

| Delay error (%) | Entries |
| --- | ---: |
| < -24 | 2 |
| [-24, -22) | 5 |
| [-22, -20) | 5 |
| [-20, -18) | 16 |
| [-18, -16) | 25 |
| [-16, -14) | 1 |
| [-14, -12) | 0 |
| [-12, -10) | 4 |
| [-10, -8) | 2 |
| [-8, -6) | 4 |
| [-6, -4) | 16 |
| [-4, -2) | 7 |
| [-2, 0) | 1 |
| [0, 2) | 6 |
| [2, 4) | 4 |
| >= 4 | 0 |
| total | 98 |

| Slew error (%) | Entries |
| --- | ---: |
| < -22 | 2 |
| [-22, -20) | 12 |
| [-20, -18) | 4 |
| [-18, -16) | 18 |
| [-16, -14) | 9 |
| [-14, -12) | 3 |
| [-12, -10) | 1 |
| [-10, -8) | 0 |
| [-8, -6) | 0 |
| [-6, -4) | 14 |
| [-4, -2) | 7 |
| [-2, 0) | 0 |
| [0, 2) | 7 |
| [2, 4) | 12 |
| [4, 6) | 9 |
| >= 6 | 0 |
| total | 98 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -400 | 0 |
| [-400, -350) | 2 |
| [-350, -300) | 3 |
| [-300, -250) | 3 |
| [-250, -200) | 2 |
| [-200, -150) | 6 |
| [-150, -100) | 6 |
| [-100, -50) | 5 |
| [-50, 0) | 7 |
| [0, 50) | 10 |
| [50, 100) | 4 |
| [100, 150) | 6 |
| [150, 200) | 4 |
| [200, 250) | 2 |
| [250, 300) | 6 |
| [300, 350) | 3 |
| [350, 400) | 1 |
| >= 400 | 2 |
| total | 72 |

The histograms are drawn in `build/reports/kit_comparison_ss_100C_1v60_edfxtp_1_delay.png`, `build/reports/kit_comparison_ss_100C_1v60_edfxtp_1_slew.png`, `build/reports/kit_comparison_ss_100C_1v60_edfxtp_1_constraint.png`.

### sky130_fd_sc_hd__sdfxtp_1

| Delay error (%) | Entries |
| --- | ---: |
| < -24 | 2 |
| [-24, -22) | 5 |
| [-22, -20) | 10 |
| [-20, -18) | 15 |
| [-18, -16) | 9 |
| [-16, -14) | 10 |
| [-14, -12) | 9 |
| [-12, -10) | 7 |
| [-10, -8) | 12 |
| [-8, -6) | 13 |
| [-6, -4) | 2 |
| [-4, -2) | 4 |
| >= -2 | 0 |
| total | 98 |

| Slew error (%) | Entries |
| --- | ---: |
| < -24 | 0 |
| [-24, -22) | 21 |
| [-22, -20) | 7 |
| [-20, -18) | 7 |
| [-18, -16) | 2 |
| [-16, -14) | 7 |
| [-14, -12) | 8 |
| [-12, -10) | 4 |
| [-10, -8) | 7 |
| [-8, -6) | 0 |
| [-6, -4) | 7 |
| [-4, -2) | 0 |
| [-2, 0) | 28 |
| >= 0 | 0 |
| total | 98 |

| Constraint error (ps) | Entries |
| --- | ---: |
| < -300 | 0 |
| [-300, -250) | 2 |
| [-250, -200) | 7 |
| [-200, -150) | 8 |
| [-150, -100) | 6 |
| [-100, -50) | 14 |
| [-50, 0) | 9 |
| [0, 50) | 11 |
| [50, 100) | 11 |
| [100, 150) | 12 |
| [150, 200) | 6 |
| [200, 250) | 8 |
| [250, 300) | 6 |
| [300, 350) | 3 |
| >= 350 | 5 |
| total | 108 |

The histograms are drawn in `build/reports/kit_comparison_ss_100C_1v60_sdfxtp_1_delay.png`, `build/reports/kit_comparison_ss_100C_1v60_sdfxtp_1_slew.png`, `build/reports/kit_comparison_ss_100C_1v60_sdfxtp_1_constraint.png`.

## Tables against ngspice

Signoff simulates a few points of every delay and slew table again in ngspice. The error is the table's value less the ngspice value, in percent of the ngspice value. Where signoff gives two ngspice values, the nearer one is used.

| Kind | Cell | Points | Median error (%) | Worst error (%) | Worst point |
| --- | --- | ---: | ---: | ---: | --- |
| delay | sky130_fd_sc_hd__dfrtp_2 | 6 | 0.17 | -3.27 | RESET_B-Q/fall/between |
| delay | sky130_fd_sc_hd__dfxtp_4 | 4 | 1.00 | -2.65 | CLK-Q/fall/between |
| delay | sky130_fd_sc_hd__dlxtp_1 | 8 | 0.38 | -2.90 | GATE-Q/fall/between |
| delay | sky130_fd_sc_hd__edfxtp_1 | 4 | 0.33 | -3.28 | CLK-Q/fall/between |
| delay | sky130_fd_sc_hd__sdfxtp_1 | 4 | 0.33 | -0.60 | CLK-Q/rise/between |
| slew | sky130_fd_sc_hd__dfrtp_2 | 6 | 0.35 | -1.13 | CLK-Q/fall/between |
| slew | sky130_fd_sc_hd__dfxtp_4 | 4 | 0.37 | -0.62 | CLK-Q/fall/between |
| slew | sky130_fd_sc_hd__dlxtp_1 | 8 | 0.28 | -0.88 | GATE-Q/rise/between |
| slew | sky130_fd_sc_hd__edfxtp_1 | 4 | 0.18 | +0.31 | CLK-Q/fall/between |
| slew | sky130_fd_sc_hd__sdfxtp_1 | 4 | 0.48 | -0.87 | CLK-Q/rise/between |

## Files

Every compared entry is listed in `build/reports/kit_comparison_ss_100C_1v60.csv`, and the histograms are drawn in `build/reports/kit_comparison_ss_100C_1v60_delay.png`, `build/reports/kit_comparison_ss_100C_1v60_slew.png`, `build/reports/kit_comparison_ss_100C_1v60_constraint.png`.
