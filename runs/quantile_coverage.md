# Coverage of the Monte Carlo quantile's interval

Samples of 200 values are drawn from populations whose Phi(3) quantile is known in closed form, and each sample's Cornish-Fisher quantile is given every bootstrap interval on the resamples that `vicorner montecarlo` uses (2,000 of PCG64 seed 2002, 95%). An interval holds when the true quantile lies inside it, both ends included. The gate's interval is the basic (reverse percentile) one (Method, Plain Monte Carlo).

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 16:25 |
| Commit | 3d447ba |
| Command | `vicorner quantile-coverage --samples 1000 --markdown runs/quantile_coverage.md` |

| Setting | Value |
| --- | --- |
| samples a population | 1,000, drawn by PCG64(seed + i) for the i-th population, seed 1 |
| values a sample | 200 |
| methods | percentile, basic (reverse percentile), BCa (bias-corrected and accelerated) |
| wall seconds | 92 |

## Point estimate

The true quantile and the expansion at the population's own moments are given as mean plus so many sd, so their difference is the error that the expansion makes with no sampling. The errors of the Cornish-Fisher quantile of the samples against the true quantile are in the population's sd.

| Population | Skewness | True quantile | Expansion at its moments | Mean error | Root mean square error |
| --- | ---: | ---: | ---: | ---: | ---: |
| normal | +0.000 | 3.000 | 3.000 | -0.043 | 0.287 |
| gamma, shape 44.44 | +0.300 | 3.403 | 3.302 | -0.150 | 0.295 |
| gamma, shape 11.11 | +0.600 | 3.807 | 3.410 | -0.437 | 0.495 |
| reflected gamma, shape 44.44 | -0.300 | 2.605 | 2.502 | -0.131 | 0.388 |
| lognormal, skewness 0.5 | +0.500 | 3.717 | 3.396 | -0.365 | 0.438 |

## Intervals

Below and above count the samples whose interval lies wholly below or wholly above the true quantile. The width is the mean over the samples, in the population's sd. Over 1,000 samples a method that holds 95% of the time shows a coverage within 1.4% of it 19 times in 20.

| Population | Method | Held | Coverage | Interval below | Interval above | Mean width (sd) |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| normal | percentile | 914 of 1000 | 91.4% | 69 | 17 | 1.081 |
| normal | basic (reverse percentile) | 941 of 1000 | 94.1% | 20 | 39 | 1.081 |
| normal | BCa (bias-corrected and accelerated) | 897 of 1000 | 89.7% | 62 | 41 | 1.070 |
| gamma, shape 44.44 | percentile | 827 of 1000 | 82.7% | 172 | 1 | 0.953 |
| gamma, shape 44.44 | basic (reverse percentile) | 908 of 1000 | 90.8% | 83 | 9 | 0.953 |
| gamma, shape 44.44 | BCa (bias-corrected and accelerated) | 885 of 1000 | 88.5% | 103 | 12 | 0.952 |
| gamma, shape 11.11 | percentile | 446 of 1000 | 44.6% | 554 | 0 | 0.926 |
| gamma, shape 11.11 | basic (reverse percentile) | 628 of 1000 | 62.8% | 372 | 0 | 0.926 |
| gamma, shape 11.11 | BCa (bias-corrected and accelerated) | 663 of 1000 | 66.3% | 337 | 0 | 0.934 |
| reflected gamma, shape 44.44 | percentile | 914 of 1000 | 91.4% | 75 | 11 | 1.287 |
| reflected gamma, shape 44.44 | basic (reverse percentile) | 942 of 1000 | 94.2% | 24 | 34 | 1.287 |
| reflected gamma, shape 44.44 | BCa (bias-corrected and accelerated) | 877 of 1000 | 87.7% | 99 | 24 | 1.322 |
| lognormal, skewness 0.5 | percentile | 563 of 1000 | 56.3% | 437 | 0 | 0.940 |
| lognormal, skewness 0.5 | basic (reverse percentile) | 727 of 1000 | 72.7% | 273 | 0 | 0.940 |
| lognormal, skewness 0.5 | BCa (bias-corrected and accelerated) | 746 of 1000 | 74.6% | 254 | 0 | 0.944 |
