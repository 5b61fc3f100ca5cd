# Contours at tt_025C_1v80

Every contour file is read back and fitted. The knee is the point of the fit where d setup / d hold is -1, and a fit is monotone where hold never falls and setup never rises along it. The least peak is the smallest share of the swing that a data pulse of the contour reached. The largest step back is how far a measured point would have to move to make its contour monotone. A grid point has one contour for each side state traced there.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 01:20 |
| Commit | 7adae15+changes |
| Command | `vicorner report contours --corner tt_025C_1v80 --contours contours --markdown runs/contours_tt_025C_1v80.md` |

| File | Contours | Points | Monotone fits | Largest step back (ps) | Knee hold (ns) | Knee setup (ns) | Least peak |
| --- | ---: | ---: | ---: | ---: | --- | --- | ---: |
| sky130_fd_sc_hd__dfrtp_2/D_fall__CLK.csv | 9 | 632 | 2 | 0.25 | -0.000 to 0.161 | 0.042 to 0.927 | 0.699 |
| sky130_fd_sc_hd__dfrtp_2/D_rise__CLK.csv | 9 | 625 | 2 | 11.11 | -0.161 to 0.148 | 0.020 to 0.461 | 0.554 |
| sky130_fd_sc_hd__dfxtp_4/D_fall__CLK.csv | 9 | 646 | 1 | 0.45 | 0.012 to 0.144 | 0.048 to 0.887 | 0.698 |
| sky130_fd_sc_hd__dfxtp_4/D_rise__CLK.csv | 9 | 636 | 2 | 9.92 | -0.198 to 0.131 | 0.018 to 0.470 | 0.547 |
| sky130_fd_sc_hd__dlxtp_1/D_fall__GATE.csv | 9 | 678 | 2 | 1.20 | -0.198 to 0.230 | -0.107 to 0.898 | 0.637 |
| sky130_fd_sc_hd__dlxtp_1/D_rise__GATE.csv | 9 | 643 | 0 | 3.90 | -0.328 to 0.394 | 0.035 to 0.490 | 0.532 |
| sky130_fd_sc_hd__edfxtp_1/DE_fall__CLK.csv | 13 | 938 | 8 | 1.17 | -0.035 to 0.120 | 0.165 to 1.059 | 0.642 |
| sky130_fd_sc_hd__edfxtp_1/DE_rise__CLK.csv | 14 | 1011 | 4 | 4.00 | -0.409 to 0.063 | 0.099 to 0.597 | 0.537 |
| sky130_fd_sc_hd__edfxtp_1/D_fall__CLK.csv | 9 | 677 | 2 | 4.48 | -0.047 to 0.100 | 0.236 to 1.168 | 0.731 |
| sky130_fd_sc_hd__edfxtp_1/D_rise__CLK.csv | 9 | 664 | 3 | 2.35 | -0.264 to 0.069 | 0.097 to 0.722 | 0.589 |
| sky130_fd_sc_hd__sdfxtp_1/D_fall__CLK.csv | 15 | 1107 | 3 | 0.83 | -0.017 to 0.109 | 0.163 to 1.016 | 0.707 |
| sky130_fd_sc_hd__sdfxtp_1/D_rise__CLK.csv | 9 | 649 | 2 | 8.65 | -0.164 to 0.101 | 0.076 to 0.616 | 0.581 |
| sky130_fd_sc_hd__sdfxtp_1/SCD_fall__CLK.csv | 11 | 783 | 3 | 0.44 | -0.036 to 0.090 | 0.235 to 1.084 | 0.712 |
| sky130_fd_sc_hd__sdfxtp_1/SCD_rise__CLK.csv | 9 | 646 | 2 | 4.10 | -0.185 to 0.072 | 0.112 to 0.670 | 0.590 |
| sky130_fd_sc_hd__sdfxtp_1/SCE_fall__CLK.csv | 13 | 917 | 6 | 5.74 | -0.088 to 0.065 | 0.167 to 0.923 | 0.648 |
| sky130_fd_sc_hd__sdfxtp_1/SCE_rise__CLK.csv | 14 | 1015 | 2 | 8.48 | -0.238 to 0.096 | 0.089 to 0.656 | 0.590 |
