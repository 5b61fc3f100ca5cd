# Bisection resolution and stimulus convergence at tt_025C_1v80

Each arc is bisected four times for every test and captured value at the slowest slews of the corner's grid (or the slews given): as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest, and a cell's resolution is its largest spread.

Values lie on the lattice, so one step of change occurs with no cause. A doubled lead or frame counts as moved when a value changes by more than one lattice step (0.25 ps) plus the cell's resolution, and a moved value means that lead or frame must grow.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 00:20 |
| Commit | 31c8119 |
| Command | `vicorner resolution --corner tt_025C_1v80 --markdown runs/resolution_tt_025C_1v80.md` |

| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 1.5 | 1.5 | setup | 1 | 138.75 | 138.56 | 138.62 | 138.75 | 0.19 |
| dfxtp_4 | D | 1.5 | 1.5 | setup | 0 | 475.50 | 475.56 | 475.38 | 475.50 | 0.19 |
| dfxtp_4 | D | 1.5 | 1.5 | hold | 1 | -371.00 | -370.94 | -371.12 | -371.00 | 0.19 |
| dfxtp_4 | D | 1.5 | 1.5 | hold | 0 | -105.75 | -105.69 | -105.62 | -105.75 | 0.12 |
| dfrtp_2 | D | 1.5 | 1.5 | setup | 1 | 152.00 | 152.06 | 152.12 | 152.00 | 0.12 |
| dfrtp_2 | D | 1.5 | 1.5 | setup | 0 | 476.25 | 476.06 | 476.12 | 476.25 | 0.19 |
| dfrtp_2 | D | 1.5 | 1.5 | hold | 1 | -340.00 | -340.19 | -340.12 | -340.25 | 0.25 |
| dfrtp_2 | D | 1.5 | 1.5 | hold | 0 | -114.75 | -114.69 | -114.88 | -114.75 | 0.19 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 1 | 271.75 | 271.81 | 271.88 | 272.00 | 0.25 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 0 | 552.75 | 552.56 | 552.62 | 552.75 | 0.19 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 1 | -439.50 | -439.44 | -439.62 | -439.75 | 0.31 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 0 | -234.75 | -234.69 | -234.62 | -234.75 | 0.12 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 1 | 316.25 | 316.06 | 316.12 | 316.25 | 0.19 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 0 | 587.00 | 587.06 | 587.12 | 587.25 | 0.25 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 1 | -472.00 | -472.19 | -472.12 | -472.25 | 0.25 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 0 | -284.75 | -284.94 | -284.88 | -285.00 | 0.25 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 1 | 212.75 | 212.81 | 212.88 | 212.75 | 0.12 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 0 | 533.50 | 533.56 | 533.62 | 533.50 | 0.12 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 1 | -507.50 | -507.69 | -507.62 | -507.50 | 0.19 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 0 | -131.00 | -130.94 | -131.12 | -131.00 | 0.19 |
| edfxtp_1 | D | 1.5 | 1.5 | setup | 1 | 317.25 | 317.31 | 317.38 | 317.50 | 0.25 |
| edfxtp_1 | D | 1.5 | 1.5 | setup | 0 | 675.50 | 675.56 | 675.62 | 675.75 | 0.25 |
| edfxtp_1 | D | 1.5 | 1.5 | hold | 1 | -582.50 | -582.44 | -582.38 | -582.50 | 0.12 |
| edfxtp_1 | D | 1.5 | 1.5 | hold | 0 | -296.50 | -296.44 | -296.38 | -296.50 | 0.12 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 1 | 294.00 | 294.06 | 294.12 | 294.00 | 0.12 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 0 | 540.00 | 539.81 | 539.88 | 540.00 | 0.19 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 1 | -532.75 | -532.94 | -532.88 | -533.00 | 0.25 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 0 | -291.25 | -291.19 | -291.12 | -291.25 | 0.12 |
| dlxtp_1 | D | 1.5 | 1.5 | setup | 1 | 103.00 | 103.06 | 103.12 | 103.00 | 0.12 |
| dlxtp_1 | D | 1.5 | 1.5 | setup | 0 | -10.25 | -10.19 | -10.12 | -10.25 | 0.12 |
| dlxtp_1 | D | 1.5 | 1.5 | hold | 1 | 17.75 | 17.81 | 17.88 | 17.75 | 0.12 |
| dlxtp_1 | D | 1.5 | 1.5 | hold | 0 | -32.75 | -32.69 | -32.62 | -32.75 | 0.12 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.19 |
| dfrtp_2 | 0.25 |
| sdfxtp_1 | 0.31 |
| edfxtp_1 | 0.25 |
| dlxtp_1 | 0.12 |

## Reference lead

d_ref is taken with the data settled 3 ns before the edge, or longer where the data ramp would otherwise still run when the clock ramp begins (it ends 0.5 ns before). At the slowest slews of the grid it is taken again with the lead doubled, for every captured value and side state.

| Cell | Pin | Clock slew (ns) | Data slew (ns) | v | Side state | Lead (ns) | d_ref (ps) | d_ref, lead doubled (ps) | Change (ps) |
| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 1.5 | 1.5 | 1 | none | 3 | 515.561 | 515.574 | 0.013 |
| dfxtp_4 | D | 1.5 | 1.5 | 0 | none | 3 | 529.140 | 529.138 | 0.001 |
| dfrtp_2 | D | 1.5 | 1.5 | 1 | RESET_B=1 | 3 | 542.625 | 542.637 | 0.012 |
| dfrtp_2 | D | 1.5 | 1.5 | 0 | RESET_B=1 | 3 | 595.127 | 595.127 | 0.000 |
| sdfxtp_1 | D | 1.5 | 1.5 | 1 | SCD=0, SCE=0 | 3 | 492.491 | 492.504 | 0.014 |
| sdfxtp_1 | D | 1.5 | 1.5 | 1 | SCD=1, SCE=0 | 3 | 492.611 | 492.608 | 0.003 |
| sdfxtp_1 | D | 1.5 | 1.5 | 0 | SCD=0, SCE=0 | 3 | 498.557 | 498.557 | 0.000 |
| sdfxtp_1 | D | 1.5 | 1.5 | 0 | SCD=1, SCE=0 | 3 | 498.554 | 498.554 | 0.000 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | 1 | D=0, SCE=1 | 3 | 492.464 | 492.477 | 0.013 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | 1 | D=1, SCE=1 | 3 | 492.457 | 492.472 | 0.016 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | 0 | D=0, SCE=1 | 3 | 498.592 | 498.592 | 0.000 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | 0 | D=1, SCE=1 | 3 | 498.563 | 498.562 | 0.000 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | 1 | D=1, SCD=0 | 3 | 498.572 | 498.569 | 0.002 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | 1 | D=0, SCD=1 | 3 | 492.590 | 492.590 | 0.000 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | 0 | D=1, SCD=0 | 3 | 492.473 | 492.486 | 0.014 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | 0 | D=0, SCD=1 | 3 | 498.575 | 498.575 | 0.000 |
| edfxtp_1 | D | 1.5 | 1.5 | 1 | DE=1 | 3 | 532.795 | 532.793 | 0.002 |
| edfxtp_1 | D | 1.5 | 1.5 | 0 | DE=1 | 3 | 555.899 | 555.901 | 0.001 |
| edfxtp_1 | DE | 1.5 | 1.5 | 1 | D=1, Q=0 | 3 | 532.787 | 532.787 | 0.000 |
| edfxtp_1 | DE | 1.5 | 1.5 | 1 | D=0, Q=1 | 3 | 556.127 | 556.107 | 0.020 |
| edfxtp_1 | DE | 1.5 | 1.5 | 0 | D=1, Q=0 | 3 | 532.787 | 532.787 | 0.000 |
| edfxtp_1 | DE | 1.5 | 1.5 | 0 | D=0, Q=1 | 3 | 556.127 | 556.107 | 0.020 |
| dlxtp_1 | D | 1.5 | 1.5 | 1 | none | 3 | 398.644 | 398.644 | 0.000 |
| dlxtp_1 | D | 1.5 | 1.5 | 0 | none | 3 | 593.185 | 593.185 | 0.000 |

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.013 | 0.19 | 0.44 | pass |
| dfrtp_2 | 0.012 | 0.25 | 0.50 | pass |
| sdfxtp_1 | 0.016 | 0.31 | 0.56 | pass |
| edfxtp_1 | 0.020 | 0.25 | 0.50 | pass |
| dlxtp_1 | 0.000 | 0.12 | 0.38 | pass |

## Stimulus frame and data lead

A bisection's stimulus is timed for a bracket of at least 3 ns either side of the edge (the frame), and a hold run's data sits at v for 3.5 ns before the bracket's earliest leave (the data lead). A flop's clock returns to idle at a fixed time after the state-setting phase, before the data first moves. At the slowest slews of the grid every setup and hold is bisected as built, with the frame doubled to 6 ns and with the data lead doubled to 7 ns, for every captured value and side state, from the same bracket and lattice.

| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | Side state | As built (ps) | Frame 6 ns (ps) | Data lead 7 ns (ps) | Frame change (ps) | Data lead change (ps) |
| --- | --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | D | 1.5 | 1.5 | setup | 1 | none | 138.75 | 138.75 | 138.75 | 0.00 | 0.00 |
| dfxtp_4 | D | 1.5 | 1.5 | setup | 0 | none | 475.50 | 475.50 | 475.50 | 0.00 | 0.00 |
| dfxtp_4 | D | 1.5 | 1.5 | hold | 1 | none | -371.00 | -371.00 | -371.00 | 0.00 | 0.00 |
| dfxtp_4 | D | 1.5 | 1.5 | hold | 0 | none | -105.75 | -105.75 | -105.75 | 0.00 | 0.00 |
| dfrtp_2 | D | 1.5 | 1.5 | setup | 1 | RESET_B=1 | 152.00 | 152.00 | 152.00 | 0.00 | 0.00 |
| dfrtp_2 | D | 1.5 | 1.5 | setup | 0 | RESET_B=1 | 476.25 | 476.25 | 476.25 | 0.00 | 0.00 |
| dfrtp_2 | D | 1.5 | 1.5 | hold | 1 | RESET_B=1 | -340.00 | -340.00 | -340.00 | 0.00 | 0.00 |
| dfrtp_2 | D | 1.5 | 1.5 | hold | 0 | RESET_B=1 | -114.75 | -114.75 | -114.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 1 | SCD=0, SCE=0 | 271.75 | 271.75 | 271.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 1 | SCD=1, SCE=0 | 271.75 | 271.75 | 271.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 0 | SCD=0, SCE=0 | 552.75 | 552.75 | 552.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | setup | 0 | SCD=1, SCE=0 | 552.75 | 552.75 | 552.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 1 | SCD=0, SCE=0 | -439.50 | -439.50 | -439.50 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 1 | SCD=1, SCE=0 | -439.75 | -439.75 | -439.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 0 | SCD=0, SCE=0 | -234.75 | -234.75 | -234.75 | 0.00 | 0.00 |
| sdfxtp_1 | D | 1.5 | 1.5 | hold | 0 | SCD=1, SCE=0 | -234.75 | -234.75 | -234.75 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 1 | D=0, SCE=1 | 316.25 | 316.25 | 316.25 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 1 | D=1, SCE=1 | 309.50 | 309.50 | 309.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 0 | D=0, SCE=1 | 587.00 | 587.00 | 587.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | setup | 0 | D=1, SCE=1 | 589.75 | 589.75 | 589.75 | 0.00 | 0.00 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 1 | D=0, SCE=1 | -472.00 | -472.50 | -472.50 | 0.50 | 0.50 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 1 | D=1, SCE=1 | -487.00 | -487.25 | -487.25 | 0.25 | 0.25 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 0 | D=0, SCE=1 | -284.75 | -285.00 | -285.00 | 0.25 | 0.25 |
| sdfxtp_1 | SCD | 1.5 | 1.5 | hold | 0 | D=1, SCE=1 | -276.75 | -277.00 | -277.00 | 0.25 | 0.25 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 1 | D=1, SCD=0 | 212.75 | 212.75 | 212.75 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 1 | D=0, SCD=1 | 308.50 | 308.50 | 308.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 0 | D=1, SCD=0 | 533.50 | 533.50 | 533.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | setup | 0 | D=0, SCD=1 | 504.50 | 504.50 | 504.50 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 1 | D=1, SCD=0 | -507.50 | -507.75 | -507.75 | 0.25 | 0.25 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 1 | D=0, SCD=1 | -393.25 | -393.50 | -393.50 | 0.25 | 0.25 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 0 | D=1, SCD=0 | -131.00 | -131.00 | -131.00 | 0.00 | 0.00 |
| sdfxtp_1 | SCE | 1.5 | 1.5 | hold | 0 | D=0, SCD=1 | -263.75 | -263.75 | -263.75 | 0.00 | 0.00 |
| edfxtp_1 | D | 1.5 | 1.5 | setup | 1 | DE=1 | 317.25 | 317.50 | 317.50 | 0.25 | 0.25 |
| edfxtp_1 | D | 1.5 | 1.5 | setup | 0 | DE=1 | 675.50 | 675.50 | 675.50 | 0.00 | 0.00 |
| edfxtp_1 | D | 1.5 | 1.5 | hold | 1 | DE=1 | -582.50 | -582.75 | -582.75 | 0.25 | 0.25 |
| edfxtp_1 | D | 1.5 | 1.5 | hold | 0 | DE=1 | -296.50 | -296.50 | -296.50 | 0.00 | 0.00 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 1 | D=1, Q=0 | 294.00 | 294.25 | 294.25 | 0.25 | 0.25 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 1 | D=0, Q=1 | 259.00 | 259.25 | 259.25 | 0.25 | 0.25 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 0 | D=1, Q=0 | 540.00 | 540.00 | 540.00 | 0.00 | 0.00 |
| edfxtp_1 | DE | 1.5 | 1.5 | setup | 0 | D=0, Q=1 | 507.50 | 507.50 | 507.50 | 0.00 | 0.00 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 1 | D=1, Q=0 | -532.75 | -533.00 | -533.00 | 0.25 | 0.25 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 1 | D=0, Q=1 | -503.50 | -503.50 | -503.50 | 0.00 | 0.00 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 0 | D=1, Q=0 | -291.25 | -291.25 | -291.25 | 0.00 | 0.00 |
| edfxtp_1 | DE | 1.5 | 1.5 | hold | 0 | D=0, Q=1 | -182.75 | -183.00 | -183.00 | 0.25 | 0.25 |
| dlxtp_1 | D | 1.5 | 1.5 | setup | 1 | none | 103.00 | 103.25 | 103.25 | 0.25 | 0.25 |
| dlxtp_1 | D | 1.5 | 1.5 | setup | 0 | none | -10.25 | -10.00 | -10.00 | 0.25 | 0.25 |
| dlxtp_1 | D | 1.5 | 1.5 | hold | 1 | none | 17.75 | 17.75 | 17.75 | 0.00 | 0.00 |
| dlxtp_1 | D | 1.5 | 1.5 | hold | 0 | none | -32.75 | -33.00 | -33.00 | 0.25 | 0.25 |

Frame doubled:

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.00 | 0.19 | 0.44 | pass |
| dfrtp_2 | 0.00 | 0.25 | 0.50 | pass |
| sdfxtp_1 | 0.50 | 0.31 | 0.56 | pass |
| edfxtp_1 | 0.25 | 0.25 | 0.50 | pass |
| dlxtp_1 | 0.25 | 0.12 | 0.38 | pass |

Data lead doubled:

| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |
| --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.00 | 0.19 | 0.44 | pass |
| dfrtp_2 | 0.00 | 0.25 | 0.50 | pass |
| sdfxtp_1 | 0.50 | 0.31 | 0.56 | pass |
| edfxtp_1 | 0.25 | 0.25 | 0.50 | pass |
| dlxtp_1 | 0.25 | 0.12 | 0.38 | pass |
