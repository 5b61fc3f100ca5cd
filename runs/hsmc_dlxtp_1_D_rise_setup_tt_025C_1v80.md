# Ordered search: dlxtp_1 D rise setup at tt_025C_1v80

The setup of D rising is bisected at process points of dlxtp_1 (clock slew 0.5 ns, data slew 0.5 ns, load 0.5 fF), each point one bisection through the workers and the cache. The population is drawn and never simulated whole. The points of largest norm and a fixed audit draw run first, and then the points that a model of the value on z predicts worst, in batches, until the stopping rule below is met or the budget is spent (Method, Ordered search).

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 16:23 |
| Commit | 60721f3 |
| Command | `vicorner hsmc dlxtp_1 --arc setup --pin D --edge rise --corner tt_025C_1v80 --clock-slew 0.5 --data-slew 0.5 --population 100000 --seed 1 --start 200 --audit 50 --batch 50 --budget 1000 --jobs 2 --stat-folder corners/stat --markdown runs/hsmc_dlxtp_1_D_rise_setup_tt_025C_1v80.md --csv runs/hsmc_dlxtp_1_D_rise_setup_tt_025C_1v80.csv` |

| Setting | Value |
| --- | --- |
| population | 100,000 points of D = 24 standard normals, PCG64 seed 1 |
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
| nominal setup (kit values, no point) | 169.00 ps |
| points simulated | 500: 200 start, 50 audit, 250 in predicted order |
| points without a value | 0 |
| 135th worst setup | 250.50 ps, point 49309 (norm of z 6.05) |
| 95% interval (ranks 158 and 112) | 249.00 to 251.75 ps |
| audit rank correlation (Spearman) | 0.9995 |
| audit residual spread (root mean square) | 0.59 ps |
| transients, cached runs | 4984, 0 |
| worker seconds, wall seconds | 1245, 646 |
| statistical corner file | `corners/stat/dlxtp_1__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.point` |

## Batches

Batch 0 is the start and batch 1 the audit. After each, the model is refitted, and the open point of largest prediction plus 3 spreads is compared with the 158th worst simulated value. Moved is the range of the tail rank's value over the last three states.

| Batch | Points | Simulated | 135th worst (ps) | 158th worst (ps) | Open top + 3 spreads (ps) | Open points above | Spread (ps) | Rank correlation | Moved (ps) | Rule met |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| 1 | 50 | 250 | 163.00 | 154.00 | 291.94 | 72998 | 0.50 | 0.9993 | - | no |
| 2 | 50 | 300 | 182.50 | 174.25 | 260.67 | 44125 | 0.50 | 0.9994 | 32.75 | no |
| 3 | 50 | 350 | 206.75 | 195.00 | 254.49 | 17555 | 0.52 | 0.9994 | 43.75 | no |
| 4 | 50 | 400 | 250.50 | 235.00 | 250.86 | 716 | 0.57 | 0.9994 | 68.00 | no |
| 5 | 50 | 450 | 250.50 | 249.00 | 248.36 | 0 | 0.56 | 0.9996 | 43.75 | yes |
| 6 | 50 | 500 | 250.50 | 249.00 | 246.44 | 0 | 0.59 | 0.9995 | 0.00 | yes |

## Shifts of the 135th worst point

| Dimension | Instance | Term | Parameter | Sigma | z | Shift |
| ---: | --- | --- | --- | ---: | ---: | ---: |
| 1 | X0 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.7751e-02 V | -1.299 | -2.3067e-02 V |
| 2 | X1 | sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.1458e-11 m | -0.903 | -5.5519e-11 m |
| 3 | X1 | sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 1.4442e-02 V | +1.581 | +2.2832e-02 V |
| 4 | X1 | sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 3.0123e-02 V | +2.107 | +6.3456e-02 V |
| 5 | X2 | sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.1458e-11 m | -1.110 | -6.8246e-11 m |
| 6 | X2 | sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 1.4442e-02 V | +0.875 | +1.2634e-02 V |
| 7 | X2 | sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 3.0123e-02 V | -2.291 | -6.9013e-02 V |
| 8 | X3 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 3.2193e-02 V | +0.449 | +1.4450e-02 V |
| 9 | X4 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 5.5446e-02 V | +1.239 | +6.8673e-02 V |
| 10 | X5 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.7751e-02 V | +1.732 | +3.0743e-02 V |
| 11 | X6 | sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.1458e-11 m | +0.764 | +4.6959e-11 m |
| 12 | X6 | sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 1.4442e-02 V | -0.102 | -1.4754e-03 V |
| 13 | X6 | sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 3.0123e-02 V | +1.380 | +4.1575e-02 V |
| 14 | X7 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 3.2193e-02 V | +0.734 | +2.3628e-02 V |
| 15 | X8 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | -0.870 | -1.9062e-02 V |
| 16 | X9 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 5.5446e-02 V | +1.453 | +8.0590e-02 V |
| 17 | X10 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.4201e-02 V | -0.104 | -1.4705e-03 V |
| 18 | X11 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.7751e-02 V | +0.217 | +3.8493e-03 V |
| 19 | X12 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.4201e-02 V | +0.880 | +1.2491e-02 V |
| 20 | X13 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 5.5446e-02 V | +2.653 | +1.4709e-01 V |
| 21 | X14 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | -0.346 | -7.5813e-03 V |
| 22 | X15 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 1.7751e-02 V | -0.653 | -1.1598e-02 V |
| 23 | X16 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 2.1913e-02 V | +0.477 | +1.0457e-02 V |
| 24 | X17 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 5.5446e-02 V | +0.764 | +4.2369e-02 V |

## Simulated setups

All 500 simulated values, start and audit included, so the tail is overrepresented (`build/reports/hsmc_dlxtp_1_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80_N100000_seed1_values.png`).

| setup (ps) | points |
| --- | ---: |
| < 100 | 9 |
| [100, 120) | 12 |
| [120, 140) | 34 |
| [140, 160) | 54 |
| [160, 180) | 50 |
| [180, 200) | 45 |
| [200, 220) | 23 |
| [220, 240) | 18 |
| [240, 260) | 208 |
| [260, 280) | 44 |
| >= 280 | 3 |

## Audit residuals

Simulated less predicted at the 50 audit points with a value, by the last model (`build/reports/hsmc_dlxtp_1_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80_N100000_seed1_residuals.png`).

| simulated less predicted (ps) | points |
| --- | ---: |
| < -1.4 | 0 |
| [-1.4, -1.2) | 1 |
| [-1.2, -1) | 2 |
| [-1, -0.8) | 1 |
| [-0.8, -0.6) | 6 |
| [-0.6, -0.4) | 11 |
| [-0.4, -0.2) | 7 |
| [-0.2, 0) | 8 |
| [0, 0.2) | 6 |
| [0.2, 0.4) | 2 |
| [0.4, 0.6) | 1 |
| [0.6, 0.8) | 0 |
| [0.8, 1) | 3 |
| >= 1 | 2 |

The order of the runs is the row order of the CSV of the simulated points (index, value in ps, batch).
