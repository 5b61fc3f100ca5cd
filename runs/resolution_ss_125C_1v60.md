# Bisection resolution and stimulus convergence at ss_125C_1v60

Each arc is bisected four times for every test and captured value at the slowest slews of the corner's grid (or the slews given): as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest, and a cell's resolution is its largest spread.

Values lie on the lattice, so one step of change occurs with no cause. A doubled lead or frame counts as moved when a value changes by more than one lattice step (0.25 ps) plus the cell's resolution, and a moved value means that lead or frame must grow.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 02:37 |
| Commit | ea37c50+changes |
| Command | `vicorner resolution --corner ss_125C_1v60 --markdown runs/resolution_ss_125C_1v60.md` |

| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 5 | 5 | setup | 1 | 352.75 | 352.81 | 352.62 | 352.75 | 0.19 |
| dfxtp_4 | D | 5 | 5 | setup | 0 | 1086.00 | 1086.06 | 1086.12 | 1086.25 | 0.25 |
| dfxtp_4 | D | 5 | 5 | hold | 1 | -919.00 | -919.19 | -919.12 | -919.25 | 0.25 |
| dfxtp_4 | D | 5 | 5 | hold | 0 | -316.50 | -316.69 | -316.62 | -316.50 | 0.19 |
| dfrtp_2 | D | 5 | 5 | setup | 1 | 404.00 | 404.06 | 404.12 | 404.00 | 0.12 |
| dfrtp_2 | D | 5 | 5 | setup | 0 | 1089.00 | 1088.81 | 1088.88 | 1089.00 | 0.19 |
| dfrtp_2 | D | 5 | 5 | hold | 1 | -834.75 | -834.69 | -834.62 | -834.75 | 0.12 |
| dfrtp_2 | D | 5 | 5 | hold | 0 | -341.75 | -341.69 | -341.88 | -341.75 | 0.19 |
| sdfxtp_1 | D | 5 | 5 | setup | 1 | 717.75 | 717.81 | 717.88 | 717.75 | 0.12 |
| sdfxtp_1 | D | 5 | 5 | setup | 0 | 930.75 | 930.81 | 930.88 | 930.75 | 0.12 |
| sdfxtp_1 | D | 5 | 5 | hold | 1 | -759.25 | -759.19 | -759.38 | -759.25 | 0.19 |
| sdfxtp_1 | D | 5 | 5 | hold | 0 | -674.50 | -674.69 | -674.62 | -674.50 | 0.19 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 1 | 876.00 | 876.06 | 876.12 | 876.25 | 0.25 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 0 | 1029.25 | 1029.31 | 1029.12 | 1029.50 | 0.38 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 1 | -866.25 | -866.19 | -866.12 | -866.25 | 0.12 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 0 | -839.75 | -839.94 | -839.88 | -840.00 | 0.25 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 1 | 273.00 | 272.81 | 272.88 | 273.00 | 0.19 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 0 | 986.50 | 986.31 | 986.38 | 986.50 | 0.19 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 1 | -959.75 | -959.69 | -959.88 | -960.00 | 0.31 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 0 | -178.00 | -177.94 | -177.88 | -178.00 | 0.12 |
| edfxtp_1 | D | 5 | 5 | setup | 1 | 878.75 | 878.81 | 878.88 | 878.75 | 0.12 |
| edfxtp_1 | D | 5 | 5 | setup | 0 | 1145.00 | 1145.06 | 1145.12 | 1145.00 | 0.12 |
| edfxtp_1 | D | 5 | 5 | hold | 1 | -1043.00 | -1043.19 | -1043.12 | -1043.25 | 0.25 |
| edfxtp_1 | D | 5 | 5 | hold | 0 | -839.50 | -839.44 | -839.62 | -839.50 | 0.19 |
| edfxtp_1 | DE | 5 | 5 | setup | 1 | 855.75 | 855.81 | 855.88 | 856.00 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | setup | 0 | 937.25 | 937.31 | 937.38 | 937.50 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | hold | 1 | -925.75 | -925.69 | -925.62 | -926.00 | 0.38 |
| edfxtp_1 | DE | 5 | 5 | hold | 0 | -850.50 | -850.44 | -850.38 | -850.75 | 0.38 |
| dlxtp_1 | D | 5 | 5 | setup | 1 | 471.00 | 470.81 | 470.88 | 471.00 | 0.19 |
| dlxtp_1 | D | 5 | 5 | setup | 0 | -30.00 | -29.94 | -29.88 | -30.00 | 0.12 |
| dlxtp_1 | D | 5 | 5 | hold | 1 | 46.25 | 46.31 | 46.38 | 46.25 | 0.12 |
| dlxtp_1 | D | 5 | 5 | hold | 0 | -249.50 | -249.44 | -249.38 | -249.75 | 0.38 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.25 |
| dfrtp_2 | 0.19 |
| sdfxtp_1 | 0.38 |
| edfxtp_1 | 0.38 |
| dlxtp_1 | 0.38 |

## Reference lead

d_ref is taken with the data settled 3 ns before the edge, or longer where the data ramp would otherwise still run when the clock ramp begins (it ends 0.5 ns before). At the slowest slews of the grid it is taken again with the lead doubled, for every captured value and side state.

| Cell | Pin | Clock slew (ns) | Data slew (ns) | v | Side state | Lead (ns) | d_ref (ps) | d_ref, lead doubled (ps) | Change (ps) |
| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 5 | 5 | 1 | none | 8.833 | 1308.248 | 1308.264 | 0.016 |
| dfxtp_4 | D | 5 | 5 | 0 | none | 8.833 | 1296.901 | 1296.925 | 0.024 |
| dfrtp_2 | D | 5 | 5 | 1 | RESET_B=1 | 8.833 | 1389.330 | 1389.280 | 0.050 |
| dfrtp_2 | D | 5 | 5 | 0 | RESET_B=1 | 8.833 | 1447.121 | 1447.121 | 0.001 |
| sdfxtp_1 | D | 5 | 5 | 1 | SCD=0, SCE=0 | 8.833 | 1282.141 | 1282.145 | 0.004 |
| sdfxtp_1 | D | 5 | 5 | 1 | SCD=1, SCE=0 | 8.833 | 1282.144 | 1282.144 | 0.000 |
| sdfxtp_1 | D | 5 | 5 | 0 | SCD=0, SCE=0 | 8.833 | 1270.978 | 1270.986 | 0.008 |
| sdfxtp_1 | D | 5 | 5 | 0 | SCD=1, SCE=0 | 8.833 | 1270.975 | 1270.978 | 0.004 |
| sdfxtp_1 | SCD | 5 | 5 | 1 | D=0, SCE=1 | 8.833 | 1282.087 | 1282.108 | 0.021 |
| sdfxtp_1 | SCD | 5 | 5 | 1 | D=1, SCE=1 | 8.833 | 1281.873 | 1281.908 | 0.035 |
| sdfxtp_1 | SCD | 5 | 5 | 0 | D=0, SCE=1 | 8.833 | 1271.007 | 1271.004 | 0.003 |
| sdfxtp_1 | SCD | 5 | 5 | 0 | D=1, SCE=1 | 8.833 | 1270.973 | 1270.981 | 0.008 |
| sdfxtp_1 | SCE | 5 | 5 | 1 | D=1, SCD=0 | 8.833 | 1270.943 | 1270.955 | 0.012 |
| sdfxtp_1 | SCE | 5 | 5 | 1 | D=0, SCD=1 | 8.833 | 1282.101 | 1282.115 | 0.015 |
| sdfxtp_1 | SCE | 5 | 5 | 0 | D=1, SCD=0 | 8.833 | 1281.860 | 1281.908 | 0.048 |
| sdfxtp_1 | SCE | 5 | 5 | 0 | D=0, SCD=1 | 8.833 | 1271.048 | 1271.052 | 0.004 |
| edfxtp_1 | D | 5 | 5 | 1 | DE=1 | 8.833 | 1374.166 | 1374.191 | 0.026 |
| edfxtp_1 | D | 5 | 5 | 0 | DE=1 | 8.833 | 1440.735 | 1440.503 | 0.232 |
| edfxtp_1 | DE | 5 | 5 | 1 | D=1, Q=0 | 8.833 | 1374.131 | 1374.160 | 0.029 |
| edfxtp_1 | DE | 5 | 5 | 1 | D=0, Q=1 | 8.833 | 1441.334 | 1441.042 | 0.293 |
| edfxtp_1 | DE | 5 | 5 | 0 | D=1, Q=0 | 8.833 | 1374.131 | 1374.160 | 0.029 |
| edfxtp_1 | DE | 5 | 5 | 0 | D=0, Q=1 | 8.833 | 1441.334 | 1441.042 | 0.293 |
| dlxtp_1 | D | 5 | 5 | 1 | none | 8.833 | 926.574 | 926.574 | 0.000 |
| dlxtp_1 | D | 5 | 5 | 0 | none | 8.833 | 1227.024 | 1227.024 | 0.000 |

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.024 | 0.25 | 0.50 | pass |
| dfrtp_2 | 0.050 | 0.19 | 0.44 | pass |
| sdfxtp_1 | 0.048 | 0.38 | 0.62 | pass |
| edfxtp_1 | 0.293 | 0.38 | 0.62 | pass |
| dlxtp_1 | 0.000 | 0.38 | 0.62 | pass |

## Stimulus frame and data lead

A bisection's stimulus is timed for a bracket of at least 3 ns either side of the edge (the frame), and a hold run's data sits at v for 3.5 ns before the bracket's earliest leave (the data lead). A flop's clock returns to idle at a fixed time after the state-setting phase, before the data first moves. At the slowest slews of the grid every setup and hold is bisected as built, with the frame doubled to 6 ns and with the data lead doubled to 7 ns, for every captured value and side state, from the same bracket and lattice.

| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | Side state | As built (ps) | Frame 6 ns (ps) | Data lead 7 ns (ps) | Frame change (ps) | Data lead change (ps) |
| --- | --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 5 | 5 | setup | 1 | none | 352.75 | 352.75 | 352.75 | 0.00 | 0.00 |
| dfxtp_4 | D | 5 | 5 | setup | 0 | none | 1086.00 | 1086.00 | 1086.00 | 0.00 | 0.00 |
| dfxtp_4 | D | 5 | 5 | hold | 1 | none | -919.00 | -919.25 | -919.25 | 0.25 | 0.25 |
| dfxtp_4 | D | 5 | 5 | hold | 0 | none | -316.50 | -316.50 | -316.50 | 0.00 | 0.00 |
| dfrtp_2 | D | 5 | 5 | setup | 1 | RESET_B=1 | 404.00 | 404.00 | 404.00 | 0.00 | 0.00 |
| dfrtp_2 | D | 5 | 5 | setup | 0 | RESET_B=1 | 1089.00 | 1089.00 | 1089.00 | 0.00 | 0.00 |
| dfrtp_2 | D | 5 | 5 | hold | 1 | RESET_B=1 | -834.75 | -835.00 | -835.25 | 0.25 | 0.50 |
| dfrtp_2 | D | 5 | 5 | hold | 0 | RESET_B=1 | -341.75 | -341.75 | -341.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | setup | 1 | SCD=0, SCE=0 | 717.75 | 717.75 | 717.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | setup | 1 | SCD=1, SCE=0 | 717.75 | 717.75 | 717.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | setup | 0 | SCD=0, SCE=0 | 930.75 | 930.75 | 930.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | setup | 0 | SCD=1, SCE=0 | 930.75 | 930.75 | 930.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | hold | 1 | SCD=0, SCE=0 | -759.25 | -759.50 | -759.50 | 0.25 | 0.25 |
| sdfxtp_1 | D | 5 | 5 | hold | 1 | SCD=1, SCE=0 | -759.25 | -759.50 | -759.50 | 0.25 | 0.25 |
| sdfxtp_1 | D | 5 | 5 | hold | 0 | SCD=0, SCE=0 | -674.50 | -674.50 | -674.50 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | hold | 0 | SCD=1, SCE=0 | -674.50 | -674.50 | -674.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 1 | D=0, SCE=1 | 876.00 | 876.00 | 876.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 1 | D=1, SCE=1 | 861.00 | 861.00 | 861.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 0 | D=0, SCE=1 | 1029.25 | 1029.25 | 1029.25 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 0 | D=1, SCE=1 | 1020.75 | 1020.75 | 1020.75 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 1 | D=0, SCE=1 | -866.25 | -867.00 | -867.25 | 0.75 | 1.00 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 1 | D=1, SCE=1 | -875.75 | -876.00 | -876.25 | 0.25 | 0.50 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 0 | D=0, SCE=1 | -839.75 | -840.00 | -840.00 | 0.25 | 0.25 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 0 | D=1, SCE=1 | -819.00 | -819.25 | -819.50 | 0.25 | 0.50 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 1 | D=1, SCD=0 | 273.00 | 273.00 | 273.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 1 | D=0, SCD=1 | 820.25 | 820.25 | 820.25 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 0 | D=1, SCD=0 | 986.50 | 986.50 | 986.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 0 | D=0, SCD=1 | 832.50 | 832.50 | 832.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 1 | D=1, SCD=0 | -959.75 | -960.00 | -960.00 | 0.25 | 0.25 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 1 | D=0, SCD=1 | -669.25 | -669.50 | -669.50 | 0.25 | 0.25 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 0 | D=1, SCD=0 | -178.00 | -178.00 | -178.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 0 | D=0, SCD=1 | -748.50 | -748.50 | -748.50 | 0.00 | 0.00 |
| edfxtp_1 | D | 5 | 5 | setup | 1 | DE=1 | 878.75 | 878.75 | 878.75 | 0.00 | 0.00 |
| edfxtp_1 | D | 5 | 5 | setup | 0 | DE=1 | 1145.00 | 1145.00 | 1145.00 | 0.00 | 0.00 |
| edfxtp_1 | D | 5 | 5 | hold | 1 | DE=1 | -1043.00 | -1044.00 | -1044.25 | 1.00 | 1.25 |
| edfxtp_1 | D | 5 | 5 | hold | 0 | DE=1 | -839.50 | -839.75 | -840.00 | 0.25 | 0.50 |
| edfxtp_1 | DE | 5 | 5 | setup | 1 | D=1, Q=0 | 855.75 | 856.00 | 856.00 | 0.25 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | setup | 1 | D=0, Q=1 | 258.00 | 258.25 | 258.25 | 0.25 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | setup | 0 | D=1, Q=0 | 937.25 | 937.50 | 937.50 | 0.25 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | setup | 0 | D=0, Q=1 | 940.75 | 941.00 | 941.00 | 0.25 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | hold | 1 | D=1, Q=0 | -925.75 | -926.00 | -926.00 | 0.25 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | hold | 1 | D=0, Q=1 | -935.50 | -935.50 | -935.50 | 0.00 | 0.00 |
| edfxtp_1 | DE | 5 | 5 | hold | 0 | D=1, Q=0 | -850.50 | -850.50 | -850.50 | 0.00 | 0.00 |
| edfxtp_1 | DE | 5 | 5 | hold | 0 | D=0, Q=1 | -186.50 | -186.75 | -186.75 | 0.25 | 0.25 |
| dlxtp_1 | D | 5 | 5 | setup | 1 | none | 471.00 | 471.50 | 471.50 | 0.50 | 0.50 |
| dlxtp_1 | D | 5 | 5 | setup | 0 | none | -30.00 | -29.75 | -29.75 | 0.25 | 0.25 |
| dlxtp_1 | D | 5 | 5 | hold | 1 | none | 46.25 | 46.00 | 46.00 | 0.25 | 0.25 |
| dlxtp_1 | D | 5 | 5 | hold | 0 | none | -249.50 | -250.00 | -250.00 | 0.50 | 0.50 |

Frame doubled:

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.25 | 0.25 | 0.50 | pass |
| dfrtp_2 | 0.25 | 0.19 | 0.44 | pass |
| sdfxtp_1 | 0.75 | 0.38 | 0.62 | FAIL |
| edfxtp_1 | 1.00 | 0.38 | 0.62 | FAIL |
| dlxtp_1 | 0.50 | 0.38 | 0.62 | pass |

Data lead doubled:

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.25 | 0.25 | 0.50 | pass |
| dfrtp_2 | 0.50 | 0.19 | 0.44 | FAIL |
| sdfxtp_1 | 1.00 | 0.38 | 0.62 | FAIL |
| edfxtp_1 | 1.25 | 0.38 | 0.62 | FAIL |
| dlxtp_1 | 0.50 | 0.38 | 0.62 | pass |
