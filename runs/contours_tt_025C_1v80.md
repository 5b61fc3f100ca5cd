# Contours at tt_025C_1v80

Every contour file is read back and fitted. The knee is the point of the fit where d setup / d hold is -1, and a fit is monotone where hold never falls and setup never rises along it. The least peak is the smallest share of the swing that a data pulse of the contour reached. The largest step back is how far a measured point would have to move to make its contour monotone.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 08:51 |
| Commit | 335d5f7 |
| Command | `vicorner report contours --corner tt_025C_1v80 --contours contours --markdown runs/contours_tt_025C_1v80.md` |

| File | Grid points | Points | Monotone fits | Largest step back (ps) | Knee hold (ns) | Knee setup (ns) | Least peak |
| --- | ---: | ---: | ---: | ---: | --- | --- | ---: |
| sky130_fd_sc_hd__dfxtp_4/D_fall__CLK.csv | 42 | 2981 | 7 | 0.68 | -0.005 to 0.146 | 0.046 to 0.888 | 0.698 |
| sky130_fd_sc_hd__dfxtp_4/D_rise__CLK.csv | 35 | 2484 | 5 | 9.68 | -0.196 to 0.131 | 0.014 to 0.468 | 0.547 |
| sky130_fd_sc_hd__dlxtp_1/D_fall__GATE.csv | 40 | 2971 | 22 | 1.18 | -0.214 to 0.353 | -0.245 to 0.898 | 0.637 |
| sky130_fd_sc_hd__dlxtp_1/D_rise__GATE.csv | 30 | 2164 | 1 | 3.91 | -0.328 to 0.394 | 0.035 to 0.490 | 0.532 |
