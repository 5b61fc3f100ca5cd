# Bisection resolution at ss_100C_1v60

One grid point (clock slew 0.5 ns, data slew 0.5 ns, load 0.0005 pF) is bisected four times for every test and captured value: as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 04:53 |
| Commit | c6c7ce9 |
| Command | `vicorner resolution dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner ss_100C_1v60 --clock-slew 0.5 --data-slew 0.5 --markdown /tmp/runs/resolution_ss_100C_1v60.md` |

| Cell | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | setup | 1 | 179.25 | 179.31 | 179.38 | 179.25 | 0.12 |
| dfxtp_4 | setup | 0 | 276.25 | 276.31 | 276.38 | 276.25 | 0.12 |
| dfxtp_4 | hold | 1 | -140.50 | -140.69 | -140.62 | -140.50 | 0.19 |
| dfxtp_4 | hold | 0 | -125.50 | -125.44 | -125.38 | -125.50 | 0.12 |
| dfrtp_2 | setup | 1 | 189.00 | 189.06 | 189.12 | 189.00 | 0.12 |
| dfrtp_2 | setup | 0 | 277.50 | 277.56 | 277.38 | 277.50 | 0.19 |
| dfrtp_2 | hold | 1 | -117.50 | -117.69 | -117.62 | -117.50 | 0.19 |
| dfrtp_2 | hold | 0 | -137.50 | -137.44 | -137.38 | -137.50 | 0.12 |
| sdfxtp_1 | setup | 1 | 306.25 | 306.31 | 306.38 | 306.25 | 0.12 |
| sdfxtp_1 | setup | 0 | 368.75 | 368.81 | 368.62 | 368.75 | 0.19 |
| sdfxtp_1 | hold | 1 | -196.50 | -196.44 | -196.38 | -196.25 | 0.25 |
| sdfxtp_1 | hold | 0 | -243.75 | -243.69 | -243.62 | -243.75 | 0.12 |
| sdfxtp_1 | setup | 1 | 344.75 | 344.81 | 344.88 | 345.00 | 0.25 |
| sdfxtp_1 | setup | 0 | 466.00 | 465.81 | 465.88 | 465.75 | 0.25 |
| sdfxtp_1 | hold | 1 | -259.00 | -259.19 | -259.12 | -259.25 | 0.25 |
| sdfxtp_1 | hold | 0 | -281.25 | -281.19 | -281.38 | -281.25 | 0.19 |
| sdfxtp_1 | setup | 1 | 428.75 | 428.81 | 428.62 | 428.75 | 0.19 |
| sdfxtp_1 | setup | 0 | 464.00 | 464.06 | 464.12 | 464.00 | 0.12 |
| sdfxtp_1 | hold | 1 | -400.25 | -400.19 | -400.38 | -400.25 | 0.19 |
| sdfxtp_1 | hold | 0 | -247.00 | -247.19 | -247.12 | -247.00 | 0.19 |
| edfxtp_1 | setup | 1 | 330.00 | 330.06 | 330.12 | 330.25 | 0.25 |
| edfxtp_1 | setup | 0 | 531.00 | 530.81 | 530.88 | 531.00 | 0.19 |
| edfxtp_1 | hold | 1 | -370.00 | -370.19 | -370.12 | -370.25 | 0.25 |
| edfxtp_1 | hold | 0 | -300.00 | -299.94 | -300.12 | -300.00 | 0.19 |
| edfxtp_1 | setup | 1 | 311.25 | 311.31 | 311.12 | 311.25 | 0.19 |
| edfxtp_1 | setup | 0 | 390.50 | 390.56 | 390.62 | 390.50 | 0.12 |
| edfxtp_1 | hold | 1 | -375.00 | -375.19 | -375.12 | -375.00 | 0.19 |
| edfxtp_1 | hold | 0 | -305.25 | -305.19 | -305.38 | -305.25 | 0.19 |
| dlxtp_1 | setup | 1 | 347.00 | 347.06 | 346.88 | 347.00 | 0.19 |
| dlxtp_1 | setup | 0 | 71.50 | 71.56 | 71.62 | 71.50 | 0.12 |
| dlxtp_1 | hold | 1 | -45.50 | -45.44 | -45.62 | -45.50 | 0.19 |
| dlxtp_1 | hold | 0 | -316.00 | -316.19 | -316.12 | -316.00 | 0.19 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.19 |
| dfrtp_2 | 0.19 |
| sdfxtp_1 | 0.25 |
| edfxtp_1 | 0.25 |
| dlxtp_1 | 0.19 |

## Reference lead

d_ref is taken with the data settled 3 ns before the edge, or longer where the data ramp would otherwise still run when the clock ramp begins (it ends 0.5 ns before). At the slowest slews of the grid it is taken again with the lead doubled, for every captured value and side state. The change must stay below the cell's resolution above, or the reference is not free of push-out.

| Cell | Clock slew (ns) | Data slew (ns) | v | Side state | Lead (ns) | d_ref (ps) | d_ref, lead doubled (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |
| dfxtp_4 | 5 | 5 | 1 | none | 8.833 | 1353.455 | 1353.455 | 0.000 |
| dfxtp_4 | 5 | 5 | 0 | none | 8.833 | 1349.171 | 1349.188 | 0.017 |
| dfrtp_2 | 5 | 5 | 1 | RESET_B=1 | 8.833 | 1435.948 | 1435.922 | 0.026 |
| dfrtp_2 | 5 | 5 | 0 | RESET_B=1 | 8.833 | 1501.201 | 1501.204 | 0.003 |
| sdfxtp_1 | 5 | 5 | 1 | SCD=0, SCE=0 | 8.833 | 1328.697 | 1328.699 | 0.002 |
| sdfxtp_1 | 5 | 5 | 1 | SCD=1, SCE=0 | 8.833 | 1328.695 | 1328.697 | 0.002 |
| sdfxtp_1 | 5 | 5 | 0 | SCD=0, SCE=0 | 8.833 | 1321.871 | 1321.867 | 0.004 |
| sdfxtp_1 | 5 | 5 | 0 | SCD=1, SCE=0 | 8.833 | 1321.773 | 1321.778 | 0.005 |
| sdfxtp_1 | 5 | 5 | 1 | D=0, SCE=1 | 8.833 | 1328.654 | 1328.667 | 0.013 |
| sdfxtp_1 | 5 | 5 | 1 | D=1, SCE=1 | 8.833 | 1328.657 | 1328.661 | 0.004 |
| sdfxtp_1 | 5 | 5 | 0 | D=0, SCE=1 | 8.833 | 1321.815 | 1321.809 | 0.006 |
| sdfxtp_1 | 5 | 5 | 0 | D=1, SCE=1 | 8.833 | 1321.767 | 1321.782 | 0.015 |
| sdfxtp_1 | 5 | 5 | 1 | D=1, SCD=0 | 8.833 | 1321.844 | 1321.848 | 0.004 |
| sdfxtp_1 | 5 | 5 | 1 | D=0, SCD=1 | 8.833 | 1328.669 | 1328.665 | 0.004 |
| sdfxtp_1 | 5 | 5 | 0 | D=1, SCD=0 | 8.833 | 1328.687 | 1328.679 | 0.008 |
| sdfxtp_1 | 5 | 5 | 0 | D=0, SCD=1 | 8.833 | 1321.866 | 1321.858 | 0.008 |
| edfxtp_1 | 5 | 5 | 1 | DE=1 | 8.833 | 1425.388 | 1425.387 | 0.000 |
| edfxtp_1 | 5 | 5 | 0 | DE=1 | 8.833 | 1488.931 | 1488.892 | 0.039 |
| edfxtp_1 | 5 | 5 | 1 | D=1, Q=0 | 8.833 | 1425.339 | 1425.318 | 0.021 |
| edfxtp_1 | 5 | 5 | 1 | D=0, Q=1 | 8.833 | 1489.560 | 1489.468 | 0.092 |
| edfxtp_1 | 5 | 5 | 0 | D=1, Q=0 | 8.833 | 1425.339 | 1425.318 | 0.021 |
| edfxtp_1 | 5 | 5 | 0 | D=0, Q=1 | 8.833 | 1489.560 | 1489.468 | 0.092 |
| dlxtp_1 | 5 | 5 | 1 | none | 8.833 | 967.639 | 967.639 | 0.000 |
| dlxtp_1 | 5 | 5 | 0 | none | 8.833 | 1384.429 | 1384.429 | 0.000 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 0.017 | 0.19 | pass |
| dfrtp_2 | 0.026 | 0.19 | pass |
| sdfxtp_1 | 0.015 | 0.25 | pass |
| edfxtp_1 | 0.092 | 0.25 | pass |
| dlxtp_1 | 0.000 | 0.19 | pass |

## Stimulus frame

A bisection's stimulus is timed for a bracket of at least 3 ns either side of the edge, which sets how long the data has been at its value before a hold run leaves it and how far the state-setting edge lies ahead. At the slowest slews of the grid every setup and hold is bisected again with the stimulus timed for 6 ns, for every captured value and side state, from the same bracket and lattice. The change must stay below the cell's resolution above, or the frame has not converged.

| Cell | Clock slew (ns) | Data slew (ns) | Test | v | Side state | 3 ns frame (ps) | 6 ns frame (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: |
| dfxtp_4 | 5 | 5 | setup | 1 | none | 393.25 | 393.25 | 0.00 |
| dfxtp_4 | 5 | 5 | setup | 0 | none | 1193.75 | 1193.75 | 0.00 |
| dfxtp_4 | 5 | 5 | hold | 1 | none | -1015.25 | -1015.25 | 0.00 |
| dfxtp_4 | 5 | 5 | hold | 0 | none | -351.25 | -351.25 | 0.00 |
| dfrtp_2 | 5 | 5 | setup | 1 | RESET_B=1 | 443.00 | 443.00 | 0.00 |
| dfrtp_2 | 5 | 5 | setup | 0 | RESET_B=1 | 1195.75 | 1195.75 | 0.00 |
| dfrtp_2 | 5 | 5 | hold | 1 | RESET_B=1 | -931.50 | -931.50 | 0.00 |
| dfrtp_2 | 5 | 5 | hold | 0 | RESET_B=1 | -375.50 | -375.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | SCD=0, SCE=0 | 732.75 | 732.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | SCD=1, SCE=0 | 732.75 | 732.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | SCD=0, SCE=0 | 1075.50 | 1075.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | SCD=1, SCE=0 | 1075.75 | 1075.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | SCD=0, SCE=0 | -891.50 | -891.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | SCD=1, SCE=0 | -891.50 | -891.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 0 | SCD=0, SCE=0 | -683.50 | -683.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 0 | SCD=1, SCE=0 | -683.75 | -683.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=0, SCE=1 | 902.00 | 902.00 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=1, SCE=1 | 888.75 | 888.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=0, SCE=1 | 1186.00 | 1186.25 | 0.25 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=1, SCE=1 | 1180.25 | 1180.50 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=0, SCE=1 | -1007.75 | -1009.00 | 1.25 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=1, SCE=1 | -1023.25 | -1023.50 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=0, SCE=1 | -860.50 | -860.75 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=1, SCE=1 | -841.25 | -841.75 | 0.50 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=1, SCD=0 | 282.50 | 282.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=0, SCD=1 | 831.50 | 831.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=1, SCD=0 | 1133.50 | 1133.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=0, SCD=1 | 988.25 | 988.25 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=1, SCD=0 | -1102.50 | -1102.75 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=0, SCD=1 | -811.75 | -812.00 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=1, SCD=0 | -179.50 | -179.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=0, SCD=1 | -758.50 | -758.50 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 1 | DE=1 | 890.25 | 890.25 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 0 | DE=1 | 1294.75 | 1294.75 | 0.00 |
| edfxtp_1 | 5 | 5 | hold | 1 | DE=1 | -1182.25 | -1183.25 | 1.00 |
| edfxtp_1 | 5 | 5 | hold | 0 | DE=1 | -849.25 | -849.75 | 0.50 |
| edfxtp_1 | 5 | 5 | setup | 1 | D=1, Q=0 | 883.25 | 883.25 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 1 | D=0, Q=1 | 266.75 | 266.75 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 0 | D=1, Q=0 | 1091.00 | 1091.00 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 0 | D=0, Q=1 | 1077.00 | 1077.00 | 0.00 |
| edfxtp_1 | 5 | 5 | hold | 1 | D=1, Q=0 | -1078.00 | -1078.50 | 0.50 |
| edfxtp_1 | 5 | 5 | hold | 1 | D=0, Q=1 | -1070.25 | -1070.50 | 0.25 |
| edfxtp_1 | 5 | 5 | hold | 0 | D=1, Q=0 | -875.75 | -876.00 | 0.25 |
| edfxtp_1 | 5 | 5 | hold | 0 | D=0, Q=1 | -192.50 | -192.75 | 0.25 |
| dlxtp_1 | 5 | 5 | setup | 1 | none | 404.00 | 404.50 | 0.50 |
| dlxtp_1 | 5 | 5 | setup | 0 | none | -42.25 | -42.00 | 0.25 |
| dlxtp_1 | 5 | 5 | hold | 1 | none | 59.25 | 59.00 | 0.25 |
| dlxtp_1 | 5 | 5 | hold | 0 | none | -160.75 | -161.50 | 0.75 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 0.00 | 0.19 | pass |
| dfrtp_2 | 0.00 | 0.19 | pass |
| sdfxtp_1 | 1.25 | 0.25 | FAIL |
| edfxtp_1 | 1.00 | 0.25 | FAIL |
| dlxtp_1 | 0.75 | 0.19 | FAIL |
