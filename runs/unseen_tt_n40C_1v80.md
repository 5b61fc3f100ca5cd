# Unseen points at tt_n40C_1v80

Direct bisections at points that no table or fit was built from are compared with the written Liberty, interpolated bilinearly, and with the contour fit. A table point passes within 5% or 2 ps, whichever is larger, and a contour point within B = 2 ps. These runs never feed a table.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 07:35 |
| Commit | 4d537c2 |
| Command | `vicorner check unseen dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner tt_n40C_1v80 --contours contours --markdown runs/unseen_tt_n40C_1v80.md` |

| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |
| --- | ---: | ---: | ---: | ---: | --- |
| table | 1379 | 1379 | 0 | -14.00 | sky130_fd_sc_hd__sdfxtp_1/D/CLK/setup_rising/fall_constraint table at 1.375, 1 ns |
| contour | 1384 | 1384 | 0 | +0.58 | sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.44781 ns at 0.5, 0.3775 ns |

## Error in units of the bound

The error of a point is the table's or the fit's value less the boundary, in units of the point's own bound: 5% of the boundary or 2 ps, whichever is larger, for a table point and B for a contour point. A bin holds its lower edge, and the bins at -1 and +1 hold the ends of the bound. A point without a bin failed to simulate.

| Error in units of the bound | table | contour |
| --- | ---: | ---: |
| < -1, miss | 0 | 0 |
| [-1, -1/2) | 52 | 0 |
| [-1/2, 0) | 605 | 501 |
| [0, 1/2) | 677 | 883 |
| [1/2, 1] | 45 | 0 |
| > 1, miss | 0 | 0 |
| no bin | 0 | 0 |

| Error (ps) | table | contour |
| --- | ---: | ---: |
| < -3.5 | 62 | 0 |
| [-3.5, -3) | 17 | 0 |
| [-3, -2.5) | 24 | 0 |
| [-2.5, -2) | 26 | 0 |
| [-2, -1.5) | 36 | 0 |
| [-1.5, -1) | 85 | 0 |
| [-1, -0.5) | 158 | 0 |
| [-0.5, 0) | 252 | 501 |
| [0, 0.5) | 257 | 882 |
| [0.5, 1) | 138 | 1 |
| [1, 1.5) | 98 | 0 |
| [1.5, 2) | 57 | 0 |
| [2, 2.5) | 44 | 0 |
| [2.5, 3) | 21 | 0 |
| [3, 3.5) | 20 | 0 |
| [3.5, 4) | 13 | 0 |
| [4, 4.5) | 12 | 0 |
| >= 4.5 | 59 | 0 |
