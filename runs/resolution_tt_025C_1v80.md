# Bisection resolution at tt_025C_1v80

One grid point (clock slew 0.5 ns, data slew 0.5 ns, load 0.0005 pF) is bisected four times for every test and captured value: as built (lattice 0.25 ps, maximum step 0.05 ns), with the lattice shifted by a quarter and by half of its step, and with the maximum transient step halved. The spread is the largest value less the smallest.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-20 05:26 |
| Commit | 2e88504 |
| Command | `vicorner resolution dfxtp_4 dlxtp_1 --corner tt_025C_1v80 --clock-slew 0.5 --data-slew 0.5 --markdown runs/resolution_tt_025C_1v80.md` |

| Cell | Test | v | base | lattice shifted r/4 | lattice shifted r/2 | step halved | Spread (ps) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| dfxtp_4 | setup | 1 | 99.25 | 99.06 | 99.12 | 99.25 | 0.19 |
| dfxtp_4 | setup | 0 | 224.50 | 224.56 | 224.62 | 224.50 | 0.12 |
| dfxtp_4 | hold | 1 | -144.50 | -144.44 | -144.62 | -144.50 | 0.19 |
| dfxtp_4 | hold | 0 | -67.75 | -67.94 | -67.88 | -67.75 | 0.19 |
| dlxtp_1 | setup | 1 | 169.00 | 169.06 | 169.12 | 169.00 | 0.12 |
| dlxtp_1 | setup | 0 | 19.00 | 19.06 | 19.12 | 19.00 | 0.12 |
| dlxtp_1 | hold | 1 | -8.00 | -7.94 | -7.88 | -8.00 | 0.12 |
| dlxtp_1 | hold | 0 | -148.25 | -148.19 | -148.12 | -148.25 | 0.12 |

| Cell | Resolution (ps) |
| --- | ---: |
| dfxtp_4 | 0.19 |
| dlxtp_1 | 0.12 |

## Reference lead

d_ref is taken with the data settled 3 ns before the edge. At the slowest slews of the grid it is taken again with 6 ns, for every captured value and side state. The change must stay below the cell's resolution above, or the reference is not free of push-out.

| Cell | Clock slew (ns) | Data slew (ns) | v | Side state | d_ref, 3 ns lead (ps) | d_ref, 6 ns lead (ps) | Change (ps) |
| --- | ---: | ---: | --- | --- | ---: | ---: | ---: |
| dfxtp_4 | 1.5 | 1.5 | 1 | none | 515.475 | 515.531 | 0.057 |
| dfxtp_4 | 1.5 | 1.5 | 0 | none | 529.163 | 529.156 | 0.007 |
| dlxtp_1 | 1.5 | 1.5 | 1 | none | 398.545 | 398.545 | 0.000 |
| dlxtp_1 | 1.5 | 1.5 | 0 | none | 593.135 | 593.135 | 0.000 |

| Cell | Largest change (ps) | Resolution (ps) | Verdict |
| --- | ---: | ---: | --- |
| dfxtp_4 | 0.057 | 0.19 | pass |
| dlxtp_1 | 0.000 | 0.12 | pass |
