# Unseen points at tt_025C_1v80

Direct bisections at points that no table or fit was built from are compared with the written Liberty, interpolated bilinearly, and with the contour fit. A table point passes within 5% or 2 ps, whichever is larger, and a contour point within B = 2 ps. These runs never feed a table.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 08:51 |
| Commit | 5d0c59c |
| Command | `vicorner check unseen dfxtp_4 dlxtp_1 --corner tt_025C_1v80 --contours contours --markdown runs/unseen_tt_025C_1v80.md` |

| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |
| --- | ---: | ---: | ---: | ---: | --- |
| table | 297 | 297 | 0 | -14.17 | sky130_fd_sc_hd__dfxtp_4/D/CLK/setup_rising/fall_constraint table at 0.295833, 0.833333 ns |
| contour | 10370 | 10370 | 0 | +1.65 | sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour setup at 0.028435 ns at 0.01, 0.01 ns |

| Error (ps) | table | contour |
| --- | ---: | ---: |
| < -4 | 17 | 0 |
| [-4, -3) | 2 | 0 |
| [-3, -2) | 12 | 0 |
| [-2, -1) | 38 | 0 |
| [-1, 0) | 91 | 3506 |
| [0, 1) | 80 | 6858 |
| [1, 2) | 36 | 6 |
| [2, 3) | 17 | 0 |
| [3, 4) | 4 | 0 |
| >= 4 | 0 | 0 |
