# The kit's mismatch draws against the computed sigmas at tt_025C_1v80

The kit's own section `tt_mm` is loaded again and again, each load with its own ngspice seed (`setseed`) and many copies of the cell, and every term's drawn value is read from the loaded deck (`let probe = @...[...]`, full precision). The value less the computed base, over the computed sigma (`vicorner mismatch`), should be a standard normal. Its mean is held to 0 and its spread to 1, for each device kind over all its instances and for each instance alone, each within its sampling interval. Every interval is taken at 0.01 over the number of intervals of the run (Bonferroni), so the whole run misses by sampling alone with a chance of at most 0.01. The mean's interval is the normal one with the computed sigma and the spread's the chi-square one. File written by `vicorner mismatch --kit-draws`.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 10:54 |
| Commit | d20debe |
| Command | `vicorner mismatch dfxtp_4 dlxtp_1 --corner tt_025C_1v80 --kit-draws 200 --seed 1 --copies 40 --jobs 2 --markdown runs/mismatch_tt_mm_tt_025C_1v80.md` |

| Cell | Draws | Loads | Copies a load | ngspice seeds | Terms | Intervals | Outside |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: |
| sky130_fd_sc_hd__dfxtp_4 | 200 | 5 | 40 | 1 to 5 | 38 | 86 | 0 |
| sky130_fd_sc_hd__dlxtp_1 | 200 | 5 | 40 | 1 to 5 | 24 | 58 | 0 |

Verdict: every mean and spread lies inside its interval.

## Device kinds

A kind's sample is every draw of every instance of the model, each over its own sigma. A spread interval narrower than a factor of 2 (its upper end below twice its lower end) catches a sigma that is twice or half the kit's.

| Cell | Model | Parameter | Samples | Mean / sigma | Mean interval | Spread / sigma | Spread interval | Factor 2 caught | Agrees |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- | --- |
| dfxtp_4 | pfet_01v8_hvt | delvto | 3000 | -0.036 | +-0.073 | 0.998 | 0.949 to 1.052 | yes | yes |
| dfxtp_4 | special_nfet_01v8 | toxe | 800 | -0.024 | +-0.141 | 0.980 | 0.902 to 1.101 | yes | yes |
| dfxtp_4 | special_nfet_01v8 | vth0 | 800 | +0.027 | +-0.141 | 0.990 | 0.902 to 1.101 | yes | yes |
| dfxtp_4 | special_nfet_01v8 | voff | 800 | +0.006 | +-0.141 | 0.999 | 0.902 to 1.101 | yes | yes |
| dfxtp_4 | nfet_01v8 | delvto | 2200 | -0.009 | +-0.085 | 1.000 | 0.940 to 1.060 | yes | yes |
| dlxtp_1 | pfet_01v8_hvt | delvto | 1800 | -0.005 | +-0.094 | 0.989 | 0.934 to 1.067 | yes | yes |
| dlxtp_1 | special_nfet_01v8 | toxe | 600 | -0.030 | +-0.162 | 1.017 | 0.887 to 1.116 | yes | yes |
| dlxtp_1 | special_nfet_01v8 | vth0 | 600 | +0.027 | +-0.162 | 0.971 | 0.887 to 1.116 | yes | yes |
| dlxtp_1 | special_nfet_01v8 | voff | 600 | +0.013 | +-0.162 | 1.040 | 0.887 to 1.116 | yes | yes |
| dlxtp_1 | nfet_01v8 | delvto | 1200 | +0.044 | +-0.115 | 1.021 | 0.920 to 1.082 | yes | yes |

## Devices

Each of the 62 terms of an instance has its own sample of the cell's draws. The spread of each over its computed sigma is binned below.

| Spread / sigma | Terms |
| --- | ---: |
| < 0.9 | 1 |
| [0.9, 0.92) | 2 |
| [0.92, 0.94) | 1 |
| [0.94, 0.96) | 5 |
| [0.96, 0.98) | 15 |
| [0.98, 1) | 12 |
| [1, 1.02) | 5 |
| [1.02, 1.04) | 9 |
| [1.04, 1.06) | 7 |
| [1.06, 1.08) | 4 |
| >= 1.08 | 1 |
| total | 62 |

| Extreme | Term | Value | Interval |
| --- | --- | ---: | ---: |
| smallest spread / sigma | dfxtp_4 X15 delvto | 0.879 | 0.806 to 1.204 |
| largest spread / sigma | dlxtp_1 X17 delvto | 1.107 | 0.806 to 1.204 |
| mean / sigma farthest from 0 | dlxtp_1 X3 delvto | +0.217 | +-0.281 |

The histogram is drawn in `build/reports/mismatch_tt_025C_1v80_kit_draws.png`.
