# Unseen points at tt_025C_1v80

Each point that no table or fit was built from is decided by two runs at the ends of its bound around the written Liberty, interpolated bilinearly, or the contour fit, so no error is measured. A table point passes within 5% or 2 ps, whichever is larger, and a contour point within B = 2 ps. These runs never feed a table.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 18:09 |
| Commit | aef2172+changes |
| Command | `vicorner check unseen dfrtp_2 sdfxtp_1 edfxtp_1 --corner tt_025C_1v80 --contours contours --ends --markdown runs/unseen_tt_025C_1v80_dfrtp_sdfxtp_edfxtp_ends.md` |

| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |
| --- | ---: | ---: | ---: | ---: | --- |
| table | 818 | 818 | 0 | - | - |
| contour | 1080 | 1080 | 0 | - | - |

| Error (ps) | table | contour |
| --- | ---: | ---: |
| < -4 | 0 | 0 |
| [-4, -3) | 0 | 0 |
| [-3, -2) | 0 | 0 |
| [-2, -1) | 0 | 0 |
| [-1, 0) | 0 | 0 |
| [0, 1) | 0 | 0 |
| [1, 2) | 0 | 0 |
| [2, 3) | 0 | 0 |
| [3, 4) | 0 | 0 |
| >= 4 | 0 | 0 |
