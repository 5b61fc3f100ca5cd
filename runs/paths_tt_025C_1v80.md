# Timed paths at tt_025C_1v80

Stage 3 of an eight-stage shift register launches and stage 4 captures. Yosys maps the register onto the written Liberty with dfflibmap, and OpenSTA reports the setup and hold check of the path for each data edge. ngspice simulates the same path on the extracted netlists, as a chain of three stages with the same clock slew and the same wire capacitance on both stage outputs. Data arrival runs from the launching clock's 50% point to the capturing D's 50% point. The shortest period is bisected on the clock period, and a period passes when the capturing stage meets the constraint criterion. OpenSTA's shortest period is its period less its setup slack. Each figure of OpenSTA must lie within 10% of ngspice's.

## Run

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 02:11 |
| Commit | 00076b9 |
| Command | `vicorner check paths --corner tt_025C_1v80 --markdown runs/paths_tt_025C_1v80.md` |

## Paths

| Cell | Clock slew (ns) | Net load (pF) | Data edge | Figure | OpenSTA (ns) | ngspice (ns) | Error (%) | Verdict |
| --- | ---: | ---: | --- | --- | ---: | ---: | ---: | --- |
| dfxtp_4 | 0.05 | 0 | rise | arrival | 0.3209 | 0.3204 | +0.15 | pass |
| dfxtp_4 | 0.05 | 0 | rise | period | 0.3844 | 0.4180 | -8.03 | pass |
| dfxtp_4 | 0.05 | 0 | fall | arrival | 0.3429 | 0.3421 | +0.23 | pass |
| dfxtp_4 | 0.05 | 0 | fall | period | 0.4489 | 0.4830 | -7.07 | pass |
| dfxtp_4 | 0.05 | 0 | worst (fall; ngspice fall) | period | 0.4489 | 0.4830 | -7.07 | pass |
| dfxtp_4 | 0.1 | 0.05 | rise | arrival | 0.4413 | 0.4414 | -0.03 | pass |
| dfxtp_4 | 0.1 | 0.05 | rise | period | 0.5273 | 0.5360 | -1.62 | pass |
| dfxtp_4 | 0.1 | 0.05 | fall | arrival | 0.4321 | 0.4323 | -0.04 | pass |
| dfxtp_4 | 0.1 | 0.05 | fall | period | 0.5455 | 0.5640 | -3.29 | pass |
| dfxtp_4 | 0.1 | 0.05 | worst (fall; ngspice fall) | period | 0.5455 | 0.5640 | -3.29 | pass |
| dfxtp_4 | 0.2 | 0.15 | rise | arrival | 0.6563 | 0.6588 | -0.37 | pass |
| dfxtp_4 | 0.2 | 0.15 | rise | period | 0.7712 | 0.7630 | +1.08 | pass |
| dfxtp_4 | 0.2 | 0.15 | fall | arrival | 0.5492 | 0.5524 | -0.59 | pass |
| dfxtp_4 | 0.2 | 0.15 | fall | period | 0.6830 | 0.7140 | -4.35 | pass |
| dfxtp_4 | 0.2 | 0.15 | worst (rise; ngspice rise) | period | 0.7712 | 0.7630 | +1.08 | pass |
| dfrtp_2 | 0.05 | 0 | rise | arrival | 0.3454 | 0.3436 | +0.52 | pass |
| dfrtp_2 | 0.05 | 0 | rise | period | 0.4161 | 0.4490 | -7.33 | pass |
| dfrtp_2 | 0.05 | 0 | fall | arrival | 0.4062 | 0.4046 | +0.40 | pass |
| dfrtp_2 | 0.05 | 0 | fall | period | 0.5184 | 0.5340 | -2.91 | pass |
| dfrtp_2 | 0.05 | 0 | worst (fall; ngspice fall) | period | 0.5184 | 0.5340 | -2.91 | pass |
| dfrtp_2 | 0.1 | 0.05 | rise | arrival | 0.5665 | 0.5662 | +0.05 | pass |
| dfrtp_2 | 0.1 | 0.05 | rise | period | 0.6889 | 0.6810 | +1.16 | pass |
| dfrtp_2 | 0.1 | 0.05 | fall | arrival | 0.5543 | 0.5566 | -0.42 | pass |
| dfrtp_2 | 0.1 | 0.05 | fall | period | 0.6986 | 0.7110 | -1.74 | pass |
| dfrtp_2 | 0.1 | 0.05 | worst (fall; ngspice fall) | period | 0.6986 | 0.7110 | -1.74 | pass |
| dfrtp_2 | 0.2 | 0.15 | rise | arrival | 0.9667 | 0.9687 | -0.21 | pass |
| dfrtp_2 | 0.2 | 0.15 | rise | period | 1.1305 | 1.1080 | +2.03 | pass |
| dfrtp_2 | 0.2 | 0.15 | fall | arrival | 0.7561 | 0.7593 | -0.41 | pass |
| dfrtp_2 | 0.2 | 0.15 | fall | period | 0.9654 | 0.9790 | -1.39 | pass |
| dfrtp_2 | 0.2 | 0.15 | worst (rise; ngspice rise) | period | 1.1305 | 1.1080 | +2.03 | pass |

## Error histogram

30 figures, OpenSTA's error against ngspice in percent. The bins are chosen so that the two outer bins hold at most 5% of the figures.

| Bin (%) | Figures |
| --- | ---: |
| < -8 | 1 |
| [-8, -7) | 3 |
| [-7, -6) | 0 |
| [-6, -5) | 0 |
| [-5, -4) | 1 |
| [-4, -3) | 2 |
| [-3, -2) | 2 |
| [-2, -1) | 4 |
| [-1, 0) | 7 |
| [0, 1) | 5 |
| [1, 2) | 3 |
| [2, 3) | 2 |
| >= 3 | 0 |

## Simulation

Setup at the path is ngspice's shortest period less its data arrival, beside the library setup that OpenSTA used for the same edge.

| Path | Data slew at D (ns) | Capturing clock to Q (ns) | Setup at the path (ns) | Library setup (ns) | Bracket (ps) | Runs | Transients | Cached |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4/clock 0.05/net 0/rise | 0.0282 | 0.3204 | 0.0976 | 0.0636 | 1.00 | 7 | 0 | 8 |
| dfxtp_4/clock 0.05/net 0/fall | 0.0289 | 0.3421 | 0.1409 | 0.1059 | 1.00 | 7 | 0 | 8 |
| dfxtp_4/clock 0.1/net 0.05/rise | 0.1513 | 0.4414 | 0.0946 | 0.0861 | 1.00 | 8 | 0 | 9 |
| dfxtp_4/clock 0.1/net 0.05/fall | 0.0821 | 0.4323 | 0.1317 | 0.1133 | 1.00 | 8 | 0 | 9 |
| dfxtp_4/clock 0.2/net 0.15/rise | 0.4121 | 0.6587 | 0.1042 | 0.1149 | 1.00 | 8 | 0 | 9 |
| dfxtp_4/clock 0.2/net 0.15/fall | 0.1793 | 0.5524 | 0.1616 | 0.1338 | 1.00 | 8 | 0 | 9 |
| dfrtp_2/clock 0.05/net 0/rise | 0.0406 | 0.3436 | 0.1054 | 0.0707 | 1.00 | 7 | 0 | 8 |
| dfrtp_2/clock 0.05/net 0/fall | 0.0397 | 0.4046 | 0.1294 | 0.1122 | 1.00 | 8 | 0 | 9 |
| dfrtp_2/clock 0.1/net 0.05/rise | 0.2912 | 0.5662 | 0.1148 | 0.1224 | 1.00 | 8 | 0 | 9 |
| dfrtp_2/clock 0.1/net 0.05/fall | 0.1448 | 0.5566 | 0.1544 | 0.1444 | 1.00 | 8 | 0 | 9 |
| dfrtp_2/clock 0.2/net 0.15/rise | 0.8142 | 0.9687 | 0.1393 | 0.1638 | 1.00 | 8 | 0 | 9 |
| dfrtp_2/clock 0.2/net 0.15/fall | 0.3418 | 0.7593 | 0.2197 | 0.2093 | 1.00 | 8 | 0 | 9 |

Verdict: PASS, 30 of 30 figures within the limit.
