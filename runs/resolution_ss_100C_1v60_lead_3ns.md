# Bisection resolution at ss_100C_1v60

One grid point (clock slew 0.5 ns, data slew 0.5 ns, load 0.0005 pF) is bisected four times for every test and captured value: as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 04:34 |
| Commit | 230f416+changes |
| Command | `vicorner resolution dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner ss_100C_1v60 --clock-slew 0.5 --data-slew 0.5 --markdown runs/resolution_ss_100C_1v60.md` |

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

d_ref is taken with the data settled 3 ns before the edge. At the slowest slews of the grid it is taken again with 6 ns, for every captured value and side state. The change must stay below the cell's resolution above, or the reference is not free of push-out.

| Cell | Clock slew (ns) | Data slew (ns) | v | Side state | d_ref, 3 ns lead (ps) | d_ref, 6 ns lead (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | ---: | ---: | ---: |
| dfxtp_4 | 5 | 5 | 1 | none | 1355.187 | 1353.455 | 1.732 |
| dfxtp_4 | 5 | 5 | 0 | none | 1350.762 | 1349.168 | 1.593 |
| dfrtp_2 | 5 | 5 | 1 | RESET_B=1 | 1438.371 | 1435.948 | 2.424 |
| dfrtp_2 | 5 | 5 | 0 | RESET_B=1 | 1503.239 | 1501.211 | 2.028 |
| sdfxtp_1 | 5 | 5 | 1 | SCD=0, SCE=0 | 1328.882 | 1328.696 | 0.186 |
| sdfxtp_1 | 5 | 5 | 1 | SCD=1, SCE=0 | 1328.882 | 1328.695 | 0.186 |
| sdfxtp_1 | 5 | 5 | 0 | SCD=0, SCE=0 | 1324.436 | 1321.874 | 2.562 |
| sdfxtp_1 | 5 | 5 | 0 | SCD=1, SCE=0 | 1324.324 | 1321.775 | 2.549 |
| sdfxtp_1 | 5 | 5 | 1 | D=0, SCE=1 | 1329.250 | 1328.657 | 0.593 |
| sdfxtp_1 | 5 | 5 | 1 | D=1, SCE=1 | 1329.248 | 1328.654 | 0.593 |
| sdfxtp_1 | 5 | 5 | 0 | D=0, SCE=1 | 1324.759 | 1321.827 | 2.932 |
| sdfxtp_1 | 5 | 5 | 0 | D=1, SCE=1 | 1324.307 | 1321.779 | 2.528 |
| sdfxtp_1 | 5 | 5 | 1 | D=1, SCD=0 | 1322.488 | 1321.845 | 0.643 |
| sdfxtp_1 | 5 | 5 | 1 | D=0, SCD=1 | 1329.372 | 1328.670 | 0.702 |
| sdfxtp_1 | 5 | 5 | 0 | D=1, SCD=0 | 1327.859 | 1328.679 | 0.819 |
| sdfxtp_1 | 5 | 5 | 0 | D=0, SCD=1 | 1323.443 | 1321.885 | 1.558 |
| edfxtp_1 | 5 | 5 | 1 | DE=1 | 1425.809 | 1425.387 | 0.422 |
| edfxtp_1 | 5 | 5 | 0 | DE=1 | 1493.804 | 1488.928 | 4.876 |
| edfxtp_1 | 5 | 5 | 1 | D=1, Q=0 | 1425.308 | 1425.347 | 0.040 |
| edfxtp_1 | 5 | 5 | 1 | D=0, Q=1 | 1489.886 | 1489.647 | 0.239 |
| edfxtp_1 | 5 | 5 | 0 | D=1, Q=0 | 1425.308 | 1425.347 | 0.040 |
| edfxtp_1 | 5 | 5 | 0 | D=0, Q=1 | 1489.886 | 1489.647 | 0.239 |
| dlxtp_1 | 5 | 5 | 1 | none | 967.799 | 967.639 | 0.160 |
| dlxtp_1 | 5 | 5 | 0 | none | 1384.589 | 1384.429 | 0.160 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 1.732 | 0.19 | FAIL |
| dfrtp_2 | 2.424 | 0.19 | FAIL |
| sdfxtp_1 | 2.932 | 0.25 | FAIL |
| edfxtp_1 | 4.876 | 0.25 | FAIL |
| dlxtp_1 | 0.160 | 0.19 | pass |

## Stimulus frame

A bisection's stimulus is timed for a bracket of at least 3 ns either side of the edge, which sets how long the data has been at its value before a hold run leaves it and how far the state-setting edge lies ahead. At the slowest slews of the grid every setup and hold is bisected again with the stimulus timed for 6 ns, for every captured value and side state, from the same bracket and lattice. The change must stay below the cell's resolution above, or the frame has not converged.

| Cell | Clock slew (ns) | Data slew (ns) | Test | v | Side state | 3 ns frame (ps) | 6 ns frame (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: |
| dfxtp_4 | 5 | 5 | setup | 1 | none | 392.50 | 392.50 | 0.00 |
| dfxtp_4 | 5 | 5 | setup | 0 | none | 1193.50 | 1193.50 | 0.00 |
| dfxtp_4 | 5 | 5 | hold | 1 | none | -1017.50 | -1017.50 | 0.00 |
| dfxtp_4 | 5 | 5 | hold | 0 | none | -351.50 | -351.50 | 0.00 |
| dfrtp_2 | 5 | 5 | setup | 1 | RESET_B=1 | 441.25 | 441.25 | 0.00 |
| dfrtp_2 | 5 | 5 | setup | 0 | RESET_B=1 | 1195.25 | 1195.25 | 0.00 |
| dfrtp_2 | 5 | 5 | hold | 1 | RESET_B=1 | -933.75 | -934.00 | 0.25 |
| dfrtp_2 | 5 | 5 | hold | 0 | RESET_B=1 | -375.75 | -375.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | SCD=0, SCE=0 | 732.75 | 732.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | SCD=1, SCE=0 | 732.75 | 732.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | SCD=0, SCE=0 | 1075.00 | 1075.00 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | SCD=1, SCE=0 | 1075.25 | 1075.25 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | SCD=0, SCE=0 | -891.50 | -891.75 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 1 | SCD=1, SCE=0 | -891.50 | -891.75 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 0 | SCD=0, SCE=0 | -683.50 | -683.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 0 | SCD=1, SCE=0 | -684.00 | -684.00 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=0, SCE=1 | 901.50 | 901.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=1, SCE=1 | 888.25 | 888.25 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=0, SCE=1 | 1185.50 | 1185.75 | 0.25 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=1, SCE=1 | 1179.75 | 1179.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=0, SCE=1 | -1008.50 | -1009.50 | 1.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=1, SCE=1 | -1023.75 | -1024.00 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=0, SCE=1 | -860.75 | -861.00 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=1, SCE=1 | -841.25 | -842.00 | 0.75 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=1, SCD=0 | 282.50 | 282.50 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 1 | D=0, SCD=1 | 830.75 | 830.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=1, SCD=0 | 1133.75 | 1133.75 | 0.00 |
| sdfxtp_1 | 5 | 5 | setup | 0 | D=0, SCD=1 | 988.00 | 988.00 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=1, SCD=0 | -1102.50 | -1102.75 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 1 | D=0, SCD=1 | -812.50 | -812.75 | 0.25 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=1, SCD=0 | -179.00 | -179.00 | 0.00 |
| sdfxtp_1 | 5 | 5 | hold | 0 | D=0, SCD=1 | -758.75 | -758.75 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 1 | DE=1 | 890.25 | 890.25 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 0 | DE=1 | 1291.00 | 1291.00 | 0.00 |
| edfxtp_1 | 5 | 5 | hold | 1 | DE=1 | -1182.25 | -1183.25 | 1.00 |
| edfxtp_1 | 5 | 5 | hold | 0 | DE=1 | -849.50 | -850.00 | 0.50 |
| edfxtp_1 | 5 | 5 | setup | 1 | D=1, Q=0 | 883.25 | 883.25 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 1 | D=0, Q=1 | 266.50 | 266.50 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 0 | D=1, Q=0 | 1091.00 | 1091.00 | 0.00 |
| edfxtp_1 | 5 | 5 | setup | 0 | D=0, Q=1 | 1077.00 | 1077.00 | 0.00 |
| edfxtp_1 | 5 | 5 | hold | 1 | D=1, Q=0 | -1078.00 | -1078.50 | 0.50 |
| edfxtp_1 | 5 | 5 | hold | 1 | D=0, Q=1 | -1070.25 | -1070.50 | 0.25 |
| edfxtp_1 | 5 | 5 | hold | 0 | D=1, Q=0 | -875.75 | -876.00 | 0.25 |
| edfxtp_1 | 5 | 5 | hold | 0 | D=0, Q=1 | -192.50 | -192.75 | 0.25 |
| dlxtp_1 | 5 | 5 | setup | 1 | none | 403.75 | 404.25 | 0.50 |
| dlxtp_1 | 5 | 5 | setup | 0 | none | -42.25 | -42.00 | 0.25 |
| dlxtp_1 | 5 | 5 | hold | 1 | none | 59.25 | 59.00 | 0.25 |
| dlxtp_1 | 5 | 5 | hold | 0 | none | -160.75 | -161.50 | 0.75 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 0.00 | 0.19 | pass |
| dfrtp_2 | 0.25 | 0.19 | FAIL |
| sdfxtp_1 | 1.00 | 0.25 | FAIL |
| edfxtp_1 | 1.00 | 0.25 | FAIL |
| dlxtp_1 | 0.75 | 0.19 | FAIL |
