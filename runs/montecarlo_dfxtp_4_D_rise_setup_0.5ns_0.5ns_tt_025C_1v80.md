# Plain Monte Carlo: dfxtp_4 D rise setup at tt_025C_1v80

The setup of D rising was bisected at points 0 to 199 of the population of the ordered search, in population order (clock slew 0.5 ns, data slew 0.5 ns, load 0.5 fF), each point one bisection seeded at the nominal value, through the workers and the cache. The values were read from `runs/montecarlo_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.csv`, written by the run of commit f0953a5 on 2026-12-21 16:46 (UTC), so nothing was simulated for this report. The 3-sigma value is the Phi(3) quantile, mean plus w sd, by the Cornish-Fisher expansion w = z + (z^2 - 1) g / 6 at z = 3 with the sample's skewness g. Its interval is the 95% truncation hull interval, from the lowest to the highest end of the basic bootstrap intervals at 99.5% of the first and second truncations, on the same resamples. The second truncation adds the g^2 and kurtosis terms (Method, Plain Monte Carlo).

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 01:59 |
| Commit | 8e9207e+changes |
| Command | `vicorner montecarlo dfxtp_4 --arc setup --pin D --edge rise --corner tt_025C_1v80 --clock-slew 0.5 --data-slew 0.5 --population 100000 --seed 1 --count 200 --jobs 1 --markdown runs/montecarlo_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.md --from-csv runs/montecarlo_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.csv` |

| Setting | Value |
| --- | --- |
| population | points 0 to 199 of 100,000 points of D standard normals, PCG64 seed 1 |
| bootstrap | 2,000 resamples drawn with PCG64 seed 2002, 95% truncation hull interval |

| Result | Value |
| --- | --- |
| outcome | finished |
| nominal setup (kit values, no point) | 99.25 ps |
| points with a value | 200 of 200 |
| mean, standard deviation | 99.54 ps, 37.01 ps |
| skewness (G1), excess kurtosis (G2) | -0.0698, -0.0973 |
| smallest, largest | -13.75 ps, 203.75 ps |
| Cornish-Fisher Phi(3) quantile | 207.14 ps (mean + 2.907 sd) |
| second truncation, with the kurtosis term | 204.24 ps (mean + 2.829 sd) |
| 95% truncation hull interval | 174.79 to 234.95 ps |
| interval width | 60.16 ps, 1.625 sd |
| mean + 3 sd | 210.59 ps |
| values | read from the result of commit f0953a5 (2026-12-21 16:46), no simulation |

## Fit of the expansion

The expansion at the 90th and 95th percentiles against the sample's own, interpolated linearly between order statistics.

| Percentile | Sample (ps) | Expansion (ps) | Expansion less sample (ps) | In sd |
| ---: | ---: | ---: | ---: | ---: |
| 90 | 146.50 | 146.70 | +0.20 | +0.005 |
| 95 | 156.40 | 159.69 | +3.29 | +0.089 |

## Gate

The ordered search's 135th worst setup of 100,000, from its record `corners/stat/dfxtp_4__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.point`, against the interval above.

| Figure | Value |
| --- | --- |
| search, 135th worst | 215.25 ps (its rank interval 213.50 to 217.75 ps) |
| Monte Carlo 95% truncation hull interval | 174.79 to 234.95 ps |
| verdict | PASS: search 215.25 ps inside the Monte Carlo interval 174.79 to 234.95 ps |

## Setups

Both histograms share bins 20 ps wide that hold every value (`build/reports/montecarlo_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80_N100000_seed1.png`), the Monte Carlo's with the two 3-sigma values and the interval marked.
The search's are all its simulated points, start and audit included, so its tail is overrepresented (`hsmc_dfxtp_4_D_rise_setup_tt_025C_1v80.csv`).

| setup (ps) | Monte Carlo | Search |
| --- | ---: | ---: |
| [-60, -40) | 0 | 1 |
| [-40, -20) | 0 | 1 |
| [-20, 0) | 1 | 4 |
| [0, 20) | 2 | 10 |
| [20, 40) | 7 | 20 |
| [40, 60) | 20 | 23 |
| [60, 80) | 35 | 37 |
| [80, 100) | 35 | 37 |
| [100, 120) | 39 | 38 |
| [120, 140) | 34 | 33 |
| [140, 160) | 18 | 15 |
| [160, 180) | 8 | 13 |
| [180, 200) | 0 | 10 |
| [200, 220) | 1 | 157 |
| [220, 240) | 0 | 82 |
| [240, 260) | 0 | 15 |
| [260, 280) | 0 | 3 |
| [280, 300) | 0 | 1 |
| total | 200 | 500 |

The values are in the CSV beside this report, one row a point in population order, with the run's header in its comment lines.
