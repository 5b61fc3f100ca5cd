# Unseen points at tt_025C_1v80, second release run

Direct bisections at points that no table or fit was built from are compared with the written Liberty, interpolated bilinearly, and with the contour fit. A table point passes within 5% or 2 ps, whichever is larger, and a contour point within B = 2 ps. These runs never feed a table.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 01:58 |
| Commit | 26a16a9+changes |
| Command | `vicorner check unseen dfxtp_4 dlxtp_1 --corner tt_025C_1v80 --contours contours --markdown runs/unseen_tt_025C_1v80.md` |

| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |
| --- | ---: | ---: | ---: | ---: | --- |
| table | 297 | 297 | 0 | -14.17 | sky130_fd_sc_hd__dfxtp_4/D/CLK/setup_rising/fall_constraint table at 0.295833, 0.833333 ns |
| contour | 9848 | 9838 | 0 | +5.35 | sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour setup at -0.137976 ns at 0.255, 1 ns |

| Error (ps) | table | contour |
| --- | ---: | ---: |
| < -4 | 17 | 0 |
| [-4, -3) | 2 | 2 |
| [-3, -2) | 12 | 1 |
| [-2, -1) | 38 | 5 |
| [-1, 0) | 91 | 3216 |
| [0, 1) | 80 | 6602 |
| [1, 2) | 36 | 15 |
| [2, 3) | 17 | 3 |
| [3, 4) | 4 | 2 |
| >= 4 | 0 | 2 |

## Misses

- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour setup at -0.137976 ns at 0.255, 1 ns: +5.35 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.572749 ns at 1.5, 1 ns: +4.10 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour setup at 0.032393 ns at 1.5, 1.5 ns: -3.48 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/fall contour setup at 0.200319 ns at 1, 0.255 ns: +2.25 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour setup at 0.078772 ns at 0.255, 0.1325 ns: +3.08 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.242529 ns at 0.5, 1.5 ns: -2.88 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour setup at 0.256191 ns at 1, 0.1325 ns: +3.82 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.111785 ns at 1, 0.255 ns: +2.10 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.120377 ns at 0.01, 0.01 ns: +2.60 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.43032 ns at 0.255, 1.5 ns: -3.60 ps against 2.00 ps
