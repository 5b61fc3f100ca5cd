# Bisection resolution at tt_025C_1v80

One grid point (clock slew 0.5 ns, data slew 0.5 ns, load 0.0005 pF) is bisected four times for every test and captured value: as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 01:57 |
| Commit | ed075ee+changes |
| Command | `vicorner resolution dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner tt_025C_1v80 --clock-slew 0.5 --data-slew 0.5 --markdown runs/resolution_tt_025C_1v80.md` |

| Cell | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | setup | 1 | 99.25 | 99.06 | 99.12 | 99.25 | 0.19 |
| dfxtp_4 | setup | 0 | 224.75 | 224.56 | 224.62 | 224.75 | 0.19 |
| dfxtp_4 | hold | 1 | -144.50 | -144.44 | -144.62 | -144.50 | 0.19 |
| dfxtp_4 | hold | 0 | -67.75 | -67.94 | -67.88 | -67.75 | 0.19 |
| dfrtp_2 | setup | 1 | 105.50 | 105.56 | 105.62 | 105.50 | 0.12 |
| dfrtp_2 | setup | 0 | 225.00 | 225.06 | 224.88 | 225.00 | 0.19 |
| dfrtp_2 | hold | 1 | -125.50 | -125.44 | -125.38 | -125.25 | 0.25 |
| dfrtp_2 | hold | 0 | -75.00 | -74.94 | -74.88 | -75.00 | 0.12 |
| sdfxtp_1 | setup | 1 | 182.75 | 182.81 | 182.88 | 182.75 | 0.12 |
| sdfxtp_1 | setup | 0 | 299.75 | 299.81 | 299.88 | 299.75 | 0.12 |
| sdfxtp_1 | hold | 1 | -201.25 | -201.19 | -201.38 | -201.25 | 0.19 |
| sdfxtp_1 | hold | 0 | -148.25 | -148.44 | -148.38 | -148.25 | 0.19 |
| sdfxtp_1 | setup | 1 | 204.25 | 204.31 | 204.38 | 204.25 | 0.12 |
| sdfxtp_1 | setup | 0 | 346.00 | 346.06 | 346.12 | 346.00 | 0.12 |
| sdfxtp_1 | hold | 1 | -234.00 | -233.94 | -233.88 | -234.00 | 0.12 |
| sdfxtp_1 | hold | 0 | -172.75 | -172.69 | -172.62 | -172.75 | 0.12 |
| sdfxtp_1 | setup | 1 | 251.50 | 251.56 | 251.38 | 251.50 | 0.19 |
| sdfxtp_1 | setup | 0 | 316.75 | 316.81 | 316.62 | 316.75 | 0.19 |
| sdfxtp_1 | hold | 1 | -286.75 | -286.69 | -286.62 | -286.75 | 0.12 |
| sdfxtp_1 | hold | 0 | -154.25 | -154.19 | -154.12 | -154.25 | 0.12 |
| edfxtp_1 | setup | 1 | 203.75 | 203.81 | 203.88 | 203.75 | 0.12 |
| edfxtp_1 | setup | 0 | 395.75 | 395.81 | 395.88 | 396.00 | 0.25 |
| edfxtp_1 | hold | 1 | -303.75 | -303.94 | -303.88 | -303.75 | 0.19 |
| edfxtp_1 | hold | 0 | -185.75 | -185.69 | -185.62 | -185.75 | 0.12 |
| edfxtp_1 | setup | 1 | 184.00 | 184.06 | 184.12 | 184.00 | 0.12 |
| edfxtp_1 | setup | 0 | 305.00 | 304.81 | 304.88 | 305.00 | 0.19 |
| edfxtp_1 | hold | 1 | -296.50 | -296.44 | -296.62 | -296.50 | 0.19 |
| edfxtp_1 | hold | 0 | -182.00 | -181.94 | -181.88 | -182.00 | 0.12 |
| dlxtp_1 | setup | 1 | 169.25 | 169.31 | 169.38 | 169.25 | 0.12 |
| dlxtp_1 | setup | 0 | 19.25 | 19.06 | 19.12 | 19.25 | 0.19 |
| dlxtp_1 | hold | 1 | -8.00 | -7.94 | -8.12 | -8.00 | 0.19 |
| dlxtp_1 | hold | 0 | -148.50 | -148.69 | -148.62 | -148.50 | 0.19 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.19 |
| dfrtp_2 | 0.25 |
| sdfxtp_1 | 0.19 |
| edfxtp_1 | 0.25 |
| dlxtp_1 | 0.19 |

## Reference lead

d_ref is taken with the data settled 3 ns before the edge. At the slowest slews of the grid it is taken again with 6 ns, for every captured value and side state. The change must stay below the cell's resolution above, or the reference is not free of push-out.

| Cell | Clock slew (ns) | Data slew (ns) | v | Side state | d_ref, 3 ns lead (ps) | d_ref, 6 ns lead (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | ---: | ---: | ---: |
| dfxtp_4 | 1.5 | 1.5 | 1 | none | 515.475 | 515.531 | 0.057 |
| dfxtp_4 | 1.5 | 1.5 | 0 | none | 529.163 | 529.156 | 0.007 |
| dfrtp_2 | 1.5 | 1.5 | 1 | RESET_B=1 | 542.537 | 542.601 | 0.064 |
| dfrtp_2 | 1.5 | 1.5 | 0 | RESET_B=1 | 595.126 | 595.131 | 0.005 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | SCD=0, SCE=0 | 492.458 | 492.467 | 0.009 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | SCD=1, SCE=0 | 492.607 | 492.601 | 0.006 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | SCD=0, SCE=0 | 498.559 | 498.554 | 0.005 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | SCD=1, SCE=0 | 498.550 | 498.561 | 0.011 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | D=0, SCE=1 | 492.421 | 492.449 | 0.028 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | D=1, SCE=1 | 492.429 | 492.442 | 0.013 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | D=0, SCE=1 | 498.598 | 498.600 | 0.003 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | D=1, SCE=1 | 498.574 | 498.579 | 0.005 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | D=1, SCD=0 | 498.579 | 498.568 | 0.011 |
| sdfxtp_1 | 1.5 | 1.5 | 1 | D=0, SCD=1 | 492.585 | 492.584 | 0.000 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | D=1, SCD=0 | 492.430 | 492.433 | 0.004 |
| sdfxtp_1 | 1.5 | 1.5 | 0 | D=0, SCD=1 | 498.561 | 498.558 | 0.003 |
| edfxtp_1 | 1.5 | 1.5 | 1 | DE=1 | 532.810 | 532.789 | 0.021 |
| edfxtp_1 | 1.5 | 1.5 | 0 | DE=1 | 555.899 | 555.886 | 0.014 |
| edfxtp_1 | 1.5 | 1.5 | 1 | D=1, Q=0 | 532.795 | 532.798 | 0.004 |
| edfxtp_1 | 1.5 | 1.5 | 1 | D=0, Q=1 | 556.103 | 556.120 | 0.017 |
| edfxtp_1 | 1.5 | 1.5 | 0 | D=1, Q=0 | 532.795 | 532.798 | 0.004 |
| edfxtp_1 | 1.5 | 1.5 | 0 | D=0, Q=1 | 556.103 | 556.120 | 0.017 |
| dlxtp_1 | 1.5 | 1.5 | 1 | none | 398.545 | 398.545 | 0.000 |
| dlxtp_1 | 1.5 | 1.5 | 0 | none | 593.135 | 593.135 | 0.000 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 0.057 | 0.19 | pass |
| dfrtp_2 | 0.064 | 0.25 | pass |
| sdfxtp_1 | 0.028 | 0.19 | pass |
| edfxtp_1 | 0.021 | 0.25 | pass |
| dlxtp_1 | 0.000 | 0.19 | pass |

## Stimulus frame

A bisection's stimulus is timed for a bracket of at least 6 ns either side of the edge, which sets how long the data has been at its value before a hold run leaves it and how far the state-setting edge lies ahead. At the slowest slews of the grid every setup and hold is bisected again with the stimulus timed for 12 ns, for every captured value and side state, from the same bracket and lattice. The change must stay below the cell's resolution above, or the frame has not converged.

| Cell | Clock slew (ns) | Data slew (ns) | Test | v | Side state | 6 ns frame (ps) | 12 ns frame (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: |
| dfxtp_4 | 1.5 | 1.5 | setup | 1 | none | 138.75 | 138.75 | 0.00 |
| dfxtp_4 | 1.5 | 1.5 | setup | 0 | none | 475.50 | 475.75 | 0.25 |
| dfxtp_4 | 1.5 | 1.5 | hold | 1 | none | -368.75 | -368.75 | 0.00 |
| dfxtp_4 | 1.5 | 1.5 | hold | 0 | none | -105.50 | -105.50 | 0.00 |
| dfrtp_2 | 1.5 | 1.5 | setup | 1 | RESET_B=1 | 152.00 | 152.00 | 0.00 |
| dfrtp_2 | 1.5 | 1.5 | setup | 0 | RESET_B=1 | 476.50 | 476.50 | 0.00 |
| dfrtp_2 | 1.5 | 1.5 | hold | 1 | RESET_B=1 | -336.75 | -336.75 | 0.00 |
| dfrtp_2 | 1.5 | 1.5 | hold | 0 | RESET_B=1 | -114.75 | -114.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | SCD=0, SCE=0 | 271.75 | 271.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | SCD=1, SCE=0 | 271.75 | 271.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | SCD=0, SCE=0 | 552.75 | 552.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | SCD=1, SCE=0 | 552.75 | 552.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | SCD=0, SCE=0 | -437.50 | -437.50 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | SCD=1, SCE=0 | -437.75 | -437.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | SCD=0, SCE=0 | -234.75 | -234.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | SCD=1, SCE=0 | -234.75 | -234.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=0, SCE=1 | 316.25 | 316.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=1, SCE=1 | 309.50 | 309.75 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=0, SCE=1 | 587.25 | 587.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=1, SCE=1 | 590.00 | 590.00 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=0, SCE=1 | -470.25 | -471.00 | 0.75 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=1, SCE=1 | -485.25 | -485.50 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=0, SCE=1 | -284.75 | -285.00 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=1, SCE=1 | -276.75 | -277.25 | 0.50 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=1, SCD=0 | 213.00 | 213.00 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=0, SCD=1 | 308.25 | 308.50 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=1, SCD=0 | 533.50 | 533.50 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=0, SCD=1 | 504.50 | 504.75 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=1, SCD=0 | -507.50 | -507.75 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=0, SCD=1 | -391.75 | -392.00 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=1, SCD=0 | -130.50 | -130.50 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=0, SCD=1 | -263.75 | -263.75 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 1 | DE=1 | 317.50 | 317.50 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 0 | DE=1 | 676.00 | 676.25 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | hold | 1 | DE=1 | -580.50 | -581.25 | 0.75 |
| edfxtp_1 | 1.5 | 1.5 | hold | 0 | DE=1 | -296.50 | -296.75 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | setup | 1 | D=1, Q=0 | 294.00 | 294.25 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | setup | 1 | D=0, Q=1 | 259.25 | 259.50 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | setup | 0 | D=1, Q=0 | 540.00 | 540.00 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 0 | D=0, Q=1 | 507.50 | 507.75 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | hold | 1 | D=1, Q=0 | -532.75 | -531.75 | 1.00 |
| edfxtp_1 | 1.5 | 1.5 | hold | 1 | D=0, Q=1 | -503.50 | -503.50 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | hold | 0 | D=1, Q=0 | -291.25 | -292.50 | 1.25 |
| edfxtp_1 | 1.5 | 1.5 | hold | 0 | D=0, Q=1 | -183.00 | -195.75 | 12.75 |
| dlxtp_1 | 1.5 | 1.5 | setup | 1 | none | 103.25 | 103.75 | 0.50 |
| dlxtp_1 | 1.5 | 1.5 | setup | 0 | none | -10.25 | -10.00 | 0.25 |
| dlxtp_1 | 1.5 | 1.5 | hold | 1 | none | 17.75 | 17.50 | 0.25 |
| dlxtp_1 | 1.5 | 1.5 | hold | 0 | none | -32.75 | -33.25 | 0.50 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 0.25 | 0.19 | FAIL |
| dfrtp_2 | 0.00 | 0.25 | pass |
| sdfxtp_1 | 0.75 | 0.19 | FAIL |
| edfxtp_1 | 12.75 | 0.25 | FAIL |
| dlxtp_1 | 0.50 | 0.19 | FAIL |
