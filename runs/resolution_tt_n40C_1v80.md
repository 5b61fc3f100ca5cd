# Bisection resolution at tt_n40C_1v80

One grid point (clock slew 0.5 ns, data slew 0.5 ns, load 0.0005 pF) is bisected four times for every test and captured value: as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 05:27 |
| Commit | c6c7ce9 |
| Command | `vicorner resolution dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner tt_n40C_1v80 --clock-slew 0.5 --data-slew 0.5 --markdown /tmp/runs/resolution_tt_n40C_1v80.md` |

| Cell | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | setup | 1 | 100.50 | 100.31 | 100.38 | 100.50 | 0.19 |
| dfxtp_4 | setup | 0 | 246.50 | 246.56 | 246.62 | 246.50 | 0.12 |
| dfxtp_4 | hold | 1 | -160.00 | -159.94 | -160.12 | -160.00 | 0.19 |
| dfxtp_4 | hold | 0 | -67.75 | -67.94 | -67.88 | -67.75 | 0.19 |
| dfrtp_2 | setup | 1 | 106.25 | 106.06 | 106.12 | 106.25 | 0.19 |
| dfrtp_2 | setup | 0 | 246.25 | 246.06 | 246.12 | 246.25 | 0.19 |
| dfrtp_2 | hold | 1 | -141.25 | -141.19 | -141.38 | -141.25 | 0.19 |
| dfrtp_2 | hold | 0 | -74.25 | -74.19 | -74.38 | -74.25 | 0.19 |
| sdfxtp_1 | setup | 1 | 175.00 | 175.06 | 174.88 | 175.00 | 0.19 |
| sdfxtp_1 | setup | 0 | 338.25 | 338.06 | 338.12 | 338.25 | 0.19 |
| sdfxtp_1 | hold | 1 | -225.50 | -225.69 | -225.62 | -225.50 | 0.19 |
| sdfxtp_1 | hold | 0 | -140.25 | -140.19 | -140.12 | -140.25 | 0.12 |
| sdfxtp_1 | setup | 1 | 193.75 | 193.81 | 193.88 | 193.75 | 0.12 |
| sdfxtp_1 | setup | 0 | 391.50 | 391.56 | 391.62 | 391.50 | 0.12 |
| sdfxtp_1 | hold | 1 | -260.25 | -260.44 | -260.38 | -260.25 | 0.19 |
| sdfxtp_1 | hold | 0 | -162.25 | -162.19 | -162.12 | -162.25 | 0.12 |
| sdfxtp_1 | setup | 1 | 277.00 | 277.06 | 277.12 | 277.00 | 0.12 |
| sdfxtp_1 | setup | 0 | 339.50 | 339.56 | 339.62 | 339.50 | 0.12 |
| sdfxtp_1 | hold | 1 | -310.25 | -310.19 | -310.12 | -310.25 | 0.12 |
| sdfxtp_1 | hold | 0 | -163.25 | -163.19 | -163.12 | -163.25 | 0.12 |
| edfxtp_1 | setup | 1 | 192.25 | 192.31 | 192.38 | 192.25 | 0.12 |
| edfxtp_1 | setup | 0 | 442.25 | 442.31 | 442.38 | 442.25 | 0.12 |
| edfxtp_1 | hold | 1 | -342.50 | -342.44 | -342.38 | -342.50 | 0.12 |
| edfxtp_1 | hold | 0 | -175.50 | -175.44 | -175.38 | -175.50 | 0.12 |
| edfxtp_1 | setup | 1 | 177.25 | 177.31 | 177.38 | 177.25 | 0.12 |
| edfxtp_1 | setup | 0 | 353.25 | 353.31 | 353.38 | 353.25 | 0.12 |
| edfxtp_1 | hold | 1 | -344.75 | -344.69 | -344.62 | -344.50 | 0.25 |
| edfxtp_1 | hold | 0 | -174.25 | -174.19 | -174.12 | -174.25 | 0.12 |
| dlxtp_1 | setup | 1 | 158.75 | 158.56 | 158.62 | 158.75 | 0.19 |
| dlxtp_1 | setup | 0 | 15.75 | 15.56 | 15.62 | 15.75 | 0.19 |
| dlxtp_1 | hold | 1 | -4.75 | -4.69 | -4.62 | -4.75 | 0.12 |
| dlxtp_1 | hold | 0 | -133.00 | -132.94 | -133.12 | -133.00 | 0.19 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.19 |
| dfrtp_2 | 0.19 |
| sdfxtp_1 | 0.19 |
| edfxtp_1 | 0.25 |
| dlxtp_1 | 0.19 |

## Reference lead

d_ref is taken with the data settled 3 ns before the edge, or longer where the data ramp would otherwise still run when the clock ramp begins (it ends 0.5 ns before). At the slowest slews of the grid it is taken again with the lead doubled, for every captured value and side state. The change must stay below the cell's resolution above, or the reference is not free of push-out.

| Cell | Clock slew (ns) | Data slew (ns) | v | Side state | Lead (ns) | d_ref (ps) | d_ref, lead doubled (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |
| dfxtp_4 | 1.5 | 1.5 | 1 | none | 3 | 544.616 | 544.626 | 0.009 |
| dfxtp_4 | 1.5 | 1.5 | 0 | none | 3 | 569.430 | 569.421 | 0.009 |
| dfrtp_2 | 1.5 | 1.5 | 1 | RESET_B=1 | 3 | 570.409 | 570.448 | 0.039 |
| dfrtp_2 | 1.5 | 1.5 | 0 | RESET_B=1 | 3 | 634.227 | 634.228 | 0.001 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | SCD=0, SCE=0 | 3 | 523.573 | 523.634 | 0.061 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | SCD=1, SCE=0 | 3 | 523.742 | 523.739 | 0.003 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | SCD=0, SCE=0 | 3 | 534.369 | 534.383 | 0.014 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | SCD=1, SCE=0 | 3 | 534.331 | 534.326 | 0.005 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | D=0, SCE=1 | 3 | 523.612 | 523.616 | 0.005 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | D=1, SCE=1 | 3 | 523.736 | 523.737 | 0.001 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | D=0, SCE=1 | 3 | 534.396 | 534.371 | 0.025 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | D=1, SCE=1 | 3 | 534.334 | 534.377 | 0.044 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | D=1, SCD=0 | 3 | 534.378 | 534.375 | 0.002 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | D=0, SCD=1 | 3 | 523.745 | 523.753 | 0.008 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | D=1, SCD=0 | 3 | 523.800 | 523.792 | 0.008 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | D=0, SCD=1 | 3 | 534.360 | 534.341 | 0.019 |
| edfxtp_1 | 1.5 | 1.5 | 1 | DE=1 | 3 | 564.808 | 564.785 | 0.023 |
| edfxtp_1 | 1.5 | 1.5 | 0 | DE=1 | 3 | 591.120 | 591.135 | 0.016 |
| edfxtp_1 | 1.5 | 1.5 | 1 | D=1, Q=0 | 3 | 564.801 | 564.795 | 0.006 |
| edfxtp_1 | 1.5 | 1.5 | 1 | D=0, Q=1 | 3 | 591.268 | 591.249 | 0.019 |
| edfxtp_1 | 1.5 | 1.5 | 0 | D=1, Q=0 | 3 | 564.801 | 564.795 | 0.006 |
| edfxtp_1 | 1.5 | 1.5 | 0 | D=0, Q=1 | 3 | 591.268 | 591.249 | 0.019 |
| dlxtp_1 | 1.5 | 1.5 | 1 | none | 3 | 440.658 | 440.658 | 0.000 |
| dlxtp_1 | 1.5 | 1.5 | 0 | none | 3 | 706.149 | 706.149 | 0.000 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 0.009 | 0.19 | pass |
| dfrtp_2 | 0.039 | 0.19 | pass |
| sdfxtp_1 | 0.061 | 0.19 | pass |
| edfxtp_1 | 0.023 | 0.25 | pass |
| dlxtp_1 | 0.000 | 0.19 | pass |

## Stimulus frame

A bisection's stimulus is timed for a bracket of at least 3 ns either side of the edge, which sets how long the data has been at its value before a hold run leaves it and how far the state-setting edge lies ahead. At the slowest slews of the grid every setup and hold is bisected again with the stimulus timed for 6 ns, for every captured value and side state, from the same bracket and lattice. The change must stay below the cell's resolution above, or the frame has not converged.

| Cell | Clock slew (ns) | Data slew (ns) | Test | v | Side state | 3 ns frame (ps) | 6 ns frame (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: |
| dfxtp_4 | 1.5 | 1.5 | setup | 1 | none | 153.50 | 153.50 | 0.00 |
| dfxtp_4 | 1.5 | 1.5 | setup | 0 | none | 543.50 | 543.50 | 0.00 |
| dfxtp_4 | 1.5 | 1.5 | hold | 1 | none | -429.75 | -427.75 | 2.00 |
| dfxtp_4 | 1.5 | 1.5 | hold | 0 | none | -114.50 | -114.50 | 0.00 |
| dfrtp_2 | 1.5 | 1.5 | setup | 1 | RESET_B=1 | 164.25 | 164.25 | 0.00 |
| dfrtp_2 | 1.5 | 1.5 | setup | 0 | RESET_B=1 | 543.25 | 543.50 | 0.25 |
| dfrtp_2 | 1.5 | 1.5 | hold | 1 | RESET_B=1 | -399.50 | -396.50 | 3.00 |
| dfrtp_2 | 1.5 | 1.5 | hold | 0 | RESET_B=1 | -123.25 | -123.00 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | SCD=0, SCE=0 | 269.75 | 269.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | SCD=1, SCE=0 | 269.75 | 269.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | SCD=0, SCE=0 | 649.25 | 649.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | SCD=1, SCE=0 | 649.25 | 649.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | SCD=0, SCE=0 | -521.00 | -518.75 | 2.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | SCD=1, SCE=0 | -521.00 | -519.25 | 1.75 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | SCD=0, SCE=0 | -229.25 | -229.00 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | SCD=1, SCE=0 | -229.00 | -229.00 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=0, SCE=1 | 313.50 | 313.50 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=1, SCE=1 | 309.25 | 309.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=0, SCE=1 | 692.25 | 692.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=1, SCE=1 | 697.25 | 697.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=0, SCE=1 | -560.50 | -559.75 | 0.75 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=1, SCE=1 | -580.00 | -578.75 | 1.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=0, SCE=1 | -279.75 | -279.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=1, SCE=1 | -274.50 | -274.75 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=1, SCD=0 | 237.75 | 237.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=0, SCD=1 | 300.50 | 300.50 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=1, SCD=0 | 620.25 | 620.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=0, SCD=1 | 613.00 | 613.00 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=1, SCD=0 | -593.25 | -593.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=0, SCD=1 | -487.50 | -486.25 | 1.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=1, SCD=0 | -141.50 | -141.00 | 0.50 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=0, SCD=1 | -254.75 | -254.75 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 1 | DE=1 | 308.25 | 308.50 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | setup | 0 | DE=1 | 772.25 | 772.50 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | hold | 1 | DE=1 | -674.25 | -673.25 | 1.00 |
| edfxtp_1 | 1.5 | 1.5 | hold | 0 | DE=1 | -287.75 | -288.00 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | setup | 1 | D=1, Q=0 | 295.50 | 295.50 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 1 | D=0, Q=1 | 285.25 | 285.25 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 0 | D=1, Q=0 | 647.50 | 647.75 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | setup | 0 | D=0, Q=1 | 588.50 | 588.50 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | hold | 1 | D=1, Q=0 | -639.50 | -640.00 | 0.50 |
| edfxtp_1 | 1.5 | 1.5 | hold | 1 | D=0, Q=1 | -583.50 | -583.75 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | hold | 0 | D=1, Q=0 | -291.00 | -291.00 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | hold | 0 | D=0, Q=1 | -210.00 | -210.00 | 0.00 |
| dlxtp_1 | 1.5 | 1.5 | setup | 1 | none | 60.75 | 61.25 | 0.50 |
| dlxtp_1 | 1.5 | 1.5 | setup | 0 | none | -18.25 | -18.00 | 0.25 |
| dlxtp_1 | 1.5 | 1.5 | hold | 1 | none | 25.75 | 25.75 | 0.00 |
| dlxtp_1 | 1.5 | 1.5 | hold | 0 | none | 26.25 | 25.75 | 0.50 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 2.00 | 0.19 | FAIL |
| dfrtp_2 | 3.00 | 0.19 | FAIL |
| sdfxtp_1 | 2.25 | 0.19 | FAIL |
| edfxtp_1 | 1.00 | 0.25 | FAIL |
| dlxtp_1 | 0.50 | 0.19 | FAIL |
