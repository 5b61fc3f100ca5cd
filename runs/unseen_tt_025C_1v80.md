# Unseen points at tt_025C_1v80

Direct bisections at points that no table or fit was built from are compared with the written Liberty, interpolated bilinearly, and with the contour fit. A table point passes within 5% or 2 ps, whichever is larger, and a contour point within B = 2 ps. These runs never feed a table.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 02:19 |
| Commit | 7570a90 |
| Command | `vicorner check unseen dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner tt_025C_1v80 --contours contours --markdown runs/unseen_tt_025C_1v80.md` |

| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |
| --- | ---: | ---: | ---: | ---: | --- |
| table | 1214 | 1214 | 0 | +16.37 | sky130_fd_sc_hd__edfxtp_1/D/CLK/hold_rising/fall_constraint table at 1.375, 1 ns |
| contour | 12003 | 12003 | 0 | +1.65 | sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour setup at 0.028327 ns at 0.01, 0.01 ns |

## Error in units of the bound

The error of a point is the table's or the fit's value less the boundary, in units of the point's own bound: 5% of the boundary or 2 ps, whichever is larger, for a table point and B for a contour point. A bin holds its lower edge, and the bins at -1 and +1 hold the ends of the bound. A point without a bin failed to simulate.

| Error in units of the bound | table | contour |
| --- | ---: | ---: |
| < -1, miss | 0 | 0 |
| [-1, -1/2) | 54 | 0 |
| [-1/2, 0) | 521 | 4600 |
| [0, 1/2) | 575 | 7399 |
| [1/2, 1] | 64 | 4 |
| > 1, miss | 0 | 0 |
| no bin | 0 | 0 |

| Error (ps) | table | contour |
| --- | ---: | ---: |
| < -0.9 | 259 | 0 |
| [-0.9, -0.8) | 28 | 1 |
| [-0.8, -0.7) | 34 | 0 |
| [-0.7, -0.6) | 31 | 2 |
| [-0.6, -0.5) | 32 | 5 |
| [-0.5, -0.4) | 34 | 8 |
| [-0.4, -0.3) | 46 | 18 |
| [-0.3, -0.2) | 22 | 209 |
| [-0.2, -0.1) | 55 | 1638 |
| [-0.1, 0) | 41 | 2719 |
| [0, 0.1) | 55 | 5727 |
| [0.1, 0.2) | 43 | 1459 |
| [0.2, 0.3) | 27 | 184 |
| [0.3, 0.4) | 40 | 20 |
| [0.4, 0.5) | 33 | 4 |
| [0.5, 0.6) | 34 | 3 |
| [0.6, 0.7) | 33 | 2 |
| >= 0.7 | 367 | 4 |
