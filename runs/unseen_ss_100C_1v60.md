# Unseen points at ss_100C_1v60

Direct bisections at points that no table or fit was built from are compared with the written Liberty, interpolated bilinearly, and with the contour fit. A table point passes within 5% or 2 ps, whichever is larger, and a contour point within B = 2 ps. These runs never feed a table.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 19:30 |
| Commit | 219ac3a+changes |
| Command | `vicorner check unseen dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner ss_100C_1v60 --contours contours --markdown runs/unseen_ss_100C_1v60.md` |

| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |
| --- | ---: | ---: | ---: | ---: | --- |
| table | 3947 | 3940 | 0 | +29.56 | sky130_fd_sc_hd__edfxtp_1/DE/CLK/hold_rising/fall_constraint table at 2.2925, 2.91667 ns |
| contour | 1310 | 1310 | 0 | +0.54 | sky130_fd_sc_hd__sdfxtp_1/SCD-CLK/fall contour D=1 SCE=1 setup at 0.266108 ns at 1.8775, 1.255 ns |

## Error in units of the bound

The error of a point is the table's or the fit's value less the boundary, in units of the point's own bound: 5% of the boundary or 2 ps, whichever is larger, for a table point and B for a contour point. A bin holds its lower edge, and the bins at -1 and +1 hold the ends of the bound. A point without a bin failed to simulate.

| Error in units of the bound | table | contour |
| --- | ---: | ---: |
| < -1, miss | 3 | 0 |
| [-1, -1/2) | 60 | 0 |
| [-1/2, 0) | 1776 | 644 |
| [0, 1/2) | 2034 | 666 |
| [1/2, 1] | 70 | 0 |
| > 1, miss | 4 | 0 |
| no bin | 0 | 0 |

| Error (ps) | table | contour |
| --- | ---: | ---: |
| < -6 | 151 | 0 |
| [-6, -5) | 70 | 0 |
| [-5, -4) | 74 | 0 |
| [-4, -3) | 129 | 0 |
| [-3, -2) | 168 | 0 |
| [-2, -1) | 287 | 0 |
| [-1, 0) | 978 | 644 |
| [0, 1) | 1017 | 666 |
| [1, 2) | 383 | 0 |
| [2, 3) | 232 | 0 |
| [3, 4) | 151 | 0 |
| [4, 5) | 124 | 0 |
| [5, 6) | 61 | 0 |
| [6, 7) | 36 | 0 |
| >= 7 | 86 | 0 |

## Misses

- sky130_fd_sc_hd__dfrtp_2/D/CLK/hold_rising/fall_constraint table at 0.061875, 0.061875 ns: -2.72 ps against 2.24 ps
- sky130_fd_sc_hd__dfrtp_2/D/CLK/hold_rising/fall_constraint table at 4.58333, 1.4625 ns: +2.44 ps against 2.00 ps
- sky130_fd_sc_hd__edfxtp_1/DE/CLK/setup_rising/rise_constraint table at 2.60417, 0.11375 ns: +4.58 ps against 2.00 ps
- sky130_fd_sc_hd__edfxtp_1/DE/CLK/setup_rising/rise_constraint table at 2.60417, 0.191562 ns: +6.00 ps against 3.35 ps
- sky130_fd_sc_hd__dlxtp_1/D/GATE/setup_falling/fall_constraint table at 0.373125, 0.061875 ns: +3.11 ps against 3.00 ps
- sky130_fd_sc_hd__dlxtp_1/D/GATE/setup_falling/fall_constraint table at 2.70833, 2.91667 ns: -2.64 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D/GATE/hold_falling/fall_constraint table at 0.2175, 0.061875 ns: -2.08 ps against 2.00 ps
