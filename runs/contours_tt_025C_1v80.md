# Contours at tt_025C_1v80

Every contour file is read back and fitted. The knee is the point of the fit where d setup / d hold is -1, and a fit is monotone where hold never falls and setup never rises along it. The least peak is the smallest share of the swing that a data pulse of the contour reached. The largest step back is how far a measured point would have to move to make its contour monotone. A grid point has one contour for each side state traced there.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 18:11 |
| Commit | aef2172+changes |
| Command | `vicorner report contours --corner tt_025C_1v80 --contours contours --markdown runs/contours_tt_025C_1v80.md` |

| File | Contours | Points | Monotone fits | Largest step back (ps) | Knee hold (ns) | Knee setup (ns) | Least peak |
| --- | ---: | ---: | ---: | ---: | --- | --- | ---: |
| sky130_fd_sc_hd__dfrtp_2/D_fall__CLK.csv | 1 | 69 | 0 | 0.43 | 0.070 to 0.070 | 0.297 to 0.297 | 0.932 |
| sky130_fd_sc_hd__dfrtp_2/D_rise__CLK.csv | 1 | 69 | 0 | 0.24 | 0.021 to 0.021 | 0.196 to 0.196 | 0.673 |
| sky130_fd_sc_hd__dfxtp_4/D_fall__CLK.csv | 42 | 2981 | 7 | 0.68 | -0.005 to 0.146 | 0.046 to 0.888 | 0.698 |
| sky130_fd_sc_hd__dfxtp_4/D_rise__CLK.csv | 35 | 2484 | 5 | 9.68 | -0.196 to 0.131 | 0.014 to 0.468 | 0.547 |
| sky130_fd_sc_hd__dlxtp_1/D_fall__GATE.csv | 40 | 2971 | 22 | 1.18 | -0.214 to 0.353 | -0.245 to 0.898 | 0.637 |
| sky130_fd_sc_hd__dlxtp_1/D_rise__GATE.csv | 30 | 2164 | 1 | 3.91 | -0.328 to 0.394 | 0.035 to 0.490 | 0.532 |
| sky130_fd_sc_hd__edfxtp_1/DE_fall__CLK.csv | 1 | 72 | 1 | 0.00 | -0.001 to -0.001 | 0.592 to 0.592 | 0.855 |
| sky130_fd_sc_hd__edfxtp_1/DE_rise__CLK.csv | 2 | 141 | 1 | 0.96 | -0.170 to -0.038 | 0.338 to 0.413 | 0.645 |
| sky130_fd_sc_hd__edfxtp_1/D_fall__CLK.csv | 1 | 73 | 0 | 0.23 | -0.010 to -0.010 | 0.665 to 0.665 | 0.893 |
| sky130_fd_sc_hd__edfxtp_1/D_rise__CLK.csv | 1 | 69 | 0 | 0.68 | 0.024 to 0.024 | 0.248 to 0.248 | 0.821 |
| sky130_fd_sc_hd__sdfxtp_1/D_fall__CLK.csv | 2 | 138 | 0 | 1.04 | 0.045 to 0.045 | 0.375 to 0.375 | 0.994 |
| sky130_fd_sc_hd__sdfxtp_1/D_rise__CLK.csv | 1 | 71 | 0 | 0.22 | -0.018 to -0.018 | 0.340 to 0.340 | 0.693 |
| sky130_fd_sc_hd__sdfxtp_1/SCD_fall__CLK.csv | 1 | 67 | 0 | 0.23 | -0.009 to -0.009 | 0.609 to 0.609 | 0.860 |
| sky130_fd_sc_hd__sdfxtp_1/SCD_rise__CLK.csv | 1 | 66 | 1 | 0.00 | -0.036 to -0.036 | 0.369 to 0.369 | 0.700 |
| sky130_fd_sc_hd__sdfxtp_1/SCE_fall__CLK.csv | 2 | 134 | 1 | 0.46 | -0.003 to 0.025 | 0.292 to 0.369 | 0.840 |
| sky130_fd_sc_hd__sdfxtp_1/SCE_rise__CLK.csv | 2 | 135 | 0 | 0.63 | -0.093 to 0.027 | 0.244 to 0.341 | 0.792 |
