# Plain Monte Carlo: dlxtp_1 D rise setup at tt_025C_1v80

The setup of D rising was bisected at points 0 to 199 of the population of the ordered search, in population order (clock slew 0.5 ns, data slew 0.5 ns, load 0.5 fF), each point one bisection seeded at the nominal value, through the workers and the cache. The values were read from `runs/montecarlo_dlxtp_1_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.csv`, written by the run of commit 60721f3 on 2026-12-21 16:46 (UTC), so nothing was simulated for this report. The 3-sigma value is the Phi(3) quantile, mean plus w sd, by the Cornish-Fisher expansion w = z + (z^2 - 1) g / 6 at z = 3 with the sample's skewness g. Its interval is the 95% truncation hull interval, from the lowest to the highest end of the basic bootstrap intervals at 99.5% of the first and second truncations, on the same resamples. The second truncation adds the g^2 and kurtosis terms (Method, Plain Monte Carlo).

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 02:00 |
| Commit | 8e9207e+changes |
| Command | `vicorner montecarlo dlxtp_1 --arc setup --pin D --edge rise --corner tt_025C_1v80 --clock-slew 0.5 --data-slew 0.5 --population 100000 --seed 1 --count 200 --jobs 1 --markdown runs/montecarlo_dlxtp_1_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.md --from-csv runs/montecarlo_dlxtp_1_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.csv` |

| Setting | Value |
| --- | --- |
| population | points 0 to 199 of 100,000 points of D standard normals, PCG64 seed 1 |
| bootstrap | 2,000 resamples drawn with PCG64 seed 2002, 95% truncation hull interval |

| Result | Value |
| --- | --- |
| outcome | finished |
| nominal setup (kit values, no point) | 169.00 ps |
| points with a value | 200 of 200 |
| mean, standard deviation | 167.22 ps, 26.48 ps |
| skewness (G1), excess kurtosis (G2) | 0.2849, -0.4949 |
| smallest, largest | 109.75 ps, 243.50 ps |
| Cornish-Fisher Phi(3) quantile | 256.72 ps (mean + 3.380 sd) |
| second truncation, with the kurtosis term | 244.56 ps (mean + 2.921 sd) |
| 95% truncation hull interval | 225.86 to 273.33 ps |
| interval width | 47.47 ps, 1.793 sd |
| mean + 3 sd | 246.66 ps |
| values | read from the result of commit 60721f3 (2026-12-21 16:46), no simulation |

## Fit of the expansion

The expansion at the 90th and 95th percentiles against the sample's own, interpolated linearly between order statistics.

| Percentile | Sample (ps) | Expansion (ps) | Expansion less sample (ps) | In sd |
| ---: | ---: | ---: | ---: | ---: |
| 90 | 203.50 | 201.97 | -1.53 | -0.058 |
| 95 | 209.57 | 212.92 | +3.35 | +0.126 |

## Gate

The ordered search's 135th worst setup of 100,000, from its record `corners/stat/dlxtp_1__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.point`, against the interval above.

| Figure | Value |
| --- | --- |
| search, 135th worst | 250.50 ps (its rank interval 249.00 to 251.75 ps) |
| Monte Carlo 95% truncation hull interval | 225.86 to 273.33 ps |
| verdict | PASS: search 250.50 ps inside the Monte Carlo interval 225.86 to 273.33 ps |

## Setups

Both histograms share bins 10 ps wide that hold every value (`build/reports/montecarlo_dlxtp_1_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80_N100000_seed1.png`), the Monte Carlo's with the two 3-sigma values and the interval marked.
The search's are all its simulated points, start and audit included, so its tail is overrepresented (`hsmc_dlxtp_1_D_rise_setup_tt_025C_1v80.csv`).

| setup (ps) | Monte Carlo | Search |
| --- | ---: | ---: |
| [50, 60) | 0 | 1 |
| [60, 70) | 0 | 0 |
| [70, 80) | 0 | 1 |
| [80, 90) | 0 | 2 |
| [90, 100) | 0 | 5 |
| [100, 110) | 1 | 6 |
| [110, 120) | 3 | 6 |
| [120, 130) | 8 | 16 |
| [130, 140) | 19 | 18 |
| [140, 150) | 29 | 22 |
| [150, 160) | 25 | 32 |
| [160, 170) | 24 | 19 |
| [170, 180) | 30 | 31 |
| [180, 190) | 18 | 24 |
| [190, 200) | 16 | 21 |
| [200, 210) | 17 | 17 |
| [210, 220) | 4 | 6 |
| [220, 230) | 5 | 12 |
| [230, 240) | 0 | 6 |
| [240, 250) | 1 | 111 |
| [250, 260) | 0 | 97 |
| [260, 270) | 0 | 31 |
| [270, 280) | 0 | 13 |
| [280, 290) | 0 | 2 |
| [290, 300) | 0 | 1 |
| total | 200 | 500 |

The values are in the CSV beside this report, one row a point in population order, with the run's header in its comment lines.
