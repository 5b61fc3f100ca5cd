# Unseen points at tt_025C_1v80

Direct bisections at points that no table or fit was built from are compared with the written Liberty, interpolated bilinearly, and with the contour fit. A table point passes within 5% or 2 ps, whichever is larger, and a contour point within B = 2 ps. These runs never feed a table.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 17:43 |
| Commit | aef2172+changes |
| Command | `vicorner check unseen dfrtp_2 sdfxtp_1 edfxtp_1 --corner tt_025C_1v80 --contours build/tables_only --markdown runs/unseen_tt_025C_1v80_dfrtp_sdfxtp_edfxtp.md` |

| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |
| --- | ---: | ---: | ---: | ---: | --- |
| table | 733 | 732 | 0 | +16.37 | sky130_fd_sc_hd__edfxtp_1/D/CLK/hold_rising/fall_constraint table at 1.375, 1 ns |
| contour | 0 | 0 | 0 | - | - |

| Error (ps) | table | contour |
| --- | ---: | ---: |
| < -4 | 57 | 0 |
| [-4, -3) | 16 | 0 |
| [-3, -2) | 25 | 0 |
| [-2, -1) | 51 | 0 |
| [-1, 0) | 178 | 0 |
| [0, 1) | 157 | 0 |
| [1, 2) | 99 | 0 |
| [2, 3) | 53 | 0 |
| [3, 4) | 29 | 0 |
| >= 4 | 68 | 0 |

## Misses

- sky130_fd_sc_hd__dfrtp_2/D/CLK/setup_rising/fall_constraint table at 0.583333, 0.0508333 ns: +2.08 ps against 2.00 ps
