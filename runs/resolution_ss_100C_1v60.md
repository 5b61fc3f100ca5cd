# Bisection resolution and stimulus convergence at ss_100C_1v60

Each arc is bisected four times for every test and captured value at the slowest slews of the corner's grid (or the slews given): as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest, and a cell's resolution is its largest spread.

Values lie on the lattice, so one step of change occurs with no cause. A doubled lead or frame counts as moved when a value changes by more than one lattice step (0.25 ps) plus the cell's resolution, and a moved value means that lead or frame must grow.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 02:42 |
| Commit | fbf2228 |
| Command | `vicorner resolution --corner ss_100C_1v60 --markdown runs/resolution_ss_100C_1v60.md` |

| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 5 | 5 | setup | 1 | 393.25 | 393.31 | 393.12 | 393.25 | 0.19 |
| dfxtp_4 | D | 5 | 5 | setup | 0 | 1193.50 | 1193.56 | 1193.62 | 1193.75 | 0.25 |
| dfxtp_4 | D | 5 | 5 | hold | 1 | -1015.25 | -1015.19 | -1015.38 | -1015.50 | 0.31 |
| dfxtp_4 | D | 5 | 5 | hold | 0 | -351.25 | -351.44 | -351.38 | -351.25 | 0.19 |
| dfrtp_2 | D | 5 | 5 | setup | 1 | 443.00 | 443.06 | 442.88 | 442.75 | 0.31 |
| dfrtp_2 | D | 5 | 5 | setup | 0 | 1195.25 | 1195.06 | 1195.12 | 1195.25 | 0.19 |
| dfrtp_2 | D | 5 | 5 | hold | 1 | -931.50 | -931.44 | -931.62 | -931.75 | 0.31 |
| dfrtp_2 | D | 5 | 5 | hold | 0 | -375.50 | -375.69 | -375.62 | -375.50 | 0.19 |
| sdfxtp_1 | D | 5 | 5 | setup | 1 | 732.75 | 732.81 | 732.88 | 732.75 | 0.12 |
| sdfxtp_1 | D | 5 | 5 | setup | 0 | 1075.25 | 1075.31 | 1075.12 | 1075.25 | 0.19 |
| sdfxtp_1 | D | 5 | 5 | hold | 1 | -891.50 | -891.44 | -891.38 | -891.50 | 0.12 |
| sdfxtp_1 | D | 5 | 5 | hold | 0 | -683.50 | -683.44 | -683.38 | -683.50 | 0.12 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 1 | 902.00 | 902.06 | 901.88 | 902.00 | 0.19 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 0 | 1186.00 | 1185.81 | 1185.88 | 1186.00 | 0.19 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 1 | -1009.00 | -1008.94 | -1008.88 | -1009.25 | 0.38 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 0 | -860.75 | -860.94 | -860.88 | -861.00 | 0.25 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 1 | 282.50 | 282.56 | 282.38 | 282.50 | 0.19 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 0 | 1133.50 | 1133.31 | 1133.38 | 1133.50 | 0.19 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 1 | -1102.75 | -1102.94 | -1102.88 | -1103.00 | 0.25 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 0 | -179.50 | -179.44 | -179.62 | -179.75 | 0.31 |
| edfxtp_1 | D | 5 | 5 | setup | 1 | 890.25 | 890.31 | 890.12 | 890.00 | 0.31 |
| edfxtp_1 | D | 5 | 5 | setup | 0 | 1294.00 | 1294.06 | 1294.12 | 1294.00 | 0.12 |
| edfxtp_1 | D | 5 | 5 | hold | 1 | -1183.25 | -1183.19 | -1183.12 | -1183.25 | 0.12 |
| edfxtp_1 | D | 5 | 5 | hold | 0 | -849.75 | -849.69 | -849.88 | -849.75 | 0.19 |
| edfxtp_1 | DE | 5 | 5 | setup | 1 | 883.00 | 883.06 | 883.12 | 883.25 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | setup | 0 | 1090.75 | 1090.81 | 1090.88 | 1091.00 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | hold | 1 | -1078.25 | -1078.44 | -1078.38 | -1078.50 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | hold | 0 | -876.00 | -875.94 | -875.88 | -876.25 | 0.38 |
| dlxtp_1 | D | 5 | 5 | setup | 1 | 403.75 | 403.81 | 403.88 | 403.75 | 0.12 |
| dlxtp_1 | D | 5 | 5 | setup | 0 | -42.25 | -42.19 | -42.38 | -42.25 | 0.19 |
| dlxtp_1 | D | 5 | 5 | hold | 1 | 59.00 | 58.81 | 58.88 | 59.00 | 0.19 |
| dlxtp_1 | D | 5 | 5 | hold | 0 | -161.50 | -161.44 | -161.38 | -161.50 | 0.12 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.31 |
| dfrtp_2 | 0.31 |
| sdfxtp_1 | 0.38 |
| edfxtp_1 | 0.38 |
| dlxtp_1 | 0.19 |

## Reference lead

d_ref is taken with the data settled 3 ns before the edge, or longer where the data ramp would otherwise still run when the clock ramp begins (it ends 0.5 ns before). At the slowest slews of the grid it is taken again with the lead doubled, for every captured value and side state.

| Cell | Pin | Clock slew (ns) | Data slew (ns) | v | Side state | Lead (ns) | d_ref (ps) | d_ref, lead doubled (ps) | Change (ps) |
| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 5 | 5 | 1 | none | 8.833 | 1353.452 | 1353.462 | 0.011 |
| dfxtp_4 | D | 5 | 5 | 0 | none | 8.833 | 1349.179 | 1349.178 | 0.001 |
| dfrtp_2 | D | 5 | 5 | 1 | RESET_B=1 | 8.833 | 1435.945 | 1435.933 | 0.012 |
| dfrtp_2 | D | 5 | 5 | 0 | RESET_B=1 | 8.833 | 1501.201 | 1501.189 | 0.012 |
| sdfxtp_1 | D | 5 | 5 | 1 | SCD=0, SCE=0 | 8.833 | 1328.694 | 1328.694 | 0.000 |
| sdfxtp_1 | D | 5 | 5 | 1 | SCD=1, SCE=0 | 8.833 | 1328.697 | 1328.699 | 0.002 |
| sdfxtp_1 | D | 5 | 5 | 0 | SCD=0, SCE=0 | 8.833 | 1321.855 | 1321.846 | 0.009 |
| sdfxtp_1 | D | 5 | 5 | 0 | SCD=1, SCE=0 | 8.833 | 1321.776 | 1321.791 | 0.015 |
| sdfxtp_1 | SCD | 5 | 5 | 1 | D=0, SCE=1 | 8.833 | 1328.664 | 1328.668 | 0.003 |
| sdfxtp_1 | SCD | 5 | 5 | 1 | D=1, SCE=1 | 8.833 | 1328.661 | 1328.654 | 0.007 |
| sdfxtp_1 | SCD | 5 | 5 | 0 | D=0, SCE=1 | 8.833 | 1321.807 | 1321.789 | 0.018 |
| sdfxtp_1 | SCD | 5 | 5 | 0 | D=1, SCE=1 | 8.833 | 1321.768 | 1321.771 | 0.003 |
| sdfxtp_1 | SCE | 5 | 5 | 1 | D=1, SCD=0 | 8.833 | 1321.852 | 1321.833 | 0.019 |
| sdfxtp_1 | SCE | 5 | 5 | 1 | D=0, SCD=1 | 8.833 | 1328.665 | 1328.665 | 0.000 |
| sdfxtp_1 | SCE | 5 | 5 | 0 | D=1, SCD=0 | 8.833 | 1328.680 | 1328.683 | 0.002 |
| sdfxtp_1 | SCE | 5 | 5 | 0 | D=0, SCD=1 | 8.833 | 1321.848 | 1321.835 | 0.013 |
| edfxtp_1 | D | 5 | 5 | 1 | DE=1 | 8.833 | 1425.364 | 1425.379 | 0.015 |
| edfxtp_1 | D | 5 | 5 | 0 | DE=1 | 8.833 | 1488.958 | 1488.863 | 0.096 |
| edfxtp_1 | DE | 5 | 5 | 1 | D=1, Q=0 | 8.833 | 1425.336 | 1425.327 | 0.009 |
| edfxtp_1 | DE | 5 | 5 | 1 | D=0, Q=1 | 8.833 | 1489.610 | 1489.465 | 0.145 |
| edfxtp_1 | DE | 5 | 5 | 0 | D=1, Q=0 | 8.833 | 1425.336 | 1425.327 | 0.009 |
| edfxtp_1 | DE | 5 | 5 | 0 | D=0, Q=1 | 8.833 | 1489.610 | 1489.465 | 0.145 |
| dlxtp_1 | D | 5 | 5 | 1 | none | 8.833 | 967.493 | 967.493 | 0.000 |
| dlxtp_1 | D | 5 | 5 | 0 | none | 8.833 | 1384.319 | 1384.319 | 0.000 |

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.011 | 0.31 | 0.56 | pass |
| dfrtp_2 | 0.012 | 0.31 | 0.56 | pass |
| sdfxtp_1 | 0.019 | 0.38 | 0.62 | pass |
| edfxtp_1 | 0.145 | 0.38 | 0.62 | pass |
| dlxtp_1 | 0.000 | 0.19 | 0.44 | pass |

## Stimulus frame and data lead

A bisection's stimulus is timed for a bracket of at least 3 ns either side of the edge (the frame), and a hold run's data sits at v for 3.5 ns before the bracket's earliest leave (the data lead). A flop's clock returns to idle at a fixed time after the state-setting phase, before the data first moves. At the slowest slews of the grid every setup and hold is bisected as built, with the frame doubled to 6 ns and with the data lead doubled to 7 ns, for every captured value and side state, from the same bracket and lattice.

| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | Side state | As built (ps) | Frame 6 ns (ps) | Data lead 7 ns (ps) | Frame change (ps) | Data lead change (ps) |
| --- | --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 5 | 5 | setup | 1 | none | 393.25 | 393.25 | 393.25 | 0.00 | 0.00 |
| dfxtp_4 | D | 5 | 5 | setup | 0 | none | 1193.50 | 1193.50 | 1193.50 | 0.00 | 0.00 |
| dfxtp_4 | D | 5 | 5 | hold | 1 | none | -1015.25 | -1015.25 | -1015.25 | 0.00 | 0.00 |
| dfxtp_4 | D | 5 | 5 | hold | 0 | none | -351.25 | -351.25 | -351.25 | 0.00 | 0.00 |
| dfrtp_2 | D | 5 | 5 | setup | 1 | RESET_B=1 | 443.00 | 443.00 | 443.00 | 0.00 | 0.00 |
| dfrtp_2 | D | 5 | 5 | setup | 0 | RESET_B=1 | 1195.25 | 1195.25 | 1195.25 | 0.00 | 0.00 |
| dfrtp_2 | D | 5 | 5 | hold | 1 | RESET_B=1 | -931.50 | -931.50 | -931.50 | 0.00 | 0.00 |
| dfrtp_2 | D | 5 | 5 | hold | 0 | RESET_B=1 | -375.50 | -375.75 | -375.75 | 0.25 | 0.25 |
| sdfxtp_1 | D | 5 | 5 | setup | 1 | SCD=0, SCE=0 | 732.75 | 732.75 | 732.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | setup | 1 | SCD=1, SCE=0 | 732.75 | 732.75 | 732.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | setup | 0 | SCD=0, SCE=0 | 1075.25 | 1075.25 | 1075.25 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | setup | 0 | SCD=1, SCE=0 | 1075.50 | 1075.50 | 1075.50 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | hold | 1 | SCD=0, SCE=0 | -891.50 | -891.50 | -891.50 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | hold | 1 | SCD=1, SCE=0 | -891.50 | -891.50 | -891.50 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | hold | 0 | SCD=0, SCE=0 | -683.50 | -683.50 | -683.50 | 0.00 | 0.00 |
| sdfxtp_1 | D | 5 | 5 | hold | 0 | SCD=1, SCE=0 | -683.75 | -683.75 | -683.75 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 1 | D=0, SCE=1 | 902.00 | 902.00 | 902.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 1 | D=1, SCE=1 | 888.75 | 888.75 | 888.75 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 0 | D=0, SCE=1 | 1186.00 | 1186.00 | 1186.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | setup | 0 | D=1, SCE=1 | 1180.00 | 1180.00 | 1180.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 1 | D=0, SCE=1 | -1009.00 | -1009.75 | -1009.75 | 0.75 | 0.75 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 1 | D=1, SCE=1 | -1023.50 | -1023.75 | -1023.75 | 0.25 | 0.25 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 0 | D=0, SCE=1 | -860.75 | -861.00 | -861.00 | 0.25 | 0.25 |
| sdfxtp_1 | SCD | 5 | 5 | hold | 0 | D=1, SCE=1 | -841.75 | -842.25 | -842.25 | 0.50 | 0.50 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 1 | D=1, SCD=0 | 282.50 | 282.50 | 282.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 1 | D=0, SCD=1 | 831.50 | 831.50 | 831.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 0 | D=1, SCD=0 | 1133.50 | 1133.50 | 1133.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | setup | 0 | D=0, SCD=1 | 988.00 | 988.00 | 988.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 1 | D=1, SCD=0 | -1102.75 | -1103.00 | -1103.00 | 0.25 | 0.25 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 1 | D=0, SCD=1 | -812.00 | -812.25 | -812.50 | 0.25 | 0.50 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 0 | D=1, SCD=0 | -179.50 | -179.50 | -179.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 5 | 5 | hold | 0 | D=0, SCD=1 | -758.75 | -758.75 | -758.75 | 0.00 | 0.00 |
| edfxtp_1 | D | 5 | 5 | setup | 1 | DE=1 | 890.25 | 890.25 | 890.25 | 0.00 | 0.00 |
| edfxtp_1 | D | 5 | 5 | setup | 0 | DE=1 | 1294.00 | 1294.00 | 1294.00 | 0.00 | 0.00 |
| edfxtp_1 | D | 5 | 5 | hold | 1 | DE=1 | -1183.25 | -1184.00 | -1184.00 | 0.75 | 0.75 |
| edfxtp_1 | D | 5 | 5 | hold | 0 | DE=1 | -849.75 | -850.25 | -850.25 | 0.50 | 0.50 |
| edfxtp_1 | DE | 5 | 5 | setup | 1 | D=1, Q=0 | 883.00 | 883.25 | 883.25 | 0.25 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | setup | 1 | D=0, Q=1 | 266.50 | 266.50 | 266.50 | 0.00 | 0.00 |
| edfxtp_1 | DE | 5 | 5 | setup | 0 | D=1, Q=0 | 1090.75 | 1091.00 | 1091.00 | 0.25 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | setup | 0 | D=0, Q=1 | 1077.00 | 1077.00 | 1077.00 | 0.00 | 0.00 |
| edfxtp_1 | DE | 5 | 5 | hold | 1 | D=1, Q=0 | -1078.25 | -1078.75 | -1078.75 | 0.50 | 0.50 |
| edfxtp_1 | DE | 5 | 5 | hold | 1 | D=0, Q=1 | -1070.50 | -1070.75 | -1070.75 | 0.25 | 0.25 |
| edfxtp_1 | DE | 5 | 5 | hold | 0 | D=1, Q=0 | -876.00 | -876.00 | -876.00 | 0.00 | 0.00 |
| edfxtp_1 | DE | 5 | 5 | hold | 0 | D=0, Q=1 | -192.75 | -193.00 | -193.00 | 0.25 | 0.25 |
| dlxtp_1 | D | 5 | 5 | setup | 1 | none | 403.75 | 404.25 | 404.25 | 0.50 | 0.50 |
| dlxtp_1 | D | 5 | 5 | setup | 0 | none | -42.25 | -42.25 | -42.25 | 0.00 | 0.00 |
| dlxtp_1 | D | 5 | 5 | hold | 1 | none | 59.00 | 58.75 | 58.75 | 0.25 | 0.25 |
| dlxtp_1 | D | 5 | 5 | hold | 0 | none | -161.50 | -162.00 | -162.00 | 0.50 | 0.50 |

Frame doubled:

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.00 | 0.31 | 0.56 | pass |
| dfrtp_2 | 0.25 | 0.31 | 0.56 | pass |
| sdfxtp_1 | 0.75 | 0.38 | 0.62 | FAIL |
| edfxtp_1 | 0.75 | 0.38 | 0.62 | FAIL |
| dlxtp_1 | 0.50 | 0.19 | 0.44 | FAIL |

Data lead doubled:

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.00 | 0.31 | 0.56 | pass |
| dfrtp_2 | 0.25 | 0.31 | 0.56 | pass |
| sdfxtp_1 | 0.75 | 0.38 | 0.62 | FAIL |
| edfxtp_1 | 0.75 | 0.38 | 0.62 | FAIL |
| dlxtp_1 | 0.50 | 0.19 | 0.44 | FAIL |
