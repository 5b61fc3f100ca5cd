# Unseen points at tt_025C_1v80, third release run

Direct bisections at points that no table or fit was built from are compared with the written Liberty, interpolated bilinearly, and with the contour fit. A table point passes within 5% or 2 ps, whichever is larger, and a contour point within B = 2 ps. These runs never feed a table.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 02:20 |
| Commit | 2e420a2+changes |
| Command | `vicorner check unseen dfxtp_4 dlxtp_1 --corner tt_025C_1v80 --contours contours --markdown runs/unseen_tt_025C_1v80.md` |

| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |
| --- | ---: | ---: | ---: | ---: | --- |
| table | 297 | 297 | 0 | -14.17 | sky130_fd_sc_hd__dfxtp_4/D/CLK/setup_rising/fall_constraint table at 0.295833, 0.833333 ns |
| contour | 9898 | 9897 | 0 | +2.10 | sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.111785 ns at 1, 0.255 ns |

| Error (ps) | table | contour |
| --- | ---: | ---: |
| < -4 | 17 | 0 |
| [-4, -3) | 2 | 0 |
| [-3, -2) | 12 | 0 |
| [-2, -1) | 38 | 0 |
| [-1, 0) | 91 | 3256 |
| [0, 1) | 80 | 6632 |
| [1, 2) | 36 | 9 |
| [2, 3) | 17 | 1 |
| [3, 4) | 4 | 0 |
| >= 4 | 0 | 0 |

## Misses

- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.111785 ns at 1, 0.255 ns: +2.10 ps against 2.00 ps
