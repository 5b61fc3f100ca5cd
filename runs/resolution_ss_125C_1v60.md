# Bisection resolution at ss_125C_1v60

One grid point (clock slew 0.5 ns, data slew 0.5 ns, load 0.0005 pF) is bisected four times for every test and captured value: as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 05:09 |
| Commit | c6c7ce9 |
| Command | `vicorner resolution dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner ss_125C_1v60 --clock-slew 0.5 --data-slew 0.5 --markdown /tmp/runs/resolution_ss_125C_1v60.md` |

| Cell | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | setup | 1 | 178.00 | 178.06 | 178.12 | 178.00 | 0.12 |
| dfxtp_4 | setup | 0 | 266.00 | 266.06 | 266.12 | 266.25 | 0.25 |
| dfxtp_4 | hold | 1 | -136.50 | -136.69 | -136.62 | -136.50 | 0.19 |
| dfxtp_4 | hold | 0 | -125.25 | -125.19 | -125.12 | -125.25 | 0.12 |
| dfrtp_2 | setup | 1 | 188.00 | 187.81 | 187.88 | 188.00 | 0.19 |
| dfrtp_2 | setup | 0 | 267.75 | 267.56 | 267.62 | 267.75 | 0.19 |
| dfrtp_2 | hold | 1 | -113.50 | -113.44 | -113.38 | -113.50 | 0.12 |
| dfrtp_2 | hold | 0 | -137.50 | -137.44 | -137.62 | -137.50 | 0.19 |
| sdfxtp_1 | setup | 1 | 308.25 | 308.31 | 308.38 | 308.25 | 0.12 |
| sdfxtp_1 | setup | 0 | 345.50 | 345.56 | 345.62 | 345.50 | 0.12 |
| sdfxtp_1 | hold | 1 | -184.50 | -184.69 | -184.62 | -184.75 | 0.25 |
| sdfxtp_1 | hold | 0 | -247.00 | -246.94 | -246.88 | -247.00 | 0.12 |
| sdfxtp_1 | setup | 1 | 349.00 | 348.81 | 348.88 | 349.00 | 0.19 |
| sdfxtp_1 | setup | 0 | 436.50 | 436.56 | 436.62 | 436.50 | 0.12 |
| sdfxtp_1 | hold | 1 | -245.75 | -245.69 | -245.62 | -245.75 | 0.12 |
| sdfxtp_1 | hold | 0 | -286.50 | -286.44 | -286.38 | -286.50 | 0.12 |
| sdfxtp_1 | setup | 1 | 409.00 | 409.06 | 409.12 | 409.00 | 0.12 |
| sdfxtp_1 | setup | 0 | 451.50 | 451.56 | 451.62 | 451.50 | 0.12 |
| sdfxtp_1 | hold | 1 | -389.50 | -389.44 | -389.38 | -389.25 | 0.25 |
| sdfxtp_1 | hold | 0 | -240.25 | -240.19 | -240.38 | -240.25 | 0.19 |
| edfxtp_1 | setup | 1 | 334.00 | 334.06 | 333.88 | 334.00 | 0.19 |
| edfxtp_1 | setup | 0 | 499.25 | 499.31 | 499.38 | 499.50 | 0.25 |
| edfxtp_1 | hold | 1 | -346.75 | -346.94 | -346.88 | -347.00 | 0.25 |
| edfxtp_1 | hold | 0 | -303.25 | -303.44 | -303.38 | -303.25 | 0.19 |
| edfxtp_1 | setup | 1 | 313.25 | 313.31 | 313.38 | 313.25 | 0.12 |
| edfxtp_1 | setup | 0 | 362.25 | 362.31 | 362.12 | 362.25 | 0.19 |
| edfxtp_1 | hold | 1 | -347.50 | -347.44 | -347.62 | -347.50 | 0.19 |
| edfxtp_1 | hold | 0 | -308.25 | -308.19 | -308.12 | -308.25 | 0.12 |
| dlxtp_1 | setup | 1 | 347.25 | 347.56 | 347.38 | 347.50 | 0.31 |
| dlxtp_1 | setup | 0 | 72.00 | 72.06 | 72.12 | 72.00 | 0.12 |
| dlxtp_1 | hold | 1 | -47.75 | -47.69 | -47.62 | -47.75 | 0.12 |
| dlxtp_1 | hold | 0 | -319.00 | -318.94 | -318.88 | -319.00 | 0.12 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.25 |
| dfrtp_2 | 0.19 |
| sdfxtp_1 | 0.25 |
| edfxtp_1 | 0.25 |
| dlxtp_1 | 0.31 |

## Reference lead

d_ref is taken with the data settled 3 ns before the edge, or longer where the data ramp would otherwise still run when the clock ramp begins (it ends 0.5 ns before). At the slowest slews of the grid it is taken again with the lead doubled, for every captured value and side state. The change must stay below the cell's resolution above, or the reference is not free of push-out.

| Cell | Clock slew (ns) | Data slew (ns) | v | Side state | Lead (ns) | d_ref (ps) | d_ref, lead doubled (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |
| dfxtp_4 | 5 | 5 | 1 | none | 8.833 | 1308.273 | 1308.267 | 0.005 |
| dfxtp_4 | 5 | 5 | 0 | none | 8.833 | 1296.903 | 1296.913 | 0.010 |
| dfrtp_2 | 5 | 5 | 1 | RESET_B=1 | 8.833 | 1389.318 | 1389.290 | 0.028 |
| dfrtp_2 | 5 | 5 | 0 | RESET_B=1 | 8.833 | 1447.116 | 1447.117 | 0.002 |
| sdfxtp_1 | 5 | 5 | 1 | SCD=0, SCE=0 | 8.833 | 1282.144 | 1282.145 | 0.001 |
| sdfxtp_1 | 5 | 5 | 1 | SCD=1, SCE=0 | 8.833 | 1282.144 | 1282.146 | 0.002 |
| sdfxtp_1 | 5 | 5 | 0 | SCD=0, SCE=0 | 8.833 | 1270.971 | 1270.986 | 0.015 |
| sdfxtp_1 | 5 | 5 | 0 | SCD=1, SCE=0 | 8.833 | 1270.972 | 1270.980 | 0.008 |
| sdfxtp_1 | 5 | 5 | 1 | D=0, SCE=1 | 8.833 | 1282.087 | 1282.107 | 0.021 |
| sdfxtp_1 | 5 | 5 | 1 | D=1, SCE=1 | 8.833 | 1281.829 | 1281.862 | 0.033 |
| sdfxtp_1 | 5 | 5 | 0 | D=0, SCE=1 | 8.833 | 1271.009 | 1271.015 | 0.005 |
| sdfxtp_1 | 5 | 5 | 0 | D=1, SCE=1 | 8.833 | 1270.969 | 1270.972 | 0.003 |
| sdfxtp_1 | 5 | 5 | 1 | D=1, SCD=0 | 8.833 | 1270.944 | 1270.954 | 0.010 |
| sdfxtp_1 | 5 | 5 | 1 | D=0, SCD=1 | 8.833 | 1282.100 | 1282.117 | 0.017 |
| sdfxtp_1 | 5 | 5 | 0 | D=1, SCD=0 | 8.833 | 1281.822 | 1281.874 | 0.052 |
| sdfxtp_1 | 5 | 5 | 0 | D=0, SCD=1 | 8.833 | 1271.063 | 1271.058 | 0.004 |
| edfxtp_1 | 5 | 5 | 1 | DE=1 | 8.833 | 1374.178 | 1374.219 | 0.041 |
| edfxtp_1 | 5 | 5 | 0 | DE=1 | 8.833 | 1440.732 | 1440.498 | 0.234 |
| edfxtp_1 | 5 | 5 | 1 | D=1, Q=0 | 8.833 | 1374.140 | 1374.174 | 0.034 |
| edfxtp_1 | 5 | 5 | 1 | D=0, Q=1 | 8.833 | 1441.322 | 1441.059 | 0.263 |
| edfxtp_1 | 5 | 5 | 0 | D=1, Q=0 | 8.833 | 1374.140 | 1374.174 | 0.034 |
| edfxtp_1 | 5 | 5 | 0 | D=0, Q=1 | 8.833 | 1441.322 | 1441.059 | 0.263 |
| dlxtp_1 | 5 | 5 | 1 | none | 8.833 | 926.699 | 926.699 | 0.000 |
| dlxtp_1 | 5 | 5 | 0 | none | 8.833 | 1227.140 | 1227.140 | 0.000 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 0.010 | 0.25 | pass |
| dfrtp_2 | 0.028 | 0.19 | pass |
| sdfxtp_1 | 0.052 | 0.25 | pass |
| edfxtp_1 | 0.263 | 0.25 | FAIL |
| dlxtp_1 | 0.000 | 0.31 | pass |

## Stimulus frame

A bisection's stimulus is timed for a bracket of at least 3 ns either side of the edge, which sets how long the data has been at its value before a hold run leaves it and how far the state-setting edge lies ahead. At the slowest slews of the grid every setup and hold is bisected again with the stimulus timed for 6 ns, for every captured value and side state, from the same bracket and lattice. The change must stay below the cell's resolution above, or the frame has not converged.

| Cell | Clock slew (ns) | Data slew (ns) | Test | v | Side state | 3 ns frame (ps) | 6 ns frame (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: |
| dfxtp_4 | 5 | 5 | setup | 1 | none | 352.75 | 352.75 | 0.00 |
| dfxtp_4 | 5 | 5 | setup | 0 | none | 1086.50 | 1086.50 | 0.00 |
| dfxtp_4 | 5 | 5 | hold | 1 | none | -919.00 | -919.00 | 0.00 |
| dfxtp_4 | 5 | 5 | hold | 0 | none | -316.50 | -316.50 | 0.00 |
| dfrtp_2 | 5 | 5 | setup | 1 | RESET_B=1 | 404.00 | 404.00 | 0.00 |
| dfrtp_2 | 5 | 5 | setup | 0 | RESET_B=1 | 1089.50 | 1089.50 | 0.00 |
| dfrtp_2 | 5 | 5 | hold | 1 | RESET_B=1 | -834.25 | -834.75 | 0.50 |
| dfrtp_2 | 5 | 5 | hold | 0 | RESET_B=1 | -341.75 | -341.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | SCD=0, SCE=0 | 718.00 | 718.00 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | SCD=1, SCE=0 | 718.00 | 717.75 | 0.25 |
| sdfxtp_1 | 5 | 5 | setup | 0 | SCD=0, SCE=0 | 931.25 | 931.25 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | SCD=1, SCE=0 | 931.25 | 931.25 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | SCD=0, SCE=0 | -759.00 | -759.25 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 1 | SCD=1, SCE=0 | -759.00 | -759.25 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 0 | SCD=0, SCE=0 | -674.75 | -674.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 0 | SCD=1, SCE=0 | -674.75 | -674.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=0, SCE=1 | 876.00 | 876.25 | 0.25 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=1, SCE=1 | 861.00 | 861.00 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=0, SCE=1 | 1029.50 | 1029.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=1, SCE=1 | 1021.00 | 1021.00 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=0, SCE=1 | -865.25 | -866.25 | 1.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=1, SCE=1 | -875.25 | -875.75 | 0.50 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=0, SCE=1 | -839.75 | -839.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=1, SCE=1 | -818.50 | -819.00 | 0.50 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=1, SCD=0 | 273.00 | 273.00 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=0, SCD=1 | 820.00 | 820.25 | 0.25 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=1, SCD=0 | 986.50 | 986.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=0, SCD=1 | 832.75 | 832.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=1, SCD=0 | -959.50 | -959.75 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=0, SCD=1 | -669.00 | -669.25 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=1, SCD=0 | -177.75 | -177.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=0, SCD=1 | -748.50 | -748.50 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 1 | DE=1 | 878.75 | 878.75 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 0 | DE=1 | 1145.50 | 1145.50 | 0.00 |
| edfxtp_1 | 5 | 5 | hold | 1 | DE=1 | -1042.00 | -1043.25 | 1.25 |
| edfxtp_1 | 5 | 5 | hold | 0 | DE=1 | -839.00 | -839.50 | 0.50 |
| edfxtp_1 | 5 | 5 | setup | 1 | D=1, Q=0 | 856.00 | 856.00 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 1 | D=0, Q=1 | 258.50 | 258.50 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 0 | D=1, Q=0 | 937.25 | 937.50 | 0.25 |
| edfxtp_1 | 5 | 5 | setup | 0 | D=0, Q=1 | 941.00 | 941.00 | 0.00 |
| edfxtp_1 | 5 | 5 | hold | 1 | D=1, Q=0 | -925.50 | -925.75 | 0.25 |
| edfxtp_1 | 5 | 5 | hold | 1 | D=0, Q=1 | -935.25 | -935.50 | 0.25 |
| edfxtp_1 | 5 | 5 | hold | 0 | D=1, Q=0 | -850.25 | -850.50 | 0.25 |
| edfxtp_1 | 5 | 5 | hold | 0 | D=0, Q=1 | -186.00 | -186.50 | 0.50 |
| dlxtp_1 | 5 | 5 | setup | 1 | none | 471.25 | 471.50 | 0.25 |
| dlxtp_1 | 5 | 5 | setup | 0 | none | -29.75 | -29.75 | 0.00 |
| dlxtp_1 | 5 | 5 | hold | 1 | none | 46.50 | 46.25 | 0.25 |
| dlxtp_1 | 5 | 5 | hold | 0 | none | -248.75 | -249.50 | 0.75 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 0.00 | 0.25 | pass |
| dfrtp_2 | 0.50 | 0.19 | FAIL |
| sdfxtp_1 | 1.00 | 0.25 | FAIL |
| edfxtp_1 | 1.25 | 0.25 | FAIL |
| dlxtp_1 | 0.75 | 0.31 | FAIL |
