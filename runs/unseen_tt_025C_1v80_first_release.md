# Unseen points at tt_025C_1v80, first release run

Direct bisections at points that no table or fit was built from are compared with the written Liberty, interpolated bilinearly, and with the contour fit. A table point passes within 5% or 2 ps, whichever is larger, and a contour point within B = 2 ps. These runs never feed a table.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 00:12 |
| Commit | 08e6a65+changes |
| Command | `vicorner check unseen dfxtp_4 dlxtp_1 --corner tt_025C_1v80 --contours contours --markdown runs/unseen_tt_025C_1v80.md` |

| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |
| --- | ---: | ---: | ---: | ---: | --- |
| table | 275 | 273 | 0 | -14.06 | sky130_fd_sc_hd__dfxtp_4/D/CLK/setup_rising/fall_constraint table at 0.0508333, 0.833333 ns |
| contour | 4389 | 4332 | 0 | -20.10 | sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour setup at -0.198042 ns at 1.5, 1 ns |

| Error (ps) | table | contour |
| --- | ---: | ---: |
| < -4 | 15 | 5 |
| [-4, -3) | 2 | 0 |
| [-3, -2) | 12 | 2 |
| [-2, -1) | 36 | 17 |
| [-1, 0) | 89 | 1442 |
| [0, 1) | 69 | 2813 |
| [1, 2) | 28 | 60 |
| [2, 3) | 18 | 26 |
| [3, 4) | 6 | 8 |
| >= 4 | 0 | 16 |

## Misses

- sky130_fd_sc_hd__dfxtp_4/D/CLK/setup_rising/fall_constraint table at 0.336667, 0.0916667 ns: +3.47 ps against 3.34 ps
- sky130_fd_sc_hd__dfxtp_4/D/CLK/setup_rising/fall_constraint table at 1.16667, 0.0916667 ns: +2.14 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour setup at 0.039091 ns at 0.01, 0.01 ns: +2.12 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.781249 ns at 0.01, 1 ns: +2.71 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.923249 ns at 0.01, 1.5 ns: +4.02 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.439579 ns at 0.01, 1.5 ns: -15.67 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.403587 ns at 0.01, 1.5 ns: +14.47 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour setup at 0.073214 ns at 0.1325, 0.01 ns: +2.05 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.744843 ns at 0.1325, 1 ns: +2.93 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.888349 ns at 0.1325, 1.5 ns: +4.25 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.724896 ns at 0.255, 1 ns: +2.93 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.86777 ns at 0.255, 1.5 ns: +3.87 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.707244 ns at 0.5, 1 ns: +2.39 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.849377 ns at 0.5, 1.5 ns: +3.98 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.840727 ns at 0.75, 1.5 ns: +4.08 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.16735 ns at 1, 0.255 ns: +7.02 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour setup at 0.056215 ns at 1, 0.255 ns: -5.43 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.836674 ns at 1, 1.5 ns: +3.44 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.613023 ns at 1.5, 1 ns: +10.25 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour setup at -0.198042 ns at 1.5, 1 ns: -20.10 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/rise contour hold at 0.836529 ns at 1.5, 1.5 ns: +2.51 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/fall contour setup at 0.475222 ns at 0.01, 1.5 ns: -2.89 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/fall contour setup at 0.609181 ns at 0.01, 1.5 ns: +3.38 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/fall contour hold at 1.48298 ns at 0.75, 1.5 ns: +2.00 ps against 2.00 ps
- sky130_fd_sc_hd__dfxtp_4/D-CLK/fall contour hold at 1.47253 ns at 1, 1.5 ns: +3.04 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour setup at 0.12573 ns at 0.255, 0.01 ns: +4.24 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour setup at 0.153742 ns at 0.5, 0.1325 ns: +3.26 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour setup at 0.105665 ns at 0.5, 0.255 ns: +6.21 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.179127 ns at 0.5, 0.5 ns: +2.69 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.07333 ns at 1, 0.01 ns: +2.31 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.044184 ns at 1.5, 0.01 ns: +6.27 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.072906 ns at 1.5, 0.1325 ns: +5.73 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.087737 ns at 1.5, 0.255 ns: +4.98 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour hold at 0.103013 ns at 1.5, 0.5 ns: +2.90 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/rise contour setup at 0.061549 ns at 1.5, 1.5 ns: +2.72 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.360515 ns at 0.01, 0.01 ns: -6.64 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.310628 ns at 0.01, 0.01 ns: +10.75 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.090052 ns at 0.01, 0.01 ns: +5.34 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.130824 ns at 0.01, 0.1325 ns: +2.20 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.371762 ns at 0.01, 1.5 ns: +2.03 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.199674 ns at 0.255, 0.1325 ns: +3.12 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.268568 ns at 0.5, 0.01 ns: +7.59 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.315834 ns at 0.5, 0.1325 ns: +2.13 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 1.06262 ns at 0.5, 1.5 ns: +2.09 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.405572 ns at 1, 0.01 ns: +5.65 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.512189 ns at 1, 0.5 ns: +2.99 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.137693 ns at 1, 0.5 ns: +3.85 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.194511 ns at 1, 0.5 ns: -4.49 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.532747 ns at 1, 0.5 ns: +2.00 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.733606 ns at 1, 1 ns: +2.09 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.97402 ns at 1, 1.5 ns: +2.79 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.50852 ns at 1.5, 0.1325 ns: +4.82 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.598107 ns at 1.5, 0.255 ns: +2.17 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.40702 ns at 1.5, 0.3775 ns: +2.54 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.201529 ns at 1.5, 0.3775 ns: +2.78 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.258683 ns at 1.5, 0.3775 ns: -2.89 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour setup at 0.587415 ns at 1.5, 0.3775 ns: +2.28 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.441302 ns at 1.5, 0.5 ns: +2.27 ps against 2.00 ps
- sky130_fd_sc_hd__dlxtp_1/D-GATE/fall contour hold at 0.904649 ns at 1.5, 1.5 ns: +2.96 ps against 2.00 ps
