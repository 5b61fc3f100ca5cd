# Bisection resolution and stimulus convergence at tt_n40C_1v80

Each arc is bisected four times for every test and captured value at the slowest slews of the corner's grid (or the slews given): as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest, and a cell's resolution is its largest spread.

Values lie on the lattice, so one step of change occurs with no cause. A doubled lead or frame counts as moved when a value changes by more than one lattice step (0.25 ps) plus the cell's resolution, and a moved value means that lead or frame must grow.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 00:24 |
| Commit | 31c8119+changes |
| Command | `vicorner resolution --corner tt_n40C_1v80 --markdown runs/resolution_tt_n40C_1v80.md` |

| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 1.5 | 1.5 | setup | 1 | 153.50 | 153.56 | 153.62 | 153.50 | 0.12 |
| dfxtp_4 | D | 1.5 | 1.5 | setup | 0 | 543.25 | 543.31 | 543.38 | 543.50 | 0.25 |
| dfxtp_4 | D | 1.5 | 1.5 | hold | 1 | -429.50 | -429.69 | -429.62 | -429.75 | 0.25 |
| dfxtp_4 | D | 1.5 | 1.5 | hold | 0 | -114.50 | -114.44 | -114.38 | -114.50 | 0.12 |
| dfrtp_2 | D | 1.5 | 1.5 | setup | 1 | 164.00 | 164.06 | 164.12 | 164.25 | 0.25 |
| dfrtp_2 | D | 1.5 | 1.5 | setup | 0 | 543.00 | 543.06 | 543.12 | 543.25 | 0.25 |
| dfrtp_2 | D | 1.5 | 1.5 | hold | 1 | -399.50 | -399.44 | -399.38 | -399.50 | 0.12 |
| dfrtp_2 | D | 1.5 | 1.5 | hold | 0 | -123.25 | -123.19 | -123.12 | -123.25 | 0.12 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 1 | 269.75 | 269.81 | 269.88 | 270.00 | 0.25 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 0 | 649.00 | 649.06 | 649.12 | 649.25 | 0.25 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 1 | -521.00 | -520.94 | -520.88 | -521.00 | 0.12 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 0 | -229.00 | -229.19 | -229.12 | -229.25 | 0.25 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 1 | 313.50 | 313.56 | 313.62 | 313.50 | 0.12 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 0 | 692.00 | 692.06 | 692.12 | 692.00 | 0.12 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 1 | -561.25 | -561.44 | -561.38 | -561.50 | 0.25 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 0 | -280.00 | -279.94 | -279.88 | -280.00 | 0.12 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 1 | 237.50 | 237.56 | 237.62 | 237.50 | 0.12 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 0 | 620.25 | 620.31 | 620.12 | 620.25 | 0.19 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 1 | -593.25 | -593.44 | -593.38 | -593.50 | 0.25 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 0 | -141.50 | -141.44 | -141.62 | -141.50 | 0.19 |
| edfxtp_1 | D | 1.5 | 1.5 | setup | 1 | 308.50 | 308.31 | 308.38 | 308.50 | 0.19 |
| edfxtp_1 | D | 1.5 | 1.5 | setup | 0 | 772.00 | 772.06 | 771.88 | 772.25 | 0.38 |
| edfxtp_1 | D | 1.5 | 1.5 | hold | 1 | -674.50 | -674.69 | -674.62 | -674.75 | 0.25 |
| edfxtp_1 | D | 1.5 | 1.5 | hold | 0 | -288.00 | -287.94 | -288.12 | -288.25 | 0.31 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 1 | 295.50 | 295.56 | 295.62 | 295.50 | 0.12 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 0 | 647.75 | 647.81 | 647.88 | 647.75 | 0.12 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 1 | -640.00 | -639.94 | -640.12 | -640.00 | 0.19 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 0 | -291.00 | -291.19 | -291.12 | -291.00 | 0.19 |
| dlxtp_1 | D | 1.5 | 1.5 | setup | 1 | 61.00 | 60.81 | 60.88 | 60.75 | 0.25 |
| dlxtp_1 | D | 1.5 | 1.5 | setup | 0 | -18.25 | -18.19 | -18.12 | -18.25 | 0.12 |
| dlxtp_1 | D | 1.5 | 1.5 | hold | 1 | 25.75 | 25.56 | 25.62 | 25.75 | 0.19 |
| dlxtp_1 | D | 1.5 | 1.5 | hold | 0 | 25.75 | 25.81 | 25.62 | 25.75 | 0.19 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.25 |
| dfrtp_2 | 0.25 |
| sdfxtp_1 | 0.25 |
| edfxtp_1 | 0.38 |
| dlxtp_1 | 0.25 |

## Reference lead

d_ref is taken with the data settled 3 ns before the edge, or longer where the data ramp would otherwise still run when the clock ramp begins (it ends 0.5 ns before). At the slowest slews of the grid it is taken again with the lead doubled, for every captured value and side state.

| Cell | Pin | Clock slew (ns) | Data slew (ns) | v | Side state | Lead (ns) | d_ref (ps) | d_ref, lead doubled (ps) | Change (ps) |
| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 1.5 | 1.5 | 1 | none | 3 | 544.649 | 544.662 | 0.012 |
| dfxtp_4 | D | 1.5 | 1.5 | 0 | none | 3 | 569.428 | 569.431 | 0.003 |
| dfrtp_2 | D | 1.5 | 1.5 | 1 | RESET_B=1 | 3 | 570.480 | 570.494 | 0.014 |
| dfrtp_2 | D | 1.5 | 1.5 | 0 | RESET_B=1 | 3 | 634.244 | 634.245 | 0.001 |
| sdfxtp_1 | D | 1.5 | 1.5 | 1 | SCD=0, SCE=0 | 3 | 523.648 | 523.652 | 0.004 |
| sdfxtp_1 | D | 1.5 | 1.5 | 1 | SCD=1, SCE=0 | 3 | 523.747 | 523.747 | 0.000 |
| sdfxtp_1 | D | 1.5 | 1.5 | 0 | SCD=0, SCE=0 | 3 | 534.364 | 534.363 | 0.000 |
| sdfxtp_1 | D | 1.5 | 1.5 | 0 | SCD=1, SCE=0 | 3 | 534.352 | 534.353 | 0.001 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | 1 | D=0, SCE=1 | 3 | 523.659 | 523.686 | 0.027 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | 1 | D=1, SCE=1 | 3 | 523.763 | 523.763 | 0.000 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | 0 | D=0, SCE=1 | 3 | 534.390 | 534.387 | 0.003 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | 0 | D=1, SCE=1 | 3 | 534.361 | 534.360 | 0.001 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | 1 | D=1, SCD=0 | 3 | 534.387 | 534.387 | 0.000 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | 1 | D=0, SCD=1 | 3 | 523.756 | 523.758 | 0.002 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | 0 | D=1, SCD=0 | 3 | 523.812 | 523.812 | 0.000 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | 0 | D=0, SCD=1 | 3 | 534.350 | 534.347 | 0.003 |
| edfxtp_1 | D | 1.5 | 1.5 | 1 | DE=1 | 3 | 564.753 | 564.752 | 0.001 |
| edfxtp_1 | D | 1.5 | 1.5 | 0 | DE=1 | 3 | 591.129 | 591.127 | 0.003 |
| edfxtp_1 | DE | 1.5 | 1.5 | 1 | D=1, Q=0 | 3 | 564.800 | 564.794 | 0.006 |
| edfxtp_1 | DE | 1.5 | 1.5 | 1 | D=0, Q=1 | 3 | 591.248 | 591.251 | 0.003 |
| edfxtp_1 | DE | 1.5 | 1.5 | 0 | D=1, Q=0 | 3 | 564.800 | 564.794 | 0.006 |
| edfxtp_1 | DE | 1.5 | 1.5 | 0 | D=0, Q=1 | 3 | 591.248 | 591.251 | 0.003 |
| dlxtp_1 | D | 1.5 | 1.5 | 1 | none | 3 | 440.752 | 440.752 | 0.000 |
| dlxtp_1 | D | 1.5 | 1.5 | 0 | none | 3 | 706.188 | 706.188 | 0.000 |

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.012 | 0.25 | 0.50 | pass |
| dfrtp_2 | 0.014 | 0.25 | 0.50 | pass |
| sdfxtp_1 | 0.027 | 0.25 | 0.50 | pass |
| edfxtp_1 | 0.006 | 0.38 | 0.62 | pass |
| dlxtp_1 | 0.000 | 0.25 | 0.50 | pass |

## Stimulus frame and data lead

A bisection's stimulus is timed for a bracket of at least 3 ns either side of the edge (the frame), and a hold run's data sits at v for 3.5 ns before the bracket's earliest leave (the data lead). A flop's clock returns to idle at a fixed time after the state-setting phase, before the data first moves. At the slowest slews of the grid every setup and hold is bisected as built, with the frame doubled to 6 ns and with the data lead doubled to 7 ns, for every captured value and side state, from the same bracket and lattice.

| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | Side state | As built (ps) | Frame 6 ns (ps) | Data lead 7 ns (ps) | Frame change (ps) | Data lead change (ps) |
| --- | --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 1.5 | 1.5 | setup | 1 | none | 153.50 | 153.50 | 153.50 | 0.00 | 0.00 |
| dfxtp_4 | D | 1.5 | 1.5 | setup | 0 | none | 543.25 | 543.25 | 543.25 | 0.00 | 0.00 |
| dfxtp_4 | D | 1.5 | 1.5 | hold | 1 | none | -429.50 | -429.50 | -429.50 | 0.00 | 0.00 |
| dfxtp_4 | D | 1.5 | 1.5 | hold | 0 | none | -114.50 | -114.50 | -114.50 | 0.00 | 0.00 |
| dfrtp_2 | D | 1.5 | 1.5 | setup | 1 | RESET_B=1 | 164.00 | 164.00 | 164.00 | 0.00 | 0.00 |
| dfrtp_2 | D | 1.5 | 1.5 | setup | 0 | RESET_B=1 | 543.00 | 543.00 | 543.00 | 0.00 | 0.00 |
| dfrtp_2 | D | 1.5 | 1.5 | hold | 1 | RESET_B=1 | -399.50 | -399.50 | -399.50 | 0.00 | 0.00 |
| dfrtp_2 | D | 1.5 | 1.5 | hold | 0 | RESET_B=1 | -123.25 | -123.25 | -123.25 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 1 | SCD=0, SCE=0 | 269.75 | 269.75 | 269.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 1 | SCD=1, SCE=0 | 269.75 | 269.75 | 269.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 0 | SCD=0, SCE=0 | 649.00 | 649.00 | 649.00 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 0 | SCD=1, SCE=0 | 649.00 | 649.00 | 649.00 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 1 | SCD=0, SCE=0 | -521.00 | -521.00 | -521.00 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 1 | SCD=1, SCE=0 | -521.00 | -521.00 | -521.00 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 0 | SCD=0, SCE=0 | -229.00 | -229.00 | -229.00 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 0 | SCD=1, SCE=0 | -229.00 | -229.00 | -229.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 1 | D=0, SCE=1 | 313.50 | 313.50 | 313.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 1 | D=1, SCE=1 | 309.25 | 309.25 | 309.25 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 0 | D=0, SCE=1 | 692.00 | 692.00 | 692.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 0 | D=1, SCE=1 | 697.25 | 697.25 | 697.25 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 1 | D=0, SCE=1 | -561.25 | -561.75 | -562.00 | 0.50 | 0.75 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 1 | D=1, SCE=1 | -580.50 | -580.50 | -580.75 | 0.00 | 0.25 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 0 | D=0, SCE=1 | -280.00 | -280.00 | -280.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 0 | D=1, SCE=1 | -274.75 | -275.00 | -275.00 | 0.25 | 0.25 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 1 | D=1, SCD=0 | 237.50 | 237.50 | 237.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 1 | D=0, SCD=1 | 300.50 | 300.50 | 300.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 0 | D=1, SCD=0 | 620.25 | 620.25 | 620.25 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 0 | D=0, SCD=1 | 612.75 | 612.75 | 612.75 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 1 | D=1, SCD=0 | -593.25 | -593.50 | -593.50 | 0.25 | 0.25 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 1 | D=0, SCD=1 | -488.00 | -488.50 | -488.25 | 0.50 | 0.25 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 0 | D=1, SCD=0 | -141.50 | -141.50 | -141.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 0 | D=0, SCD=1 | -254.75 | -254.75 | -254.75 | 0.00 | 0.00 |
| edfxtp_1 | D | 1.5 | 1.5 | setup | 1 | DE=1 | 308.50 | 308.50 | 308.50 | 0.00 | 0.00 |
| edfxtp_1 | D | 1.5 | 1.5 | setup | 0 | DE=1 | 772.00 | 772.00 | 772.00 | 0.00 | 0.00 |
| edfxtp_1 | D | 1.5 | 1.5 | hold | 1 | DE=1 | -674.50 | -675.00 | -675.00 | 0.50 | 0.50 |
| edfxtp_1 | D | 1.5 | 1.5 | hold | 0 | DE=1 | -288.00 | -288.25 | -288.25 | 0.25 | 0.25 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 1 | D=1, Q=0 | 295.50 | 295.75 | 295.75 | 0.25 | 0.25 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 1 | D=0, Q=1 | 285.25 | 285.25 | 285.25 | 0.00 | 0.00 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 0 | D=1, Q=0 | 647.75 | 648.00 | 648.00 | 0.25 | 0.25 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 0 | D=0, Q=1 | 588.50 | 588.50 | 588.50 | 0.00 | 0.00 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 1 | D=1, Q=0 | -640.00 | -640.25 | -640.25 | 0.25 | 0.25 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 1 | D=0, Q=1 | -583.75 | -583.75 | -583.75 | 0.00 | 0.00 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 0 | D=1, Q=0 | -291.00 | -291.25 | -291.25 | 0.25 | 0.25 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 0 | D=0, Q=1 | -210.00 | -210.25 | -210.25 | 0.25 | 0.25 |
| dlxtp_1 | D | 1.5 | 1.5 | setup | 1 | none | 61.00 | 61.25 | 61.25 | 0.25 | 0.25 |
| dlxtp_1 | D | 1.5 | 1.5 | setup | 0 | none | -18.25 | -18.00 | -18.00 | 0.25 | 0.25 |
| dlxtp_1 | D | 1.5 | 1.5 | hold | 1 | none | 25.75 | 25.50 | 25.50 | 0.25 | 0.25 |
| dlxtp_1 | D | 1.5 | 1.5 | hold | 0 | none | 25.75 | 25.25 | 25.25 | 0.50 | 0.50 |

Frame doubled:

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.00 | 0.25 | 0.50 | pass |
| dfrtp_2 | 0.00 | 0.25 | 0.50 | pass |
| sdfxtp_1 | 0.50 | 0.25 | 0.50 | pass |
| edfxtp_1 | 0.50 | 0.38 | 0.62 | pass |
| dlxtp_1 | 0.50 | 0.25 | 0.50 | pass |

Data lead doubled:

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.00 | 0.25 | 0.50 | pass |
| dfrtp_2 | 0.00 | 0.25 | 0.50 | pass |
| sdfxtp_1 | 0.75 | 0.25 | 0.50 | FAIL |
| edfxtp_1 | 0.50 | 0.38 | 0.62 | pass |
| dlxtp_1 | 0.50 | 0.25 | 0.50 | pass |
