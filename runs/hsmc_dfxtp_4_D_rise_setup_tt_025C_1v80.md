# Ordered search: dfxtp_4 D rise setup at tt_025C_1v80

The setup of D rising is bisected at process points of dfxtp_4 (clock slew 0.5 ns, data slew 0.5 ns, load 0.5 fF), each point one bisection through the workers and the cache. The population is drawn and never simulated whole. The points of largest norm and a fixed audit draw run first, and then the points that a model of the value on z predicts worst, in batches, until the stopping rule below is met or the budget is spent (Method, Ordered search).

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 12:28 |
| Commit | 218ce37 |
| Command | `vicorner hsmc dfxtp_4 --arc setup --pin D --edge rise --corner tt_025C_1v80 --clock-slew 0.5 --data-slew 0.5 --population 100000 --seed 1 --start 200 --audit 50 --batch 50 --budget 1000 --jobs 6 --stat-folder corners/stat --markdown runs/hsmc_dfxtp_4_D_rise_setup_tt_025C_1v80.md --csv runs/hsmc_dfxtp_4_D_rise_setup_tt_025C_1v80.csv` |

| Setting | Value |
| --- | --- |
| population | 100,000 points of D = 38 standard normals, PCG64 seed 1 |
| tail rank | 135 at 3 sigma, 95% interval ranks 112 to 158 (normal approximation) |
| start | 200 points of largest norm |
| audit | 50 points drawn with PCG64 seed 1001 from the rest |
| batch | 50 |
| budget | 1000 points in predicted order |
| model | automatic relevance determination on z and z squared (scikit-learn ARDRegression), refitted after each batch on every point with a value but the audit's |
| rule | the 158 worst simulated, no open point predicted above the 158th worst within 3 audit spreads, and the 135th worst settled within B = 2 ps over the last two batches |

| Result | Value |
| --- | --- |
| outcome | converged |
| nominal setup (kit values, no point) | 99.25 ps |
| points simulated | 500: 200 start, 50 audit, 250 in predicted order |
| points without a value | 0 |
| 135th worst setup | 215.25 ps, point 19763 (norm of z 7.12) |
| 95% interval (ranks 158 and 112) | 213.50 to 217.75 ps |
| audit rank correlation (Spearman) | 0.9990 |
| audit residual spread (root mean square) | 0.57 ps |
| transients, cached runs | 5165, 0 |
| worker seconds, wall seconds | 1905, 351 |
| statistical corner file | `corners/stat/dfxtp_4__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.point` |

## Batches

Batch 0 is the start and batch 1 the audit. After each, the model is refitted, and the open point of largest prediction plus 3 spreads is compared with the 158th worst simulated value. Moved is the range of the tail rank's value over the last three states.

| Batch | Points | Simulated | 135th worst (ps) | 158th worst (ps) | Open top + 3 spreads (ps) | Open points above | Spread (ps) | Rank correlation | Moved (ps) | Rule met |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| 1 | 50 | 250 | 92.00 | 76.25 | 296.03 | 72917 | 0.51 | 0.9989 | - | no |
| 2 | 50 | 300 | 115.25 | 104.50 | 228.22 | 45967 | 0.55 | 0.9991 | 47.75 | no |
| 3 | 50 | 350 | 154.75 | 130.50 | 220.88 | 22079 | 0.53 | 0.9991 | 62.75 | no |
| 4 | 50 | 400 | 215.25 | 202.50 | 215.68 | 295 | 0.56 | 0.9991 | 100.00 | no |
| 5 | 50 | 450 | 215.25 | 213.50 | 213.32 | 0 | 0.66 | 0.9990 | 60.50 | yes |
| 6 | 50 | 500 | 215.25 | 213.50 | 209.63 | 0 | 0.57 | 0.9990 | 0.00 | yes |

## Shifts of the 135th worst point

| Dimension | Instance | Term | Parameter | Sigma | z | Shift |
| ---: | --- | --- | --- | ---: | ---: | ---: |
| 1 | X0 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.4201e-02 V | +0.810 | +1.1504e-02 V |
| 2 | X1 | sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.1458e-11 m | +0.413 | +2.5354e-11 m |
| 3 | X1 | sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 1.4442e-02 V | -0.980 | -1.4152e-02 V |
| 4 | X1 | sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 3.0123e-02 V | +1.641 | +4.9445e-02 V |
| 5 | X2 | sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.1458e-11 m | +0.022 | +1.3290e-12 m |
| 6 | X2 | sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 1.4442e-02 V | +0.806 | +1.1636e-02 V |
| 7 | X2 | sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 3.0123e-02 V | -2.889 | -8.7015e-02 V |
| 8 | X3 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | -0.480 | -1.0516e-02 V |
| 9 | X4 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 3.2771e-02 V | +0.486 | +1.5923e-02 V |
| 10 | X5 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.7751e-02 V | +0.237 | +4.2070e-03 V |
| 11 | X6 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | +1.205 | +2.6412e-02 V |
| 12 | X7 | sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.1458e-11 m | -0.013 | -7.7155e-13 m |
| 13 | X7 | sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 1.4442e-02 V | +1.850 | +2.6724e-02 V |
| 14 | X7 | sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 3.0123e-02 V | +1.417 | +4.2692e-02 V |
| 15 | X8 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 5.5446e-02 V | +0.873 | +4.8389e-02 V |
| 16 | X9 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | +0.776 | +1.6997e-02 V |
| 17 | X10 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 3.2193e-02 V | +0.226 | +7.2672e-03 V |
| 18 | X11 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | +0.207 | +4.5412e-03 V |
| 19 | X12 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.6398e-02 V | +1.486 | +2.4375e-02 V |
| 20 | X13 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | +1.287 | +2.8208e-02 V |
| 21 | X14 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 5.5446e-02 V | -0.163 | -9.0533e-03 V |
| 22 | X15 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | -0.235 | -5.1436e-03 V |
| 23 | X16 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 3.2193e-02 V | +0.085 | +2.7395e-03 V |
| 24 | X17 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 3.2193e-02 V | -1.265 | -4.0735e-02 V |
| 25 | X18 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.4201e-02 V | +0.328 | +4.6642e-03 V |
| 26 | X19 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 3.2193e-02 V | -0.250 | -8.0543e-03 V |
| 27 | X20 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.4201e-02 V | -1.490 | -2.1161e-02 V |
| 28 | X21 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.7751e-02 V | +0.261 | +4.6372e-03 V |
| 29 | X22 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 3.2193e-02 V | -0.119 | -3.8310e-03 V |
| 30 | X23 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 5.5446e-02 V | +3.033 | +1.6818e-01 V |
| 31 | X24 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.4201e-02 V | +0.493 | +7.0012e-03 V |
| 32 | X25 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | -1.113 | -2.4395e-02 V |
| 33 | X26 | sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.1458e-11 m | -2.801 | -1.7216e-10 m |
| 34 | X26 | sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 1.4442e-02 V | +0.756 | +1.0922e-02 V |
| 35 | X26 | sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 3.0123e-02 V | +0.094 | +2.8310e-03 V |
| 36 | X27 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 5.5446e-02 V | -0.386 | -2.1396e-02 V |
| 37 | X28 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 5.5446e-02 V | -1.045 | -5.7939e-02 V |
| 38 | X29 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.4201e-02 V | -0.104 | -1.4795e-03 V |

## Simulated setups

All 500 simulated values, start and audit included, so the tail is overrepresented (`build/reports/hsmc_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80_N100000_seed1_values.png`).

| setup (ps) | points |
| --- | ---: |
| < 20 | 16 |
| [20, 40) | 20 |
| [40, 60) | 23 |
| [60, 80) | 37 |
| [80, 100) | 37 |
| [100, 120) | 38 |
| [120, 140) | 33 |
| [140, 160) | 15 |
| [160, 180) | 13 |
| [180, 200) | 10 |
| [200, 220) | 157 |
| [220, 240) | 82 |
| [240, 260) | 15 |
| >= 260 | 4 |

## Audit residuals

Simulated less predicted at the 50 audit points with a value, by the last model (`build/reports/hsmc_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80_N100000_seed1_residuals.png`).

| simulated less predicted (ps) | points |
| --- | ---: |
| < -1.2 | 1 |
| [-1.2, -1) | 2 |
| [-1, -0.8) | 2 |
| [-0.8, -0.6) | 2 |
| [-0.6, -0.4) | 3 |
| [-0.4, -0.2) | 4 |
| [-0.2, 0) | 7 |
| [0, 0.2) | 7 |
| [0.2, 0.4) | 4 |
| [0.4, 0.6) | 11 |
| [0.6, 0.8) | 5 |
| [0.8, 1) | 2 |
| >= 1 | 0 |

The order of the runs is the row order of the CSV of the simulated points (index, value in ps, batch).
