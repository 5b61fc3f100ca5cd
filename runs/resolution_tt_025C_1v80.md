# Bisection resolution at tt_025C_1v80

One grid point (clock slew 0.5 ns, data slew 0.5 ns, load 0.0005 pF) is bisected four times for every test and captured value: as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 01:33 |
| Commit | 15270f3 |
| Command | `vicorner resolution dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1 --corner tt_025C_1v80 --clock-slew 0.5 --data-slew 0.5 --markdown runs/resolution_tt_025C_1v80.md` |

| Cell | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | setup | 1 | 99.25 | 99.06 | 99.12 | 99.25 | 0.19 |
| dfxtp_4 | setup | 0 | 224.50 | 224.56 | 224.62 | 224.50 | 0.12 |
| dfxtp_4 | hold | 1 | -144.50 | -144.44 | -144.62 | -144.50 | 0.19 |
| dfxtp_4 | hold | 0 | -67.75 | -67.94 | -67.88 | -67.75 | 0.19 |
| dfrtp_2 | setup | 1 | 105.50 | 105.56 | 105.62 | 105.50 | 0.12 |
| dfrtp_2 | setup | 0 | 224.75 | 224.81 | 224.88 | 224.75 | 0.12 |
| dfrtp_2 | hold | 1 | -125.50 | -125.44 | -125.38 | -125.50 | 0.12 |
| dfrtp_2 | hold | 0 | -75.00 | -74.94 | -74.88 | -75.00 | 0.12 |
| sdfxtp_1 | setup | 1 | 182.75 | 182.81 | 182.88 | 182.75 | 0.12 |
| sdfxtp_1 | setup | 0 | 299.75 | 299.81 | 299.62 | 299.75 | 0.19 |
| sdfxtp_1 | hold | 1 | -201.25 | -201.44 | -201.38 | -201.25 | 0.19 |
| sdfxtp_1 | hold | 0 | -148.25 | -148.44 | -148.38 | -148.50 | 0.25 |
| sdfxtp_1 | setup | 1 | 204.25 | 204.31 | 204.38 | 204.25 | 0.12 |
| sdfxtp_1 | setup | 0 | 346.00 | 346.06 | 345.88 | 346.00 | 0.19 |
| sdfxtp_1 | hold | 1 | -233.50 | -233.44 | -233.38 | -233.25 | 0.25 |
| sdfxtp_1 | hold | 0 | -172.50 | -172.44 | -172.62 | -172.50 | 0.19 |
| sdfxtp_1 | setup | 1 | 251.50 | 251.31 | 251.38 | 251.50 | 0.19 |
| sdfxtp_1 | setup | 0 | 316.75 | 316.81 | 316.62 | 316.75 | 0.19 |
| sdfxtp_1 | hold | 1 | -286.50 | -286.69 | -286.62 | -286.50 | 0.19 |
| sdfxtp_1 | hold | 0 | -154.25 | -154.19 | -154.12 | -154.25 | 0.12 |
| edfxtp_1 | setup | 1 | 203.75 | 203.81 | 203.88 | 203.75 | 0.12 |
| edfxtp_1 | setup | 0 | 395.75 | 395.81 | 395.62 | 395.75 | 0.19 |
| edfxtp_1 | hold | 1 | -303.50 | -303.44 | -303.38 | -303.50 | 0.12 |
| edfxtp_1 | hold | 0 | -185.50 | -185.44 | -185.62 | -185.50 | 0.19 |
| edfxtp_1 | setup | 1 | 184.00 | 184.06 | 183.88 | 184.00 | 0.19 |
| edfxtp_1 | setup | 0 | 304.75 | 304.56 | 304.62 | 304.75 | 0.19 |
| edfxtp_1 | hold | 1 | -296.50 | -296.44 | -296.62 | -296.50 | 0.19 |
| edfxtp_1 | hold | 0 | -181.75 | -181.69 | -181.88 | -181.75 | 0.19 |
| dlxtp_1 | setup | 1 | 169.00 | 169.06 | 169.12 | 169.00 | 0.12 |
| dlxtp_1 | setup | 0 | 19.00 | 19.06 | 19.12 | 19.00 | 0.12 |
| dlxtp_1 | hold | 1 | -8.00 | -7.94 | -7.88 | -8.00 | 0.12 |
| dlxtp_1 | hold | 0 | -148.25 | -148.19 | -148.12 | -148.25 | 0.12 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.19 |
| dfrtp_2 | 0.12 |
| sdfxtp_1 | 0.25 |
| edfxtp_1 | 0.19 |
| dlxtp_1 | 0.12 |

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
| dfrtp_2 | 0.064 | 0.12 | pass |
| sdfxtp_1 | 0.028 | 0.25 | pass |
| edfxtp_1 | 0.021 | 0.19 | pass |
| dlxtp_1 | 0.000 | 0.12 | pass |

## Stimulus frame

A bisection's stimulus is timed for a bracket of at least 3 ns either side of the edge, which sets how long the data has been at its value before a hold run leaves it and how far the state-setting edge lies ahead. At the slowest slews of the grid every setup and hold is bisected again with the stimulus timed for 6 ns, for every captured value and side state, from the same bracket and lattice. The change must stay below the cell's resolution above, or the frame has not converged.

| Cell | Clock slew (ns) | Data slew (ns) | Test | v | Side state | 3 ns frame (ps) | 6 ns frame (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: |
| dfxtp_4 | 1.5 | 1.5 | setup | 1 | none | 138.75 | 138.75 | 0.00 |
| dfxtp_4 | 1.5 | 1.5 | setup | 0 | none | 475.50 | 475.50 | 0.00 |
| dfxtp_4 | 1.5 | 1.5 | hold | 1 | none | -371.00 | -368.75 | 2.25 |
| dfxtp_4 | 1.5 | 1.5 | hold | 0 | none | -105.75 | -105.50 | 0.25 |
| dfrtp_2 | 1.5 | 1.5 | setup | 1 | RESET_B=1 | 152.00 | 152.00 | 0.00 |
| dfrtp_2 | 1.5 | 1.5 | setup | 0 | RESET_B=1 | 476.50 | 476.50 | 0.00 |
| dfrtp_2 | 1.5 | 1.5 | hold | 1 | RESET_B=1 | -340.00 | -336.75 | 3.25 |
| dfrtp_2 | 1.5 | 1.5 | hold | 0 | RESET_B=1 | -114.75 | -114.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | SCD=0, SCE=0 | 271.75 | 271.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | SCD=1, SCE=0 | 271.75 | 271.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | SCD=0, SCE=0 | 552.75 | 552.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | SCD=1, SCE=0 | 552.75 | 552.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | SCD=0, SCE=0 | -439.50 | -437.50 | 2.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | SCD=1, SCE=0 | -439.75 | -437.75 | 2.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | SCD=0, SCE=0 | -234.75 | -234.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | SCD=1, SCE=0 | -234.75 | -234.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=0, SCE=1 | 316.25 | 316.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=1, SCE=1 | 309.50 | 309.50 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=0, SCE=1 | 587.25 | 587.25 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=1, SCE=1 | 590.00 | 590.00 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=0, SCE=1 | -471.50 | -470.25 | 1.25 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=1, SCE=1 | -486.75 | -485.25 | 1.50 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=0, SCE=1 | -284.75 | -284.75 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=1, SCE=1 | -276.50 | -276.75 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=1, SCD=0 | 212.75 | 213.00 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 1 | D=0, SCD=1 | 308.50 | 308.25 | 0.25 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=1, SCD=0 | 533.50 | 533.50 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | setup | 0 | D=0, SCD=1 | 504.50 | 504.50 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=1, SCD=0 | -507.50 | -507.50 | 0.00 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 1 | D=0, SCD=1 | -393.25 | -391.75 | 1.50 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=1, SCD=0 | -131.00 | -130.50 | 0.50 |
| sdfxtp_1 | 1.5 | 1.5 | hold | 0 | D=0, SCD=1 | -263.75 | -263.75 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 1 | DE=1 | 317.50 | 317.50 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 0 | DE=1 | 676.00 | 676.00 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | hold | 1 | DE=1 | -581.75 | -580.50 | 1.25 |
| edfxtp_1 | 1.5 | 1.5 | hold | 0 | DE=1 | -296.25 | -296.50 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | setup | 1 | D=1, Q=0 | 294.00 | 294.00 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 1 | D=0, Q=1 | 259.25 | 259.25 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | setup | 0 | D=1, Q=0 | 539.75 | 540.00 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | setup | 0 | D=0, Q=1 | 507.50 | 507.50 | 0.00 |
| edfxtp_1 | 1.5 | 1.5 | hold | 1 | D=1, Q=0 | -532.50 | -532.75 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | hold | 1 | D=0, Q=1 | -503.25 | -503.50 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | hold | 0 | D=1, Q=0 | -291.00 | -291.25 | 0.25 |
| edfxtp_1 | 1.5 | 1.5 | hold | 0 | D=0, Q=1 | -182.50 | -183.00 | 0.50 |
| dlxtp_1 | 1.5 | 1.5 | setup | 1 | none | 103.00 | 103.25 | 0.25 |
| dlxtp_1 | 1.5 | 1.5 | setup | 0 | none | -10.25 | -10.25 | 0.00 |
| dlxtp_1 | 1.5 | 1.5 | hold | 1 | none | 18.00 | 17.75 | 0.25 |
| dlxtp_1 | 1.5 | 1.5 | hold | 0 | none | -32.25 | -32.75 | 0.50 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 2.25 | 0.19 | FAIL |
| dfrtp_2 | 3.25 | 0.12 | FAIL |
| sdfxtp_1 | 2.00 | 0.25 | FAIL |
| edfxtp_1 | 1.25 | 0.19 | FAIL |
| dlxtp_1 | 0.50 | 0.12 | FAIL |
